Divider whose lower resistor comes from a data file

.param bottom = 1k

v1 a 0 1
r1 a b 1k
.include lower.inc

.control
op
echo "half = $&v(b)"
.endc

.end
