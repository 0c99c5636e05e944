# Cells of the netlist reader tests

cells:
  inv_1:
    class: logic
    ports:
      - {name: A, direction: input, use: signal}
      - {name: VGND, direction: inout, use: ground}
      - {name: VNB, direction: inout, use: ground}
      - {name: VPB, direction: inout, use: power}
      - {name: VPWR, direction: inout, use: power}
      - {name: Y, direction: output, use: signal}
    functions: {Y: "!A"}
    drive: 1
    kit: sky130_fd_sc_hd__inv_1
    pass: []

  pass_1:
    class: logic
    ports:
      - {name: A, direction: input, use: signal}
      - {name: S, direction: input, use: signal}
      - {name: VGND, direction: inout, use: ground}
      - {name: VNB, direction: inout, use: ground}
      - {name: VPB, direction: inout, use: power}
      - {name: VPWR, direction: inout, use: power}
      - {name: Y, direction: output, use: signal}
    functions: {Y: "!(A&S)"}
    drive: 1
    kit: sky130_fd_sc_hd__nand2_1
    pass: [MPASS]

  hier_1:
    class: logic
    ports:
      - {name: A, direction: input, use: signal}
      - {name: B, direction: input, use: signal}
      - {name: VGND, direction: inout, use: ground}
      - {name: VNB, direction: inout, use: ground}
      - {name: VPB, direction: inout, use: power}
      - {name: VPWR, direction: inout, use: power}
      - {name: Y, direction: output, use: signal}
    functions: {Y: "A|B"}
    drive: 1
    kit: sky130_fd_sc_hd__or2_1
    pass: []
