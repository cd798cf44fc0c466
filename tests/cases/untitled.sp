.param bottom = 1k
v1 a 0 1
.end
