# poly width half a grid step off

poly_width: {rule: poly.1a, value: 0.1525}
