# no kit rule name

poly_width: {value: 0.15}
