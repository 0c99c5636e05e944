# li1 over mcon below zero

li_mcon_enclosure: {rule: ct.4, value: -0.005}
