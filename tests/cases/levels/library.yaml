# Cells of the level check tests

cells:
  gdi_and2_narrow_1:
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
    drive: 1
    kit: sky130_fd_sc_hd__and2_1
    pass: [XG.MN]

  gdi_and2_nokeeper_1:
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
    drive: 1
    kit: sky130_fd_sc_hd__and2_1
    pass: [XG.MN]

  gdi_and2_stack_1:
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
    drive: 1
    kit: sky130_fd_sc_hd__and2_1
    pass: [XG.MN]

  gdi_fa_open_1:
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
