# EAFA sum of row 011 cleared, as by an exact xor of B and CIN

cells:
  gdi_eafa_1:
    class: logic
    ports:
      - {name: A, direction: input, use: signal}
      - {name: B, direction: input, use: signal}
      - {name: CIN, direction: input, use: signal}
      - {name: VGND, direction: inout, use: ground}
      - {name: VNB, direction: inout, use: ground}
      - {name: VPB, direction: inout, use: power}
      - {name: VPWR, direction: inout, use: power}
      - {name: SUM, direction: output, use: signal}
    functions: {SUM: "(A&B&CIN)|(!A&(B^CIN))"}
    drive: 1
    kit: sky130_fd_sc_hd__fa_1
    pass: [PD, PO]
