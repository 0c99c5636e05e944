# poly spacing dropped

poly_space: null
