Divider whose lower resistor is a project file

v1 a 0 1
r1 a b 1k
.include $ROOT/tests/cases/part.inc

.control
op
echo "half = $&v(b)"
.endc

.end
