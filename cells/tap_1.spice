* tap_1: n-tap to VPWR and p-tap to VGND

* The taps extract as wires to the rails, so the subcircuit holds no devices.
.subckt tap_1 VGND VPWR
.ends tap_1
