# empty kit rule name

poly_width: {rule: "", value: 0.15}
