* lower resistor, read from $ROOT
r2 b 0 3k
