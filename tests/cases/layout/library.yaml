# Epilay layout cases

cells:
  # inverters and buffers
  inv_4:
    class: logic
    ports:
      - {name: A, direction: input, use: signal}
      - {name: VGND, direction: inout, use: ground}
      - {name: VNB, direction: inout, use: ground}
      - {name: VPB, direction: inout, use: power}
      - {name: VPWR, direction: inout, use: power}
      - {name: Y, direction: output, use: signal}
    functions: {Y: "!A"}
    drive: 4
    kit: sky130_fd_sc_hd__inv_4
    pass: []

  inv_12:
    class: logic
    ports:
      - {name: A, direction: input, use: signal}
      - {name: VGND, direction: inout, use: ground}
      - {name: VNB, direction: inout, use: ground}
      - {name: VPB, direction: inout, use: power}
      - {name: VPWR, direction: inout, use: power}
      - {name: Y, direction: output, use: signal}
    functions: {Y: "!A"}
    drive: 12
    kit: sky130_fd_sc_hd__inv_12
    pass: []

  buf_2:
    class: logic
    ports:
      - {name: A, direction: input, use: signal}
      - {name: VGND, direction: inout, use: ground}
      - {name: VNB, direction: inout, use: ground}
      - {name: VPB, direction: inout, use: power}
      - {name: VPWR, direction: inout, use: power}
      - {name: X, direction: output, use: signal}
    functions: {X: "A"}
    drive: 2
    kit: sky130_fd_sc_hd__buf_2
    pass: []

  # series stacks
  nand2_fold_1:
    class: logic
    ports:
      - {name: A, direction: input, use: signal}
      - {name: B, direction: input, use: signal}
      - {name: VGND, direction: inout, use: ground}
      - {name: VNB, direction: inout, use: ground}
      - {name: VPB, direction: inout, use: power}
      - {name: VPWR, direction: inout, use: power}
      - {name: Y, direction: output, use: signal}
    functions: {Y: "!(A&B)"}
    drive: 3
    kit: sky130_fd_sc_hd__nand2_4
    pass: []

  nand3_1:
    class: logic
    ports:
      - {name: A, direction: input, use: signal}
      - {name: B, direction: input, use: signal}
      - {name: C, direction: input, use: signal}
      - {name: VGND, direction: inout, use: ground}
      - {name: VNB, direction: inout, use: ground}
      - {name: VPB, direction: inout, use: power}
      - {name: VPWR, direction: inout, use: power}
      - {name: Y, direction: output, use: signal}
    functions: {Y: "!(A&B&C)"}
    drive: 1
    kit: sky130_fd_sc_hd__nand3_1
    pass: []

  nand3_2:
    class: logic
    ports:
      - {name: A, direction: input, use: signal}
      - {name: B, direction: input, use: signal}
      - {name: C, direction: input, use: signal}
      - {name: VGND, direction: inout, use: ground}
      - {name: VNB, direction: inout, use: ground}
      - {name: VPB, direction: inout, use: power}
      - {name: VPWR, direction: inout, use: power}
      - {name: Y, direction: output, use: signal}
    functions: {Y: "!(A&B&C)"}
    drive: 2
    kit: sky130_fd_sc_hd__nand3_2
    pass: []

  nand4_1:
    class: logic
    ports:
      - {name: A, direction: input, use: signal}
      - {name: B, direction: input, use: signal}
      - {name: C, direction: input, use: signal}
      - {name: D, direction: input, use: signal}
      - {name: VGND, direction: inout, use: ground}
      - {name: VNB, direction: inout, use: ground}
      - {name: VPB, direction: inout, use: power}
      - {name: VPWR, direction: inout, use: power}
      - {name: Y, direction: output, use: signal}
    functions: {Y: "!(A&B&C&D)"}
    drive: 1
    kit: sky130_fd_sc_hd__nand4_1
    pass: []

  nand4_2:
    class: logic
    ports:
      - {name: A, direction: input, use: signal}
      - {name: B, direction: input, use: signal}
      - {name: C, direction: input, use: signal}
      - {name: D, direction: input, use: signal}
      - {name: VGND, direction: inout, use: ground}
      - {name: VNB, direction: inout, use: ground}
      - {name: VPB, direction: inout, use: power}
      - {name: VPWR, direction: inout, use: power}
      - {name: Y, direction: output, use: signal}
    functions: {Y: "!(A&B&C&D)"}
    drive: 2
    kit: sky130_fd_sc_hd__nand4_2
    pass: []

  # the kit has no five-input NAND, so nand4_1 stands nearest
  nand5_1:
    class: logic
    ports:
      - {name: A, direction: input, use: signal}
      - {name: B, direction: input, use: signal}
      - {name: C, direction: input, use: signal}
      - {name: D, direction: input, use: signal}
      - {name: E, direction: input, use: signal}
      - {name: VGND, direction: inout, use: ground}
      - {name: VNB, direction: inout, use: ground}
      - {name: VPB, direction: inout, use: power}
      - {name: VPWR, direction: inout, use: power}
      - {name: Y, direction: output, use: signal}
    functions: {Y: "!(A&B&C&D&E)"}
    drive: 1
    kit: sky130_fd_sc_hd__nand4_1
    pass: []

  nor3_1:
    class: logic
    ports:
      - {name: A, direction: input, use: signal}
      - {name: B, direction: input, use: signal}
      - {name: C, direction: input, use: signal}
      - {name: VGND, direction: inout, use: ground}
      - {name: VNB, direction: inout, use: ground}
      - {name: VPB, direction: inout, use: power}
      - {name: VPWR, direction: inout, use: power}
      - {name: Y, direction: output, use: signal}
    functions: {Y: "!(A|B|C)"}
    drive: 1
    kit: sky130_fd_sc_hd__nor3_1
    pass: []

  # compound gates
  aoi21_1:
    class: logic
    ports:
      - {name: A1, direction: input, use: signal}
      - {name: A2, direction: input, use: signal}
      - {name: B1, direction: input, use: signal}
      - {name: VGND, direction: inout, use: ground}
      - {name: VNB, direction: inout, use: ground}
      - {name: VPB, direction: inout, use: power}
      - {name: VPWR, direction: inout, use: power}
      - {name: Y, direction: output, use: signal}
    functions: {Y: "!((A1&A2)|B1)"}
    drive: 1
    kit: sky130_fd_sc_hd__a21oi_1
    pass: []

  oai21_1:
    class: logic
    ports:
      - {name: A1, direction: input, use: signal}
      - {name: A2, direction: input, use: signal}
      - {name: B1, direction: input, use: signal}
      - {name: VGND, direction: inout, use: ground}
      - {name: VNB, direction: inout, use: ground}
      - {name: VPB, direction: inout, use: power}
      - {name: VPWR, direction: inout, use: power}
      - {name: Y, direction: output, use: signal}
    functions: {Y: "!((A1|A2)&B1)"}
    drive: 1
    kit: sky130_fd_sc_hd__o21ai_1
    pass: []

  aoi22_1:
    class: logic
    ports:
      - {name: A1, direction: input, use: signal}
      - {name: A2, direction: input, use: signal}
      - {name: B1, direction: input, use: signal}
      - {name: B2, direction: input, use: signal}
      - {name: VGND, direction: inout, use: ground}
      - {name: VNB, direction: inout, use: ground}
      - {name: VPB, direction: inout, use: power}
      - {name: VPWR, direction: inout, use: power}
      - {name: Y, direction: output, use: signal}
    functions: {Y: "!((A1&A2)|(B1&B2))"}
    drive: 1
    kit: sky130_fd_sc_hd__a22oi_1
    pass: []

  maj3_1:
    class: logic
    ports:
      - {name: A, direction: input, use: signal}
      - {name: B, direction: input, use: signal}
      - {name: C, direction: input, use: signal}
      - {name: VGND, direction: inout, use: ground}
      - {name: VNB, direction: inout, use: ground}
      - {name: VPB, direction: inout, use: power}
      - {name: VPWR, direction: inout, use: power}
      - {name: X, direction: output, use: signal}
    functions: {X: "(A&B)|(A&C)|(B&C)"}
    drive: 1
    kit: sky130_fd_sc_hd__maj3_1
    pass: []

  xor2_1:
    class: logic
    ports:
      - {name: A, direction: input, use: signal}
      - {name: B, direction: input, use: signal}
      - {name: VGND, direction: inout, use: ground}
      - {name: VNB, direction: inout, use: ground}
      - {name: VPB, direction: inout, use: power}
      - {name: VPWR, direction: inout, use: power}
      - {name: X, direction: output, use: signal}
    functions: {X: "A^B"}
    drive: 1
    kit: sky130_fd_sc_hd__xor2_1
    pass: []

  xnor2_1:
    class: logic
    ports:
      - {name: A, direction: input, use: signal}
      - {name: B, direction: input, use: signal}
      - {name: VGND, direction: inout, use: ground}
      - {name: VNB, direction: inout, use: ground}
      - {name: VPB, direction: inout, use: power}
      - {name: VPWR, direction: inout, use: power}
      - {name: Y, direction: output, use: signal}
    functions: {Y: "!(A^B)"}
    drive: 1
    kit: sky130_fd_sc_hd__xnor2_1
    pass: []

  # transmission gates and pass devices
  mux2_1:
    class: logic
    ports:
      - {name: A0, direction: input, use: signal}
      - {name: A1, direction: input, use: signal}
      - {name: S, direction: input, use: signal}
      - {name: VGND, direction: inout, use: ground}
      - {name: VNB, direction: inout, use: ground}
      - {name: VPB, direction: inout, use: power}
      - {name: VPWR, direction: inout, use: power}
      - {name: X, direction: output, use: signal}
    functions: {X: "(S&A1)|(!S&A0)"}
    drive: 1
    kit: sky130_fd_sc_hd__mux2_1
    pass: []

  # Y follows !A while B is high; while B is low the keeper holds N high only
  pass_1:
    class: logic
    ports:
      - {name: A, direction: input, use: signal}
      - {name: B, direction: input, use: signal}
      - {name: VGND, direction: inout, use: ground}
      - {name: VNB, direction: inout, use: ground}
      - {name: VPB, direction: inout, use: power}
      - {name: VPWR, direction: inout, use: power}
      - {name: Y, direction: output, use: signal}
    functions: {Y: "!A"}
    drive: 1
    kit: sky130_fd_sc_hd__inv_1
    pass: [MPASS]

  # chains of mixed drive and cells of several large stages
  # widths that fold into unequal fingers; the kit's buf_4 stands nearest
  buf_odd_5:
    class: logic
    ports:
      - {name: A, direction: input, use: signal}
      - {name: VGND, direction: inout, use: ground}
      - {name: VNB, direction: inout, use: ground}
      - {name: VPB, direction: inout, use: power}
      - {name: VPWR, direction: inout, use: power}
      - {name: X, direction: output, use: signal}
    functions: {X: "A"}
    drive: 4
    kit: sky130_fd_sc_hd__buf_4
    pass: []
  buf_8:
    class: logic
    ports:
      - {name: A, direction: input, use: signal}
      - {name: VGND, direction: inout, use: ground}
      - {name: VNB, direction: inout, use: ground}
      - {name: VPB, direction: inout, use: power}
      - {name: VPWR, direction: inout, use: power}
      - {name: X, direction: output, use: signal}
    functions: {X: "A"}
    drive: 8
    kit: sky130_fd_sc_hd__buf_8
    pass: []
  # the kit has no three-stage inverter of drive 10, so inv_12 stands nearest
  inv_3_10:
    class: logic
    ports:
      - {name: A, direction: input, use: signal}
      - {name: VGND, direction: inout, use: ground}
      - {name: VNB, direction: inout, use: ground}
      - {name: VPB, direction: inout, use: power}
      - {name: VPWR, direction: inout, use: power}
      - {name: Y, direction: output, use: signal}
    functions: {Y: "!A"}
    drive: 10
    kit: sky130_fd_sc_hd__inv_12
    pass: []
  buf_1_2_4_12:
    class: logic
    ports:
      - {name: A, direction: input, use: signal}
      - {name: VGND, direction: inout, use: ground}
      - {name: VNB, direction: inout, use: ground}
      - {name: VPB, direction: inout, use: power}
      - {name: VPWR, direction: inout, use: power}
      - {name: X, direction: output, use: signal}
    functions: {X: "A"}
    drive: 12
    kit: sky130_fd_sc_hd__buf_12
    pass: []
  buf_16:
    class: logic
    ports:
      - {name: A, direction: input, use: signal}
      - {name: VGND, direction: inout, use: ground}
      - {name: VNB, direction: inout, use: ground}
      - {name: VPB, direction: inout, use: power}
      - {name: VPWR, direction: inout, use: power}
      - {name: X, direction: output, use: signal}
    functions: {X: "A"}
    drive: 16
    kit: sky130_fd_sc_hd__buf_16
    pass: []
  # the kit has no three-stage inverter, so inv_16 stands nearest
  inv_2_6_16:
    class: logic
    ports:
      - {name: A, direction: input, use: signal}
      - {name: VGND, direction: inout, use: ground}
      - {name: VNB, direction: inout, use: ground}
      - {name: VPB, direction: inout, use: power}
      - {name: VPWR, direction: inout, use: power}
      - {name: Y, direction: output, use: signal}
    functions: {Y: "!A"}
    drive: 16
    kit: sky130_fd_sc_hd__inv_16
    pass: []
  buf_1_3_8_16:
    class: logic
    ports:
      - {name: A, direction: input, use: signal}
      - {name: VGND, direction: inout, use: ground}
      - {name: VNB, direction: inout, use: ground}
      - {name: VPB, direction: inout, use: power}
      - {name: VPWR, direction: inout, use: power}
      - {name: X, direction: output, use: signal}
    functions: {X: "A"}
    drive: 16
    kit: sky130_fd_sc_hd__buf_16
    pass: []
  and2_4:
    class: logic
    ports:
      - {name: A, direction: input, use: signal}
      - {name: B, direction: input, use: signal}
      - {name: VGND, direction: inout, use: ground}
      - {name: VNB, direction: inout, use: ground}
      - {name: VPB, direction: inout, use: power}
      - {name: VPWR, direction: inout, use: power}
      - {name: X, direction: output, use: signal}
    functions: {X: "A&B"}
    drive: 4
    kit: sky130_fd_sc_hd__and2_4
    pass: []
  # two inverters in one cell; the kit has none, so inv_8 stands nearest for each
  inv2_8:
    class: logic
    ports:
      - {name: A, direction: input, use: signal}
      - {name: B, direction: input, use: signal}
      - {name: VGND, direction: inout, use: ground}
      - {name: VNB, direction: inout, use: ground}
      - {name: VPB, direction: inout, use: power}
      - {name: VPWR, direction: inout, use: power}
      - {name: Y, direction: output, use: signal}
      - {name: Z, direction: output, use: signal}
    functions: {Y: "!A", Z: "!B"}
    drive: 8
    kit: sky130_fd_sc_hd__inv_8
    pass: []
  fa_mirror_1:
    class: logic
    ports:
      - {name: A, direction: input, use: signal}
      - {name: B, direction: input, use: signal}
      - {name: CIN, direction: input, use: signal}
      - {name: VGND, direction: inout, use: ground}
      - {name: VNB, direction: inout, use: ground}
      - {name: VPB, direction: inout, use: power}
      - {name: VPWR, direction: inout, use: power}
      - {name: COUT, direction: output, use: signal}
      - {name: SUM, direction: output, use: signal}
    functions: {COUT: "(A&B)|(CIN&(A|B))", SUM: "A^B^CIN"}
    drive: 1
    kit: sky130_fd_sc_hd__fa_1
    pass: []

  # dense cells
  xor2_pairs_1:
    class: logic
    ports:
      - {name: A, direction: input, use: signal}
      - {name: B, direction: input, use: signal}
      - {name: VGND, direction: inout, use: ground}
      - {name: VNB, direction: inout, use: ground}
      - {name: VPB, direction: inout, use: power}
      - {name: VPWR, direction: inout, use: power}
      - {name: X, direction: output, use: signal}
    functions: {X: "A^B"}
    drive: 1
    kit: sky130_fd_sc_hd__xor2_1
    pass: []

  xor3_1:
    class: logic
    ports:
      - {name: A, direction: input, use: signal}
      - {name: B, direction: input, use: signal}
      - {name: C, direction: input, use: signal}
      - {name: VGND, direction: inout, use: ground}
      - {name: VNB, direction: inout, use: ground}
      - {name: VPB, direction: inout, use: power}
      - {name: VPWR, direction: inout, use: power}
      - {name: X, direction: output, use: signal}
    functions: {X: "A^B^C"}
    drive: 1
    kit: sky130_fd_sc_hd__xor3_1
    pass: []

  nor4_2:
    class: logic
    ports:
      - {name: A, direction: input, use: signal}
      - {name: B, direction: input, use: signal}
      - {name: C, direction: input, use: signal}
      - {name: D, direction: input, use: signal}
      - {name: VGND, direction: inout, use: ground}
      - {name: VNB, direction: inout, use: ground}
      - {name: VPB, direction: inout, use: power}
      - {name: VPWR, direction: inout, use: power}
      - {name: Y, direction: output, use: signal}
    functions: {Y: "!(A|B|C|D)"}
    drive: 2
    kit: sky130_fd_sc_hd__nor4_2
    pass: []

  aoi22_2:
    class: logic
    ports:
      - {name: A1, direction: input, use: signal}
      - {name: A2, direction: input, use: signal}
      - {name: B1, direction: input, use: signal}
      - {name: B2, direction: input, use: signal}
      - {name: VGND, direction: inout, use: ground}
      - {name: VNB, direction: inout, use: ground}
      - {name: VPB, direction: inout, use: power}
      - {name: VPWR, direction: inout, use: power}
      - {name: Y, direction: output, use: signal}
    functions: {Y: "!((A1&A2)|(B1&B2))"}
    drive: 2
    kit: sky130_fd_sc_hd__a22oi_2
    pass: []

  xor2_swap_1:
    class: logic
    ports:
      - {name: A, direction: input, use: signal}
      - {name: B, direction: input, use: signal}
      - {name: VGND, direction: inout, use: ground}
      - {name: VNB, direction: inout, use: ground}
      - {name: VPB, direction: inout, use: power}
      - {name: VPWR, direction: inout, use: power}
      - {name: X, direction: output, use: signal}
    functions: {X: "A^B"}
    drive: 1
    kit: sky130_fd_sc_hd__xor2_1
    pass: []

  xor3_swap_1:
    class: logic
    ports:
      - {name: A, direction: input, use: signal}
      - {name: B, direction: input, use: signal}
      - {name: C, direction: input, use: signal}
      - {name: VGND, direction: inout, use: ground}
      - {name: VNB, direction: inout, use: ground}
      - {name: VPB, direction: inout, use: power}
      - {name: VPWR, direction: inout, use: power}
      - {name: X, direction: output, use: signal}
    functions: {X: "A^B^C"}
    drive: 1
    kit: sky130_fd_sc_hd__xor3_1
    pass: []

  xor2_swap_2:
    class: logic
    ports:
      - {name: A, direction: input, use: signal}
      - {name: B, direction: input, use: signal}
      - {name: VGND, direction: inout, use: ground}
      - {name: VNB, direction: inout, use: ground}
      - {name: VPB, direction: inout, use: power}
      - {name: VPWR, direction: inout, use: power}
      - {name: X, direction: output, use: signal}
    functions: {X: "A^B"}
    drive: 1
    kit: sky130_fd_sc_hd__xor2_1
    pass: []

  xor3_swap_2:
    class: logic
    ports:
      - {name: A, direction: input, use: signal}
      - {name: B, direction: input, use: signal}
      - {name: C, direction: input, use: signal}
      - {name: VGND, direction: inout, use: ground}
      - {name: VNB, direction: inout, use: ground}
      - {name: VPB, direction: inout, use: power}
      - {name: VPWR, direction: inout, use: power}
      - {name: X, direction: output, use: signal}
    functions: {X: "A^B^C"}
    drive: 1
    kit: sky130_fd_sc_hd__xor3_1
    pass: []

  # GDI full adder: three restored nMOS pass pairs (propagate, sum and carry)
  gdi_fa_1:
    class: logic
    ports:
      - {name: A, direction: input, use: signal}
      - {name: B, direction: input, use: signal}
      - {name: CIN, direction: input, use: signal}
      - {name: VGND, direction: inout, use: ground}
      - {name: VNB, direction: inout, use: ground}
      - {name: VPB, direction: inout, use: power}
      - {name: VPWR, direction: inout, use: power}
      - {name: COUT, direction: output, use: signal}
      - {name: SUM, direction: output, use: signal}
    functions: {COUT: "(A&B)|(A&CIN)|(B&CIN)", SUM: "A^B^CIN"}
    drive: 1
    kit: sky130_fd_sc_hd__fa_1
    pass: [PX1, PX0, PS1, PS0, PC1, PC0]

  # dense cells of the capacity check: many nets span the cell
  mux4_1:
    class: logic
    ports:
      - {name: A0, direction: input, use: signal}
      - {name: A1, direction: input, use: signal}
      - {name: A2, direction: input, use: signal}
      - {name: A3, direction: input, use: signal}
      - {name: S0, direction: input, use: signal}
      - {name: S1, direction: input, use: signal}
      - {name: VGND, direction: inout, use: ground}
      - {name: VNB, direction: inout, use: ground}
      - {name: VPB, direction: inout, use: power}
      - {name: VPWR, direction: inout, use: power}
      - {name: X, direction: output, use: signal}
    functions: {X: "(A0&!S0&!S1)|(A1&S0&!S1)|(A2&!S0&S1)|(A3&S0&S1)"}
    drive: 1
    kit: sky130_fd_sc_hd__mux4_1
    pass: []

  fa_xor3_1:
    class: logic
    ports:
      - {name: A, direction: input, use: signal}
      - {name: B, direction: input, use: signal}
      - {name: CIN, direction: input, use: signal}
      - {name: VGND, direction: inout, use: ground}
      - {name: VNB, direction: inout, use: ground}
      - {name: VPB, direction: inout, use: power}
      - {name: VPWR, direction: inout, use: power}
      - {name: COUT, direction: output, use: signal}
      - {name: SUM, direction: output, use: signal}
    functions: {COUT: "(A&B)|(CIN&(A|B))", SUM: "A^B^CIN"}
    drive: 1
    kit: sky130_fd_sc_hd__fa_1
    pass: []

  fa_mirror_2:
    class: logic
    ports:
      - {name: A, direction: input, use: signal}
      - {name: B, direction: input, use: signal}
      - {name: CIN, direction: input, use: signal}
      - {name: VGND, direction: inout, use: ground}
      - {name: VNB, direction: inout, use: ground}
      - {name: VPB, direction: inout, use: power}
      - {name: VPWR, direction: inout, use: power}
      - {name: COUT, direction: output, use: signal}
      - {name: SUM, direction: output, use: signal}
    functions: {COUT: "(A&B)|(CIN&(A|B))", SUM: "A^B^CIN"}
    drive: 2
    kit: sky130_fd_sc_hd__fa_2
    pass: []

  ha_1:
    class: logic
    ports:
      - {name: A, direction: input, use: signal}
      - {name: B, direction: input, use: signal}
      - {name: VGND, direction: inout, use: ground}
      - {name: VNB, direction: inout, use: ground}
      - {name: VPB, direction: inout, use: power}
      - {name: VPWR, direction: inout, use: power}
      - {name: COUT, direction: output, use: signal}
      - {name: SUM, direction: output, use: signal}
    functions: {COUT: "A&B", SUM: "A^B"}
    drive: 1
    kit: sky130_fd_sc_hd__ha_1
    pass: []

  gdi_xor3_1:
    class: logic
    ports:
      - {name: A, direction: input, use: signal}
      - {name: B, direction: input, use: signal}
      - {name: C, direction: input, use: signal}
      - {name: VGND, direction: inout, use: ground}
      - {name: VNB, direction: inout, use: ground}
      - {name: VPB, direction: inout, use: power}
      - {name: VPWR, direction: inout, use: power}
      - {name: X, direction: output, use: signal}
    functions: {X: "A^B^C"}
    drive: 1
    kit: sky130_fd_sc_hd__xor3_1
    pass: [PT1, PT0, PS1, PS0]

  # two-bit equality; the kit has none, so xnor2_1 stands nearest
  eq2_1:
    class: logic
    ports:
      - {name: A0, direction: input, use: signal}
      - {name: A1, direction: input, use: signal}
      - {name: B0, direction: input, use: signal}
      - {name: B1, direction: input, use: signal}
      - {name: VGND, direction: inout, use: ground}
      - {name: VNB, direction: inout, use: ground}
      - {name: VPB, direction: inout, use: power}
      - {name: VPWR, direction: inout, use: power}
      - {name: EQ, direction: output, use: signal}
    functions: {EQ: "!(A0^B0)&!(A1^B1)"}
    drive: 1
    kit: sky130_fd_sc_hd__xnor2_1
    pass: []

  # GDI full adder: an XNOR pass pair with a pMOS pull-up, its restored node selecting sum and carry
  gdi_fa_xnor_1:
    class: logic
    ports:
      - {name: A, direction: input, use: signal}
      - {name: B, direction: input, use: signal}
      - {name: CIN, direction: input, use: signal}
      - {name: VGND, direction: inout, use: ground}
      - {name: VNB, direction: inout, use: ground}
      - {name: VPB, direction: inout, use: power}
      - {name: VPWR, direction: inout, use: power}
      - {name: COUT, direction: output, use: signal}
      - {name: SUM, direction: output, use: signal}
    functions: {COUT: "(A&B)|(A&CIN)|(B&CIN)", SUM: "A^B^CIN"}
    drive: 1
    kit: sky130_fd_sc_hd__fa_1
    pass: [PXA, PXB, PSC, PSX, PKA, PKC]

  # the same sum path with a static AOI22 carry
  gdi_fa_static_carry_1:
    class: logic
    ports:
      - {name: A, direction: input, use: signal}
      - {name: B, direction: input, use: signal}
      - {name: CIN, direction: input, use: signal}
      - {name: VGND, direction: inout, use: ground}
      - {name: VNB, direction: inout, use: ground}
      - {name: VPB, direction: inout, use: power}
      - {name: VPWR, direction: inout, use: power}
      - {name: COUT, direction: output, use: signal}
      - {name: SUM, direction: output, use: signal}
    functions: {COUT: "(A&B)|(A&CIN)|(B&CIN)", SUM: "A^B^CIN"}
    drive: 1
    kit: sky130_fd_sc_hd__fa_1
    pass: [PXA, PXB, PSC, PSX]
