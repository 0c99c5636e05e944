# max_fanout on an input pin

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
    max_fanout: {A: 4}
