* syntax: a resistor with no value
vin in 0 pwl(0 0 1n 0 1.01n 1.8)
r1 in out
c1 out 0 1p
