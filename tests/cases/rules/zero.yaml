# li1 over mcon as an integer zero

li_mcon_enclosure: {rule: ct.4, value: 0}
