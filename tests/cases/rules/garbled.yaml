# unclosed flow mapping

grid: {rule: x.1b, value: 0.005}
poly_width: {rule: poly.1a, value: 0.15
poly_space: {rule: poly.2, value: 0.21}
