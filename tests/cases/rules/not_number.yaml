# value with a unit

poly_width: {rule: poly.1a, value: 0.15um}
