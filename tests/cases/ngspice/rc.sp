* rc: a 1 kohm and 1 pF low-pass driven by a step
vin in 0 pwl(0 0 1n 0 1.01n 1.8)
r1 in out 1k
c1 out 0 1p
