Circuits
========

The GDI cells of the library follow the paper *Power and Area Efficient
Cascaded Effectless GDI Approximate Adder for Accelerating Multimedia
Applications Using Deep Learning Model* (Section 2 and Table 1 for the basic
GDI cell). In bulk SKY130 the bodies sit on VPB and VNB, so a pass nMOS brings
a 1 only to VDD less a threshold raised by body effect, and a pass pMOS brings
a 0 only down to its threshold. The library's cells therefore keep to four
rules, set out in *Epilay architecture*, section Circuits:

1. Every output is driven by a static CMOS stage from the rails.
2. Pass paths are nMOS only, so a pass node is degraded high only. The pMOS
   of a GDI cell connects to VPWR (the F2 form).
3. Each pass node is restored by an inverter whose switching point lies low,
   with a pMOS keeper from its output, and the degraded high level must sit
   at least 100 mV above that switching point.
4. At most one pass stage lies between two restoring stages.

The basic GDI cell is ``cells/gdi_cell.spice``. It holds two subcircuits with
the ports G, P, N and OUT and the bodies on VNB and VPB: ``gdi_cell`` with a
standard pass nMOS and ``gdi_cell_lvt`` with an nfet_01v8_lvt. Both take the
widths ``wp`` and ``wn`` in um (0.42 by default). A schematic includes the file
and sets the widths on the instance:

.. code-block:: spice

   .include gdi_cell.spice
   XG A VPWR BN Y VNB VPB gdi_cell_lvt wp=0.42 wn=0.65

The netlist reader flattens the instance. Its devices are named after the
instance (``XG.MP`` and ``XG.MN``), and those are the names that
``cells/library.yaml`` lists as pass devices. A device placed directly in a
schematic is named without the X of its card, so ``XP1`` is listed as ``P1``.

Level check
-----------

``make levels`` checks every drawn cell that has pass devices, and it runs the
study of the basic GDI cell described in the next section. For each cell it
reads the schematic and finds each pass node with its restoring inverter and
keeper, which is one pMOS or a stack of up to three from VPWR to the node,
gated by the restoring inverter's output. It then builds two ngspice decks for
each kit section, one of operating points and one transient, with the three
temperatures run inside each deck. Every deck runs in its own ngspice process,
several at once.

.. list-table::
   :header-rows: 1

   * - Section
     - VDD
     - Temperatures
     - Carried by the library
   * - tt
     - 1.80 V
     - -40, 25 and 125 C
     - yes
   * - ss
     - 1.60 V
     - -40, 25 and 125 C
     - yes
   * - ff
     - 1.95 V
     - -40, 25 and 125 C
     - yes
   * - sf
     - 1.60 V
     - -40, 25 and 125 C
     - no
   * - fs
     - 1.60 V
     - -40, 25 and 125 C
     - yes

Note that the kit's section named fs is slow nMOS and fast pMOS, and sf is
fast nMOS and slow pMOS. This is the opposite of the usual reading, in which
the first letter stands for the nMOS. The switching point of the restoring
inverter shows it. Among the three sections at 1.60 V it is lowest at sf and
highest at fs. For the restoring inverter of gdi_and2_1 (Wn 0.785, Wp 0.42 um)
it is 0.606 V at sf, 0.700 V at ss and 0.809 V at fs, all at -40 C, in the run
of ``make levels`` at commit 0d6d465.

For each point, and both for nfet_01v8 and for nfet_01v8_lvt as the pass
device, the check reports these figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is measured
   * - degraded V
     - Operating point of the pass device alone at its drawn width, with gate
       and far side at VDD and the node loaded by the restoring inverter and
       1 GOhm to ground. The keeper and any pMOS on the node are left out, so
       their leakage does not lift the figure. Where a node has more than one
       pass device, the lowest level is shown.
   * - switching V
     - Level of a copy of the restoring inverter with its input tied to its
       output (an operating point). A second copy, driven at that level, must
       give the same level within 5 mV, or the run fails. A unit test holds
       the level within 2 mV of the crossing of a DC sweep in 1 mV steps at
       ss, -40 C.
   * - margin mV
     - Degraded level less switching point. A point passes at 100 mV or more.
   * - pulled to V
     - Operating point of the whole cell, with the gate of the keeper (of
       every device, where the keeper is a stack) on VGND so that it is fully
       on, at every input vector that must take the node low.
       The highest level is shown, and it must lie below the switching point.
   * - settled outputs
     - Transient of the whole cell through every input vector, round the
       Gray cycle and back, 20 ns each with edges of 0.1 ns, so that each
       vector is entered from both of its neighbours. Each output is loaded by
       1 fF and read 1 ns before its vector ends. The worst level of each
       output at each vector is shown, and it must lie on the correct side of
       VDD/2.

The inputs of the cell are driven from ideal sources at the rails. The
transient deck holds only its own copies of the cells and uses Gear
integration at a step of 1 ns. At so coarse a step the trapezoidal method
rings, and the ringing would show in the settled levels.

The degraded level and the switching point depend only on the width of the
pass device and on the restoring inverter. Every drawn cell has pass devices
of 0.65 um, so the cell pages below show the same degraded levels.
gdi_and2_1, gdi_or2_1 and gdi_mux2_1 also have the same restoring inverter
(Wn 0.785, Wp 0.42 um) and show the same switching points. The restoring
inverter of gdi_eafa_1 has a pMOS of 1.0 um, which raises its switching
point, and that of gdi_mux2_2 (Wn 1.57, Wp 0.84 um) lowers it slightly. The pull
against the keeper and the settled outputs are the cell's own.

The command writes ``build/levels/study.txt`` and ``build/levels/NAME.txt``
for each cell, and it keeps the decks and ngspice logs in one folder per
section under ``build/levels``. It fails when a point of the drawn circuit
misses at a section that the library carries, whether on its margin, on a
keeper that wins against the pull-down, or on an output. The sf section is
run and shown, and misses there are marked "not carried" and do not fail the
run. Points of the other pass device that miss are marked as misses and do
not fail it either. ``make check`` runs the command before the cells are
built.

Study of the basic GDI cell
---------------------------

The study sets the basic GDI cell of the paper's Table 1, in each of its six
functions, against a restoring inverter at the same 15 points as the level
check. The cell has Wp = Wn = 0.42 um, and its nMOS is run both as nfet_01v8
and as nfet_01v8_lvt. Its output is loaded by the restoring inverter
(Wn 0.65, Wp 0.42 um, as drawn in every GDI cell before commit 0d6d465) and
by 1 GOhm towards the rail opposite the level that the input vector should
give. In the table, 0 and 1 are VGND and VPWR.

The six functions are the subcircuits of ``cells/gdi_paper.spice``, and the
study reads them with the netlist reader. Up to commit f56a2fb it built them
from a table of terminals in ``epilay/studies/levels.py``. ``tests/models/test_built.py``
holds all 540 levels of the study to that table's run at commit f56a2fb
within 1 mV, and in the run of ``make levels`` on the code of commit 0f89668
the largest difference was 1 uV.

.. list-table::
   :header-rows: 1

   * - Function
     - N
     - P
     - G
     - OUT
   * - F1
     - 0
     - B
     - A
     - ``!A & B``
   * - F2
     - B
     - 1
     - A
     - ``!A | B``
   * - OR
     - 1
     - B
     - A
     - ``A | B``
   * - AND
     - B
     - 0
     - A
     - ``A & B``
   * - MUX
     - C
     - B
     - A
     - ``(!A & B) | (A & C)``
   * - NOT
     - 0
     - 1
     - A
     - ``!A``

Each figure comes from operating points at every input vector.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - high V
     - The lowest level among the vectors that should give a 1.
   * - low V
     - The highest level among the vectors that should give a 0.
   * - switching V
     - Switching point of the restoring inverter, found as in the level
       check.
   * - margin high mV, margin low mV
     - High level less switching point, and switching point less low level.
       The margin of a point is the smaller of the two, and the point passes
       at 100 mV or more.
   * - best mV
     - Half the window between the high and the low level. It is the most
       margin that any switching point could leave at that point, and the
       report marks "no inverter" where it is below 100 mV.

The worst point of each function over the 15 points is shown below. It was
made by ``make levels`` at commit 3dabd48, and ``build/levels/study.txt``
holds every row.

.. list-table::
   :header-rows: 1

   * - Function
     - Pass nMOS
     - Worst point
     - Margin mV
     - Best mV
     - Points missed
   * - F1
     - nfet_01v8
     - sf, -40 C, 1.60 V
     - -173
     - 410
     - 3 of 15
   * - F1
     - nfet_01v8_lvt
     - sf, -40 C, 1.60 V
     - -173
     - 410
     - 3 of 15
   * - F2
     - nfet_01v8
     - fs, -40 C, 1.60 V
     - 22
     - 422
     - 2 of 15
   * - F2
     - nfet_01v8_lvt
     - fs, -40 C, 1.60 V
     - 127
     - 475
     - 0 of 15
   * - OR
     - nfet_01v8
     - sf, -40 C, 1.60 V
     - -173
     - 129
     - 5 of 15
   * - OR
     - nfet_01v8_lvt
     - sf, -40 C, 1.60 V
     - -173
     - 184
     - 3 of 15
   * - AND
     - nfet_01v8
     - sf, -40 C, 1.60 V
     - -173
     - 129
     - 5 of 15
   * - AND
     - nfet_01v8_lvt
     - sf, -40 C, 1.60 V
     - -173
     - 184
     - 3 of 15
   * - MUX
     - nfet_01v8
     - sf, -40 C, 1.60 V
     - -173
     - 129
     - 5 of 15
   * - MUX
     - nfet_01v8_lvt
     - sf, -40 C, 1.60 V
     - -173
     - 184
     - 3 of 15
   * - NOT
     - nfet_01v8
     - sf, -40 C, 1.60 V
     - 607
     - 800
     - 0 of 15
   * - NOT
     - nfet_01v8_lvt
     - sf, -40 C, 1.60 V
     - 607
     - 800
     - 0 of 15

F1, OR, AND and MUX pass a 0 through the pMOS, which stops about a threshold
above ground. F2 takes its 0 through the nMOS, in full, and its 1 either from
VPWR through the pMOS or through the nMOS, so its node is degraded on the high
side only. The rows below,
from the same report, show F2 beside AND at the three points that decide.

.. list-table::
   :header-rows: 1

   * - Point
     - Function
     - Pass nMOS
     - High V
     - Low V
     - Switching V
     - Margin high mV
     - Margin low mV
     - Best mV
   * - ss, -40 C, 1.60 V
     - F2
     - nfet_01v8
     - 0.872
     - 0.000
     - 0.706
     - 166
     - 706
     - 436
   * - ss, -40 C, 1.60 V
     - F2
     - nfet_01v8_lvt
     - 0.980
     - 0.000
     - 0.706
     - 275
     - 706
     - 490
   * - ss, -40 C, 1.60 V
     - AND
     - nfet_01v8
     - 0.872
     - 0.720
     - 0.706
     - 166
     - -14
     - 76
   * - ss, -40 C, 1.60 V
     - AND
     - nfet_01v8_lvt
     - 0.980
     - 0.720
     - 0.706
     - 275
     - -14
     - 130
   * - sf, -40 C, 1.60 V
     - F2
     - nfet_01v8
     - 1.039
     - 0.000
     - 0.607
     - 432
     - 607
     - 519
   * - sf, -40 C, 1.60 V
     - F2
     - nfet_01v8_lvt
     - 1.149
     - 0.000
     - 0.607
     - 542
     - 607
     - 574
   * - sf, -40 C, 1.60 V
     - AND
     - nfet_01v8
     - 1.039
     - 0.780
     - 0.607
     - 432
     - -173
     - 129
   * - sf, -40 C, 1.60 V
     - AND
     - nfet_01v8_lvt
     - 1.149
     - 0.780
     - 0.607
     - 542
     - -173
     - 184
   * - fs, -40 C, 1.60 V
     - F2
     - nfet_01v8
     - 0.844
     - 0.000
     - 0.822
     - 22
     - 822
     - 422
   * - fs, -40 C, 1.60 V
     - F2
     - nfet_01v8_lvt
     - 0.950
     - 0.000
     - 0.822
     - 127
     - 822
     - 475
   * - fs, -40 C, 1.60 V
     - AND
     - nfet_01v8
     - 0.844
     - 0.511
     - 0.822
     - 22
     - 311
     - 167
   * - fs, -40 C, 1.60 V
     - AND
     - nfet_01v8_lvt
     - 0.950
     - 0.511
     - 0.822
     - 127
     - 311
     - 219

The low level that the pMOS passes is 0.720 V at ss, -40 C and 0.780 V at
sf, -40 C. Both lie above the switching points of 0.706 and 0.607 V, so the
restoring inverter reads them as a 1. At ss, -40 C with a standard nMOS the
AND's window is so narrow (best 76 mV) that no switching point could leave
100 mV. The F2 node has only the degraded high level, and its worst point is
fs, -40 C, where a standard nMOS leaves 22 mV and an lvt nMOS 127 mV.

The paper's AND, OR and MUX therefore appear in this study only, as the
subcircuits ``gdi_and``, ``gdi_or`` and ``gdi_mux`` of
``cells/gdi_paper.spice``, beside ``gdi_f1``, ``gdi_f2`` and ``gdi_not``. Each
is one ``gdi_cell`` with its terminals tied as Table 1 gives and its bodies on
VPB and VNB. The study reads them with the netlist reader and runs the nMOS
both as nfet_01v8 and as nfet_01v8_lvt. Their misses at the skewed sections
are the reason for the forms that the library draws. The library passes
through the nMOS only, and always with an lvt pass device. gdi_and2_1 and
gdi_or2_1 use the F2 form, and gdi_mux2_1, gdi_mux2_2 and gdi_eafa_1 use a
pair of nMOS pass devices, whose node is likewise degraded on the high side
only.

gdi_and2_1
----------

gdi_and2_1 gives X = A & B. It is set here beside the paper's GDI AND, which
is the basic cell of Table 1 in the row N = B, P = 0, G = A.

.. list-table::
   :header-rows: 1

   * - Device
     - Kind
     - W (um)
     - Gate
     - Drain, source
     - Part
   * - BP
     - pfet_01v8
     - 0.42
     - B
     - BN, VPWR
     - input inverter
   * - BN
     - nfet_01v8
     - 0.65
     - B
     - BN, VGND
     - input inverter
   * - XG.MP
     - pfet_01v8
     - 0.42
     - A
     - Y, VPWR
     - GDI cell, P = VPWR
   * - XG.MN
     - nfet_01v8_lvt
     - 0.65
     - A
     - Y, BN
     - GDI cell, N = BN (pass device)
   * - K1
     - pfet_01v8
     - 0.42
     - X
     - XKS1, VPWR
     - keeper, upper device
   * - K2
     - pfet_01v8
     - 0.42
     - X
     - Y, XKS1
     - keeper, lower device
   * - RP
     - pfet_01v8
     - 0.42
     - Y
     - X, VPWR
     - restoring output inverter
   * - RN
     - nfet_01v8
     - 0.785
     - Y
     - X, VGND
     - restoring output inverter

Every device has L = 0.15 um. The GDI cell works in the F2 form, so its node
is Y = !A | !B, and the output inverter turns it into X = A & B. The keeper is
two pMOS in series, joined at the inner net XKS1.

Changes from the paper's AND
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Change
     - Reason
   * - P on VPWR instead of 0
     - The paper's AND passes its 0 through the pMOS, which stops about a
       threshold above ground. In the study above that low level is 0.720 V
       at ss, -40 C and 0.780 V at sf, -40 C, above the switching point in
       both cases. On VPWR the pMOS only pulls up, and fully (rule 2).
   * - N from an inverter on B
     - With P on VPWR the cell gives !A | N, so N must be !B for the node to
       be the complement of A & B.
   * - nfet_01v8_lvt as the pass device
     - At fs, -40 C and 1.60 V a standard device of the drawn width leaves a
       margin of 98 mV, a miss, and the lvt device leaves 182 mV (level check
       below). fs is a section that the library carries.
   * - Output inverter skewed low (Wn 0.785, Wp 0.42 um)
     - The output is a static CMOS stage from the rails (rule 1), and its
       switching point lies low, below the degraded high level (rule 3). The
       nMOS is the widest that the template draws in one finger, as the
       restoring-stage study chose. The price is a weaker pull-up than the
       kit's and2_1, whose output pMOS is 1.0 um wide.
   * - Keeper of two pMOS in series from VPWR to Y, gated by X
     - It lifts Y from the degraded level to VPWR once X has fallen, so that
       the pMOS of the output inverter is off and no current crosses it. The
       template draws only L = 0.15 um, so the keeper cannot be the long
       device of the plan's study (0.42 by 1.0 um). Two minimum devices in
       series make a weaker keeper, which each pull-down of Y fights less.
       The restoring-stage study chose the stack for its energy, at the cost
       of a seventh site.
   * - Pass device and input inverter nMOS at 0.65 um
     - The two nMOS in series must win against the keeper, and they are made
       as wide as an lvt finger may be. They pull Y to 0.170 V or less at
       every point of the check, at least 576 mV below the switching point.

Level check
~~~~~~~~~~~

The table was made by ``make levels`` at commit 0d6d465. The drawn circuit has
the lvt pass device. In every section the margin is smallest at -40 C, so the
table shows the rows at -40 C, and ``build/levels/gdi_and2_1.txt`` holds all
15 points.

.. list-table::
   :header-rows: 1

   * - Point
     - Switching V
     - Degraded V, nfet_01v8
     - Margin mV, nfet_01v8
     - Degraded V, nfet_01v8_lvt (drawn)
     - Margin mV, nfet_01v8_lvt (drawn)
     - Pulled to V (drawn)
   * - tt, -40 C, 1.80 V
     - 0.783
     - 1.159
     - 376
     - 1.258
     - 475
     - 0.069
   * - ss, -40 C, 1.60 V
     - 0.700
     - 0.936
     - 237
     - 1.005
     - 306
     - 0.046
   * - ff, -40 C, 1.95 V
     - 0.824
     - 1.348
     - 524
     - 1.474
     - 650
     - 0.091
   * - sf, -40 C, 1.60 V (not carried)
     - 0.606
     - 1.047
     - 441
     - 1.149
     - 544
     - 0.030
   * - fs, -40 C, 1.60 V
     - 0.809
     - 0.907
     - 98 (miss)
     - 0.992
     - 182
     - 0.080

Every point of the drawn circuit passes, and its worst margin is 182 mV at
fs, -40 C and 1.60 V. A standard pass device passes at the other 14 points
and misses at that one. The pull against the keeper is weakest at 125 C, and
its highest level is 0.170 V at ff, 125 C, against a switching point of
0.851 V. At fs, 125 C the pass path takes Y to 0.164 V against the stacked
keeper, and it took Y only to 0.397 V against the single keeper drawn before
commit 0d6d465 (``make levels`` at commit 3dabd48). The output settles at
0 mV for the vectors 00, 01 and 10 and at VDD for 11, at every point and with
either device (to the millivolt of the report).

Count and area
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Sites
     - Area (um2)
   * - gdi_and2_1
     - 8
     - 7 of 0.48 um
     - 11.19
   * - the paper's GDI AND (Table 1)
     - 2
     - none
     - none
   * - sky130_fd_sc_hd__and2_1
     - 6
     - 5 of 0.46 um
     - 6.256

The six devices beyond the paper's two are the input inverter, the two devices
of the keeper and the output inverter. The device count is read from
``cells/gdi_and2_1.spice`` at commit 0d6d465. The area is the
``gdi_and2_1.area_um2`` figure of ``signoff run signoff/epilay.toml`` at
commit 0d6d465, 7 sites of 0.48 um by the template's height of 3.33 um. In
that run the cell passed the drc, abutment, lvs, pex, lef, original, rebuilt,
logic, liberty and arcs checks. Its area missed the goals check, which holds
it to the 5 sites of and2_1 (7.992 um2 in the library's sites), and that item
stands open in ``signoff/pending``. The cell takes six gate columns. Each
keeper device takes a column of its own, and the lvt finger stands in its own
strip with an empty column on each side in the nMOS row (Magic's lvtn.3a and
lvtn.3b). With the single keeper drawn before commit 0d6d465 the cell took 6
sites (9.59 um2 in the sign-off run at commit 3dabd48), and no sizing of the
restoring-stage study built in fewer.

gdi_or2_1
---------

gdi_or2_1 gives X = A | B. It is set here beside the paper's GDI OR
(Figure 4), which is the basic cell of Table 1 in the row N = 1, P = B,
G = A.

.. list-table::
   :header-rows: 1

   * - Device
     - Kind
     - W (um)
     - Gate
     - Drain, source
     - Part
   * - AP
     - pfet_01v8
     - 0.42
     - A
     - AN, VPWR
     - input inverter
   * - AN
     - nfet_01v8
     - 0.65
     - A
     - AN, VGND
     - input inverter
   * - XG.MP
     - pfet_01v8
     - 0.42
     - AN
     - Y, VPWR
     - GDI cell, P = VPWR
   * - XG.MN
     - nfet_01v8_lvt
     - 0.65
     - AN
     - Y, B
     - GDI cell, N = B (pass device)
   * - K1
     - pfet_01v8
     - 0.42
     - YN
     - KS, VPWR
     - keeper, upper device
   * - K2
     - pfet_01v8
     - 0.42
     - YN
     - Y, KS
     - keeper, lower device
   * - RP
     - pfet_01v8
     - 0.42
     - Y
     - YN, VPWR
     - restoring inverter
   * - RN
     - nfet_01v8
     - 0.785
     - Y
     - YN, VGND
     - restoring inverter
   * - OP
     - pfet_01v8
     - 1.0
     - YN
     - X, VPWR
     - output stage
   * - ON
     - nfet_01v8
     - 0.65
     - YN
     - X, VGND
     - output stage

Every device has L = 0.15 um. The GDI cell works in the F2 form on AN = !A,
so its node is Y = A | B, degraded high only when A is low and B is high.
The restoring inverter gives YN = !Y, and the output stage turns it back
into X. The keeper is two pMOS in series, joined at the inner net KS.

Note that B reaches the diffusion of the pass device, not a gate. While A is
low, the cell that drives B pulls Y low through the pass device against the
keeper, so it must sink the keeper's current. The Liberty gives B a
``fanout_load`` of 1 and A a ``fanout_load`` of 0, and the ``max_fanout`` of
the driving output bounds how many such pins its net may carry (*Epilay*,
section Driver bench). The level check drives B from an ideal source, so the
driver takes no part in it. The arcs from B are characterised from an ideal
source too, so OpenSTA's delay is optimistic when the pin's driver also drives
other such pins (*Epilay*, section Driver bench).

Changes from the paper's OR
~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Change
     - Reason
   * - P on VPWR instead of B, N on B instead of VPWR
     - The paper's OR passes B through the pMOS when A is low, and its low
       level stops about a threshold above ground. In the study above that
       level is 0.720 V at ss, -40 C and 0.780 V at sf, -40 C, above the
       switching points of 0.706 and 0.607 V. Its high, passed from VPWR by
       the nMOS, is degraded as well, so the node is degraded on both sides.
       In the F2 form the pMOS only pulls up, and fully (rule 2).
   * - G from an inverter on A
     - With P on VPWR the cell gives !G | N, so G must be !A for the node to
       be A | B.
   * - nfet_01v8_lvt as the pass device
     - At fs, -40 C and 1.60 V a standard device of the drawn width leaves a
       margin of 98 mV, a miss, and the lvt device leaves 182 mV (level check
       below).
   * - Restoring inverter skewed low (Wn 0.785, Wp 0.42 um) with a keeper of
       two pMOS in series from VPWR to Y, gated by YN
     - The inverter's switching point lies below the degraded high level of Y
       (rule 3). The keeper lifts Y to VPWR once YN has fallen. The driver of
       B sinks the keeper's current through the pass device, and two minimum
       devices in series pass less current than one, so a driver can pull
       more such pins low. The Liberty bounds their count on a net (*Epilay*,
       section Driver bench). The widths are the restoring-stage study's
       choice.
   * - Output stage (Wn 0.65, Wp 1.0 um)
     - The node holds the function itself, so it needs two inversions to
       reach X from a static stage (rule 1). The widths are those of the
       output inverter of sky130_fd_sc_hd__or2_1.

Note that the node cannot be made the complement of the OR, which would let
the restoring inverter drive X as in gdi_and2_1. The F2 form gives !G | N,
and no choice of G and N among A, B and their complements gives
!A & !B.

Level check
~~~~~~~~~~~

The table was made by ``make levels`` at commit 2e3e224, in the same form
as for gdi_and2_1. ``build/levels/gdi_or2_1.txt`` holds all 15 points.

.. list-table::
   :header-rows: 1

   * - Point
     - Switching V
     - Degraded V, nfet_01v8
     - Margin mV, nfet_01v8
     - Degraded V, nfet_01v8_lvt (drawn)
     - Margin mV, nfet_01v8_lvt (drawn)
     - Pulled to V (drawn)
   * - tt, -40 C, 1.80 V
     - 0.783
     - 1.159
     - 376
     - 1.258
     - 475
     - 0.032
   * - ss, -40 C, 1.60 V
     - 0.700
     - 0.936
     - 237
     - 1.005
     - 306
     - 0.021
   * - ff, -40 C, 1.95 V
     - 0.824
     - 1.348
     - 524
     - 1.474
     - 650
     - 0.043
   * - sf, -40 C, 1.60 V (not carried)
     - 0.606
     - 1.047
     - 441
     - 1.149
     - 544
     - 0.014
   * - fs, -40 C, 1.60 V
     - 0.809
     - 0.907
     - 98 (miss)
     - 0.992
     - 182
     - 0.036

Every point of the drawn circuit passes, and its worst margin is 182 mV at
fs, -40 C and 1.60 V. The degraded levels and switching points are those of
gdi_mux2_1, which has the same pass width and restoring inverter. The highest
pull against the keeper is 0.078 V at ff, 125 C, and Y stays at least 592 mV
below the switching point at every point. X settles at 0 mV for the vector 00
and at VDD for 01, 10 and 11, at every point and with either device.

Count and area
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Sites
     - Area (um2)
   * - gdi_or2_1
     - 10
     - 8 of 0.48 um
     - 12.79
   * - the paper's GDI OR (Table 1, Figure 4)
     - 2
     - none
     - none
   * - sky130_fd_sc_hd__or2_1
     - 6
     - 5 of 0.46 um
     - 6.256

The eight devices beyond the paper's two are the input inverter, the two
devices of the keeper, the restoring inverter and the output stage. The device
counts of gdi_or2_1, gdi_mux2_1 and gdi_mux2_2 were printed by ``python -m
epilay.proof.counts`` at commit 2e3e224. The area is the template width of
``layout/gdi_or2_1.json`` at commit 2e3e224, 3840 nm or 8 sites of 0.48 um, by
the template's height of 3.33 um. In the run of ``signoff run
signoff/epilay.toml`` at commit 2e3e224 the cell passed the drc, abutment,
lvs, pex, lef, original, rebuilt, logic, liberty and arcs checks, its two
swing rows and its two driver rows. The goals check holds the cell to the 5
sites of or2_1 (7.992 um2 in the library's sites), so its area misses, and
that item stands open in ``signoff/pending``. A restored OR cannot take fewer
devices in the F2 form (see the note on the node above), its keeper needs two
devices (see the note on B), and every sizing of the restoring-stage study
with such a keeper built in 8 sites.

Against the kit
~~~~~~~~~~~~~~~

gdi_or2_1 has four devices more than or2_1, so like gdi_and2_1 it takes the
study's frontier point with the least product of delay and energy, and its
ratios are given for the record. They are read from the Liberty of commit
2e3e224 by ``python -m epilay.studies.kitpoint`` at the datasheet point.

   ==========  =========  ========  =====  ===========  ========  =====
   Cell        Energy fJ  Kit fJ    Ratio  Slowest ps   Kit ps    Ratio
   ==========  =========  ========  =====  ===========  ========  =====
   gdi_or2_1   60.2       19.6      3.07   1711         636       2.69
   ==========  =========  ========  =====  ===========  ========  =====

The energy ratio is the highest of the library. A switching of A moves the
input inverter, the node, the restoring inverter and the output stage, and the
pull-down of Y fights the keeper. or2_1 is a NOR and an inverter, six devices
whose nodes swing from rail to rail with no fight.

gdi_mux2_1
----------

gdi_mux2_1 gives X = S ? A1 : A0. It is set here beside the paper's GDI MUX
(Figure 3), which is the basic cell of Table 1 in the row N = C, P = B, G = A.
With G = S, P = A0 and N = A1 that cell gives the same function with its two
devices, and it needs no select inverter, because one gate drives both
devices.

.. list-table::
   :header-rows: 1

   * - Device
     - Kind
     - W (um)
     - Gate
     - Drain, source
     - Part
   * - SP
     - pfet_01v8
     - 0.42
     - S
     - SN, VPWR
     - select inverter
   * - SN
     - nfet_01v8
     - 0.42
     - S
     - SN, VGND
     - select inverter
   * - P1
     - nfet_01v8_lvt
     - 0.65
     - S
     - M, A1
     - pass device
   * - P0
     - nfet_01v8_lvt
     - 0.65
     - SN
     - M, A0
     - pass device
   * - K1
     - pfet_01v8
     - 0.42
     - MN
     - KS, VPWR
     - keeper, upper device
   * - K2
     - pfet_01v8
     - 0.42
     - MN
     - M, KS
     - keeper, lower device
   * - RP
     - pfet_01v8
     - 0.42
     - M
     - MN, VPWR
     - restoring inverter
   * - RN
     - nfet_01v8
     - 0.785
     - M
     - MN, VGND
     - restoring inverter
   * - OP
     - pfet_01v8
     - 1.0
     - MN
     - X, VPWR
     - output stage
   * - ON
     - nfet_01v8
     - 0.65
     - MN
     - X, VGND
     - output stage

Every device has L = 0.15 um. The pass pair gives M = S ? A1 : A0, degraded
high only. The restoring inverter gives MN = !M, and the output stage turns it
back into X. The keeper is two pMOS in series, joined at the inner net KS.

Note that A0 and A1 reach the diffusion of the pass devices, not a gate. The
cell that drives the selected input pulls M low through its pass device
against the keeper, so it must sink the keeper's current. The Liberty gives
A0 and A1 a ``fanout_load`` of 1 and S a ``fanout_load`` of 0, and the
``max_fanout`` of the driving output bounds how many such pins its net may
carry (*Epilay*, section Driver bench). The level check drives A0 and A1 from
ideal sources, so the driver takes no part in it. The arcs from A0 and A1 are
characterised from ideal sources too, so OpenSTA's delay is optimistic when
the driver of such a pin also drives other such pins (*Epilay*, section Driver
bench).

Changes from the paper's MUX
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Change
     - Reason
   * - A0 passed by an nMOS on the complement of S instead of the pMOS
     - The paper's MUX passes A0 through the pMOS, whose low level stops about
       a threshold above ground. In the study the MUX's low level is 0.780 V
       at sf, -40 C, above the switching point of 0.607 V. With two nMOS the
       node is degraded high only (rule 2).
   * - Select inverter on S
     - The nMOS on A0 needs the complement of S. The inverter adds two
       devices.
   * - nfet_01v8_lvt as the pass devices
     - At fs, -40 C and 1.60 V a standard device of the drawn width leaves a
       margin of 98 mV, a miss, and the lvt device leaves 182 mV (level check
       below).
   * - Restoring inverter skewed low (Wn 0.785, Wp 0.42 um) with a keeper of
       two pMOS in series from VPWR to M, gated by MN
     - The inverter's switching point lies below the degraded high level of M
       (rule 3). The keeper lifts M to VPWR once MN has fallen, so that the
       inverter's pMOS is off and no current crosses it. The driver of A0 or
       A1 sinks the keeper's current through the pass device, and two minimum
       devices in series pass less current than one, so a driver can pull
       more such pins low. The Liberty bounds their count on a net (*Epilay*,
       section Driver bench). The widths are the restoring-stage study's
       choice.
   * - Output stage (Wn 0.65, Wp 1.0 um)
     - The restoring inverter's output is the complement of the selected
       input, so a second stage turns it back, and X is driven by a static
       stage from the rails (rule 1). Its widths are those of the output stage
       of sky130_fd_sc_hd__mux2_1.

Level check
~~~~~~~~~~~

The table was made by ``make levels`` at commit 2e3e224, in the same form as
for gdi_and2_1. ``build/levels/gdi_mux2_1.txt`` holds all 15 points.

.. list-table::
   :header-rows: 1

   * - Point
     - Switching V
     - Degraded V, nfet_01v8
     - Margin mV, nfet_01v8
     - Degraded V, nfet_01v8_lvt (drawn)
     - Margin mV, nfet_01v8_lvt (drawn)
     - Pulled to V (drawn)
   * - tt, -40 C, 1.80 V
     - 0.783
     - 1.159
     - 376
     - 1.258
     - 475
     - 0.032
   * - ss, -40 C, 1.60 V
     - 0.700
     - 0.936
     - 237
     - 1.005
     - 306
     - 0.021
   * - ff, -40 C, 1.95 V
     - 0.824
     - 1.348
     - 524
     - 1.474
     - 650
     - 0.043
   * - sf, -40 C, 1.60 V (not carried)
     - 0.606
     - 1.047
     - 441
     - 1.149
     - 544
     - 0.014
   * - fs, -40 C, 1.60 V
     - 0.809
     - 0.907
     - 98 (miss)
     - 0.992
     - 182
     - 0.036

Every point of the drawn circuit passes, and its worst margin is 182 mV at
fs, -40 C and 1.60 V. With the drawn devices the highest pull against the
keeper is 0.078 V at ff, 125 C, and M stays at least 592 mV below the
switching point at every point.
X settles at 0 mV or at VDD as S ? A1 : A0 requires, at every vector and
point and with either device.

Count and area
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Sites
     - Area (um2)
   * - gdi_mux2_1
     - 10
     - 8 of 0.48 um
     - 12.79
   * - the paper's GDI MUX (Table 1, Figure 3)
     - 2
     - none
     - none
   * - the paper's 2:1 MUX as counted in Table 5
     - 6
     - none
     - none
   * - sky130_fd_sc_hd__mux2_1
     - 12
     - 9 of 0.46 um
     - 11.26

The eight devices beyond the paper's two are the select inverter, the two
devices of the keeper, the restoring inverter and the output stage. Table 5
counts 6 transistors for each 2:1 multiplexer of a 16-bit adder's accurate
part (60 for ten, and 30 for the five of the paper's own adders), against 10
here. The count of gdi_mux2_1 is that of ``python -m epilay.proof.counts``
(see gdi_or2_1), and that of mux2_1 is read from the kit's SPICE netlist. The
area is the template width of ``layout/gdi_mux2_1.json`` at commit 2e3e224,
3840 nm or 8 sites of 0.48 um, by 3.33 um. In the run of ``signoff run
signoff/epilay.toml`` at commit 2e3e224 the cell passed the drc, abutment,
lvs, pex, lef, original, rebuilt, logic, liberty and arcs checks, its two
swing rows and its two driver rows. The goals check holds the cell to the 9
sites of mux2_1, and its area meets the goal. The cell has two devices fewer
than the kit's mux2_1 and takes 1.53 um2 more, because each of its sites
covers 1.60 um2 against the kit's 1.25 um2.

gdi_mux2_2
----------

gdi_mux2_2 gives X = S ? A1 : A0 with twice the drive of gdi_mux2_1. It has
the select inverter, the pass pair and the keeper of gdi_mux2_1, and a
restoring inverter and an output stage of twice the widths.

.. list-table::
   :header-rows: 1

   * - Device
     - Kind
     - W (um)
     - Gate
     - Drain, source
     - Part
   * - SP
     - pfet_01v8
     - 0.42
     - S
     - SN, VPWR
     - select inverter
   * - SN
     - nfet_01v8
     - 0.42
     - S
     - SN, VGND
     - select inverter
   * - P1
     - nfet_01v8_lvt
     - 0.65
     - S
     - M, A1
     - pass device
   * - P0
     - nfet_01v8_lvt
     - 0.65
     - SN
     - M, A0
     - pass device
   * - K1
     - pfet_01v8
     - 0.42
     - MN
     - KS, VPWR
     - keeper, upper device
   * - K2
     - pfet_01v8
     - 0.42
     - MN
     - M, KS
     - keeper, lower device
   * - RP
     - pfet_01v8
     - 0.84
     - M
     - MN, VPWR
     - restoring inverter
   * - RN
     - nfet_01v8
     - 1.57
     - M
     - MN, VGND
     - restoring inverter
   * - OP
     - pfet_01v8
     - 2.0
     - MN
     - X, VPWR
     - output stage
   * - ON
     - nfet_01v8
     - 1.3
     - MN
     - X, VGND
     - output stage

Every device has L = 0.15 um. The generator folds RN, OP and ON into two
fingers each. The changes from the paper's MUX are those of gdi_mux2_1, and
this page gives only what differs.

Note that A0 and A1 reach the diffusion of the pass devices, as on
gdi_mux2_1, and have the same ``fanout_load``. The arcs from them are
characterised from ideal sources, so OpenSTA's delay is optimistic when the driver of such a
pin also drives other such pins (*Epilay*, section Driver bench).

Drive
~~~~~

The output stage has the widths of the output stage of
sky130_fd_sc_hd__mux2_2 (two fingers of 1.0 um pMOS and 0.65 um nMOS). Drawn
first on the restoring inverter of gdi_mux2_1 (Wn 0.785, Wp 0.42 um), the
cell was slower at twice the load than gdi_mux2_1 at the single load, by up
to 18.5 % on the A1 to X fall at tt_025C_1v80, because that inverter then
drives twice the gate width. A wider restoring pMOS alone raised the
switching point and moved the loss to the rising arcs. The restoring-stage
study therefore sweeps the restoring inverter of a cell of drive 2 at twice
the widths of the drive-1 sweep, which keeps each ratio of nMOS to pMOS and
with it the switching point, and the cell takes the study's choice
(RN 1.57 RP 0.84 K 2 P 0.65).

A unit test holds the drive on the committed Liberty at tt_025C_1v80 and the
datasheet slew. Each arc of gdi_mux2_2 at 19.04 fF must lie within 15 % of the
same arc of gdi_mux2_1 at 9.52 fF, and gdi_mux2_1 itself at 19.04 fF must
fail. The test is made at tt, because at ss_n40C_1v60 the degraded rise of M
takes most of each arc, and gdi_mux2_1 at twice the load stays within
11.7 % of its own delay there. That figure and the table are read from the
Liberty of commit 2e3e224 with ``epilay.studies.kitpoint.arc_delays``, the
table at tt_025C_1v80 and a slew of 0.122 ns. Delays are in ps.

   ====  ====  ===================  ====================  =====  ====================  =====
   From  Edge  gdi_mux2_1, 9.52 fF  gdi_mux2_2, 19.04 fF  Ratio  gdi_mux2_1, 19.04 fF  Ratio
   ====  ====  ===================  ====================  =====  ====================  =====
   A0    fall  258                  232                   0.900  293                   1.138
   A0    rise  227                  215                   0.947  280                   1.234
   A1    fall  253                  226                   0.891  289                   1.141
   A1    rise  240                  223                   0.928  293                   1.221
   S     fall  312                  304                   0.972  348                   1.114
   S     rise  362                  375                   1.035  415                   1.147
   ====  ====  ===================  ====================  =====  ====================  =====

gdi_mux2_2 at twice the load is up to 10.9 % faster than gdi_mux2_1 at the
single load (A1 fall) and at most 3.5 % slower (S rise), and gdi_mux2_1 at
twice the load is up to 23.4 % slower (A0 rise).

Level check
~~~~~~~~~~~

The table was made by ``make levels`` at commit 2e3e224, in the same form
as for gdi_and2_1. ``build/levels/gdi_mux2_2.txt`` holds all 15 points.

.. list-table::
   :header-rows: 1

   * - Point
     - Switching V
     - Degraded V, nfet_01v8
     - Margin mV, nfet_01v8
     - Degraded V, nfet_01v8_lvt (drawn)
     - Margin mV, nfet_01v8_lvt (drawn)
     - Pulled to V (drawn)
   * - tt, -40 C, 1.80 V
     - 0.783
     - 1.159
     - 376
     - 1.258
     - 475
     - 0.032
   * - ss, -40 C, 1.60 V
     - 0.707
     - 0.936
     - 230
     - 1.005
     - 299
     - 0.021
   * - ff, -40 C, 1.95 V
     - 0.819
     - 1.348
     - 529
     - 1.474
     - 655
     - 0.043
   * - sf, -40 C, 1.60 V (not carried)
     - 0.643
     - 1.047
     - 404
     - 1.149
     - 506
     - 0.014
   * - fs, -40 C, 1.60 V
     - 0.782
     - 0.907
     - 126
     - 0.992
     - 210
     - 0.036

Every point of the drawn circuit passes, and its worst margin is 210 mV at
fs, -40 C and 1.60 V. The restoring inverter's switching point is 27 mV lower
there than that of gdi_mux2_1, so a standard pass device would pass at every
point too (126 mV), and the lvt device is kept for its margin. The highest
pull against the keeper is 0.078 V at ff, 125 C, and M stays at least 629 mV
below the switching point at every point. X settles at 0 mV or at VDD as
S ? A1 : A0 requires, at every vector and point and with either device.

Count and area
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Sites
     - Area (um2)
   * - gdi_mux2_2
     - 10
     - 10 of 0.48 um
     - 15.98
   * - sky130_fd_sc_hd__mux2_2
     - 14
     - 9 of 0.46 um
     - 11.26

The count of gdi_mux2_2 is that of ``python -m epilay.proof.counts`` (see
gdi_or2_1), and that of mux2_2 is read from the kit's SPICE netlist, which
draws its output stage as four devices. The area is the template width of
``layout/gdi_mux2_2.json`` at commit 2e3e224, 4800 nm or 10 sites of 0.48 um,
by 3.33 um. That is two sites more than gdi_mux2_1. One comes from RN, OP and
ON, which take two fingers each. The other is the column of the second keeper
device, which the generator fits within the 8 sites of gdi_mux2_1 but did not
find beside the output stage of drive 2. Every sizing of the restoring-stage
study with a keeper of two devices built in 10 sites, where the cell drawn
with a single keeper at commit 0aff358 took 9. In the run of ``signoff run
signoff/epilay.toml`` at commit 2e3e224 the cell passed the drc, abutment,
lvs, pex, lef, original, rebuilt, logic, liberty and arcs checks, its two
swing rows and its two driver rows. The goals check holds the cell to the 9
sites of mux2_2 (14.3856 um2 in the library's sites), so its area misses by
one site, and that item stands open in ``signoff/pending``.

Against the kit
~~~~~~~~~~~~~~~

gdi_mux2_2 has four devices fewer than mux2_2, so it is held to the targets
of gdi_mux2_1. The figures are read from the Liberty of commit 2e3e224 by
``python -m epilay.studies.kitpoint`` at the datasheet point of a drive-2 cell (slew
0.122 ns, load 19.04 fF).

   ==========  =========  ========  =====  ===========  ========  =====
   Cell        Energy fJ  Kit fJ    Ratio  Slowest ps   Kit ps    Ratio
   ==========  =========  ========  =====  ===========  ========  =====
   gdi_mux2_2  68.7       35.1      1.96   1860         886       2.10
   ==========  =========  ========  =====  ===========  ========  =====

The slowest arc misses the target of 2 times and the energy misses the target
of 1.5 times, and both stand in the cell's row in ``signoff/pending``. The
keeper of two devices slows the rise of M, and with the single keeper the
slowest arc was 1.91 times the kit's (Liberty of commit 0f89668). The
restoring inverter of twice the width draws more than that of gdi_mux2_1 on
every switching of M, and the study's least-energy point (RN 0.84 RP 0.84
K 2 P 0.42) would save 10 % of the energy on the schematic at 1.65 times the
delay.

gdi_eafa_1
----------

gdi_eafa_1 gives the sum of the paper's EAFA, SUM = A ? (B & CIN) : (B | CIN).
The EAFA's carry out is A itself, so the cell has no COUT pin, and a block
takes the carry from the A net. The cell is set here beside the paper's EAFA
Design 1 (Figure 5, 10 transistors), in which a GDI AND and a GDI OR of B and
CIN are made full swing and selected by a GDI MUX on A.

In gdi_eafa_1 a static NAND and a static NOR of B and CIN are selected by A
through a pair of nMOS pass devices, on A and on its complement, into the
node M. M is restored by an inverter skewed low with a pMOS keeper, and the
output of that inverter is SUM itself. The branches therefore carry the
complements of the AND and the OR, and no output stage is needed.

.. list-table::
   :header-rows: 1

   * - Device
     - Kind
     - W (um)
     - Gate
     - Drain, source
     - Part
   * - DP1
     - pfet_01v8
     - 0.42
     - B
     - D, VPWR
     - NAND
   * - DP2
     - pfet_01v8
     - 0.42
     - CIN
     - D, VPWR
     - NAND
   * - DN1
     - nfet_01v8
     - 0.65
     - CIN
     - D, DS
     - NAND
   * - DN2
     - nfet_01v8
     - 0.65
     - B
     - DS, VGND
     - NAND
   * - OP1
     - pfet_01v8
     - 0.65
     - B
     - OS, VPWR
     - NOR
   * - OP2
     - pfet_01v8
     - 0.65
     - CIN
     - O, OS
     - NOR
   * - ON1
     - nfet_01v8
     - 0.42
     - B
     - O, VGND
     - NOR
   * - ON2
     - nfet_01v8
     - 0.42
     - CIN
     - O, VGND
     - NOR
   * - AP
     - pfet_01v8
     - 0.42
     - A
     - AN, VPWR
     - inverter on A
   * - AN
     - nfet_01v8
     - 0.42
     - A
     - AN, VGND
     - inverter on A
   * - PD
     - nfet_01v8_lvt
     - 0.65
     - A
     - M, D
     - pass device
   * - PO
     - nfet_01v8_lvt
     - 0.65
     - AN
     - M, O
     - pass device
   * - K
     - pfet_01v8
     - 0.42
     - SUM
     - M, VPWR
     - keeper
   * - RP
     - pfet_01v8
     - 1.0
     - M
     - SUM, VPWR
     - restoring inverter
   * - RN
     - nfet_01v8
     - 0.785
     - M
     - SUM, VGND
     - restoring inverter

Every device has L = 0.15 um. The pass pair gives M = A ? !(B & CIN) :
!(B | CIN), degraded high only, and the restoring inverter gives SUM = !M.

The NAND's series stack has CIN next to the node D and B next to ground, and
the NOR's series pMOS are 0.65 um wide. With B on top of the NAND stack and
NOR pMOS of 0.84 um, the generator did not route the cell within its bound of
path searches. With CIN on top and NOR pMOS of 0.84 um the cell built, but
not with the fold-contact fault of sign-off planted, so the fault could not
be judged. Neither choice changes the function, and the level check gave the
same report for 0.84 and 0.65 um.

Changes from the paper's EAFA Design 1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Change
     - Reason
   * - Static NAND and NOR instead of the GDI AND and OR
     - A GDI gate in front of the select pair would put two pass stages in
       series (rule 4). Restoring each GDI node does not help either, because
       a restored F2 node gives only products of the form G & !N, so the AND
       and the OR cannot both reach M in the polarity it needs without
       further stages. The static gates drive their nodes from the rails, so
       one pass stage lies between them and the restoring inverter.
   * - nMOS pass pair on A and its complement instead of the GDI MUX
     - The GDI MUX passes one input through the pMOS, whose low level is
       0.780 V at sf, -40 C in the study, above the switching point of
       0.607 V. With two nMOS the node is degraded high only (rule 2). The
       inverter on A adds two devices.
   * - nfet_01v8_lvt as the pass devices
     - At fs, -40 C and 1.60 V a standard device of the drawn width leaves a
       margin of 85 mV, a miss, and the lvt device leaves 170 mV (level check
       below).
   * - Restoring inverter skewed low (Wn 0.785, Wp 1.0 um) with a pMOS keeper
       from SUM to M
     - The inverter's switching point lies below the degraded high level of M
       (rule 3), and its output is a static stage from the rails that drives
       SUM directly (rule 1). The widths are the restoring-stage study's
       choice. The wide pMOS drives SUM up harder and raises the switching
       point, which gives the pull against the keeper more room and leaves
       the margin above 100 mV.

Level check
~~~~~~~~~~~

The table was made by ``make levels`` at commit 0d6d465, in the same form as
for gdi_and2_1. ``build/levels/gdi_eafa_1.txt`` holds all 15 points. The
degraded levels are those of the other two cells, and the switching points
lie higher because of the wider restoring pMOS.

.. list-table::
   :header-rows: 1

   * - Point
     - Switching V
     - Degraded V, nfet_01v8
     - Margin mV, nfet_01v8
     - Degraded V, nfet_01v8_lvt (drawn)
     - Margin mV, nfet_01v8_lvt (drawn)
     - Pulled to V (drawn)
   * - tt, -40 C, 1.80 V
     - 0.827
     - 1.159
     - 332
     - 1.258
     - 431
     - 0.246
   * - ss, -40 C, 1.60 V
     - 0.734
     - 0.936
     - 202
     - 1.005
     - 271
     - 0.172
   * - ff, -40 C, 1.95 V
     - 0.877
     - 1.348
     - 471
     - 1.474
     - 597
     - 0.312
   * - sf, -40 C, 1.60 V (not carried)
     - 0.662
     - 1.047
     - 385
     - 1.149
     - 487
     - 0.113
   * - fs, -40 C, 1.60 V
     - 0.822
     - 0.907
     - 85 (miss)
     - 0.992
     - 170
     - 0.313

Every point of the drawn circuit passes, and its worst margin is 170 mV at
fs, -40 C and 1.60 V. The pull against the keeper has the least room of the
three cells. At fs, 125 C the drawn circuit takes M to 0.697 V, 190 mV below
the switching point of 0.887 V, and a standard pass device would take it to
0.848 V, only 39 mV below. With the restoring pMOS of 0.42 um drawn before
commit 0d6d465 the switching point there was 0.854 V, and the room 157 mV
(``make levels`` at commit 3dabd48). SUM settles at 0 mV for the vectors 000,
100, 101 and 110 and at VDD for 001, 010, 011 and 111 (inputs A, B, CIN), at
every point and with either device.

Truth table
~~~~~~~~~~~

The paper's Table 3 gives the EAFA sum with an overbar on one of its two A
terms, and the project's text copy of the paper has lost the bar. With the bar
on the first A, SUM = (!A & (B | CIN)) | (A & B & CIN), which agrees with the
paper's Table 2. With the bar on the second A the sum differs from Table 2 in
four rows, as a unit test shows. ``make truth`` recomputes the table below
from the expression, checks it row by row against Table 2, and checks the SUM
function of gdi_eafa_1 in ``cells/library.yaml`` against it. At commit
3dabd48 all eight rows agreed with Table 2, and so did the library's function.

.. list-table::
   :header-rows: 1

   * - A
     - B
     - CIN
     - Exact COUT
     - Exact S
     - EAFA COUT
     - EAFA S
     - ED
   * - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - 0
     - 0
     - 1
     - 0
     - 1
     - 0
     - 1
     - 0
   * - 0
     - 1
     - 0
     - 0
     - 1
     - 0
     - 1
     - 0
   * - 0
     - 1
     - 1
     - 1
     - 0
     - 0
     - 1
     - -1
   * - 1
     - 0
     - 0
     - 0
     - 1
     - 1
     - 0
     - +1
   * - 1
     - 0
     - 1
     - 1
     - 0
     - 1
     - 0
     - 0
   * - 1
     - 1
     - 0
     - 1
     - 0
     - 1
     - 0
     - 0
   * - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 0

The error distance (ED) is the EAFA's value 2 COUT + S less the exact one.
Two rows are in error: A B CIN = 011 with ED -1 and 100 with ED +1.

Count and area
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Cell
     - Outputs
     - Devices
     - Sites
     - Area (um2)
   * - gdi_eafa_1
     - SUM
     - 15
     - 11 of 0.48 um
     - 17.58
   * - the paper's EAFA Design 1 (Figure 5)
     - SUM and CARRY (the A net)
     - 10
     - none
     - none
   * - sky130_fd_sc_hd__fa_1
     - SUM and COUT
     - 28
     - 16 of 0.46 um
     - 20.02

Note that this compares a cell that gives only the sum with a full adder,
whose COUT takes devices of its own. The device counts are read from
``cells/gdi_eafa_1.spice`` at commit 0d6d465 and from the kit's SPICE netlist
of fa_1, and the paper's count is the one given with its Figure 5. The area is
the ``gdi_eafa_1.area_um2`` figure of ``signoff run signoff/epilay.toml`` at
commit 0d6d465, 11 sites of 0.48 um by 3.33 um as before the wider restoring
inverter. In that run the cell passed the drc, abutment, lvs, pex, lef,
original, rebuilt, logic, liberty and arcs checks, and the goals check, which
holds it to the 16 sites of fa_1.

gdi_fa_1
--------

gdi_fa_1 is the exact full adder of the block's upper half, SUM = A ^ B ^ CIN
and COUT = (A & B) | (A & CIN) | (B & CIN). The paper takes its accurate
adder from its reference on GDI full adders and lists it in Table 4 as the
common adder Design 1, with 18 transistors, 649.966 uW and 750.649 ps in its
90 nm process. Only the labels of the paper's figures survive, so the circuit
below is set beside that count and that description, not beside a drawing.

The circuit is not a library cell yet, because the generator does not route
it within its bound of path searches. It stands as the layout case
``tests/cases/layout/gdi_fa_xnor_1.spice``, a listed miss of
``tests/generator/test_cases.py``, and ``brief:cell:gdi_fa_1`` in
``signoff/pending`` stays open.

Three restored pass nodes make the adder. The node X takes A xnor B from a
pair of nMOS pass devices, each gated by one input and fed by the other, with
a series pMOS pull-up from VPWR that gives X its full high when A and B are
both low. X is degraded high only and needs no input inverter. Its restoring
inverter gives XN = A ^ B, and the pair X and XN selects both later stages.
The sum node SN takes XN xnor CIN in the same form and is restored straight
into SUM. The carry node K takes X ? A : CIN, which is the majority, and is
restored into KN, after which a static output stage drives COUT.

.. list-table::
   :header-rows: 1

   * - Device
     - Kind
     - W (um)
     - Gate
     - Drain, source
     - Part
   * - PXA
     - nfet_01v8_lvt
     - 0.65
     - A
     - X, B
     - propagate pass pair
   * - PXB
     - nfet_01v8_lvt
     - 0.65
     - B
     - X, A
     - propagate pass pair
   * - UXA, UXB
     - pfet_01v8
     - 0.42
     - A, B
     - X, XM, VPWR in series
     - propagate pull-up
   * - KX
     - pfet_01v8
     - 0.42
     - XN
     - X, VPWR
     - keeper
   * - RPX, RNX
     - pfet_01v8, nfet_01v8
     - 0.42, 0.785
     - X
     - XN
     - restoring inverter
   * - PSC
     - nfet_01v8_lvt
     - 0.65
     - CIN
     - SN, XN
     - sum pass pair
   * - PSX
     - nfet_01v8_lvt
     - 0.65
     - XN
     - SN, CIN
     - sum pass pair
   * - USX, USC
     - pfet_01v8
     - 0.42
     - XN, CIN
     - SN, SM, VPWR in series
     - sum pull-up
   * - KS
     - pfet_01v8
     - 0.42
     - SUM
     - SN, VPWR
     - keeper
   * - RPS, RNS
     - pfet_01v8, nfet_01v8
     - 1.0, 0.785
     - SN
     - SUM
     - restoring inverter, the SUM output
   * - PKA
     - nfet_01v8_lvt
     - 0.65
     - X
     - K, A
     - carry pass pair
   * - PKC
     - nfet_01v8_lvt
     - 0.65
     - XN
     - K, CIN
     - carry pass pair
   * - KK
     - pfet_01v8
     - 0.42
     - KN
     - K, VPWR
     - keeper
   * - RPK, RNK
     - pfet_01v8, nfet_01v8
     - 0.42, 0.785
     - K
     - KN
     - restoring inverter
   * - OP, ON
     - pfet_01v8, nfet_01v8
     - 1.0, 0.65
     - KN
     - COUT
     - output stage

Every device has L = 0.15 um. ``python -m epilay.studies.switch --library
tests/cases/layout/library.yaml --schematics tests/cases/layout
gdi_fa_xnor_1`` gives SUM and COUT on all 8 rows, and
``tests/studies/test_switch.py`` holds the case to them.

Changes from the paper's accurate adder
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Change
     - Reason
   * - Each pass node restored by an inverter skewed low with a pMOS keeper
     - Rule 3. The paper's count has no restoring stages; they are counted
       here, as for every GDI cell of the library.
   * - nMOS pass pairs with a series pMOS pull-up instead of a GDI cell with a
       pMOS pass device
     - A pMOS pass device leaves a low of 0.780 V at sf, -40 C (rule 2). In
       the xnor form the only state in which no nMOS pulls the node is the one
       in which both inputs are low, and the series pMOS from VPWR gives the
       full high there, so the node is degraded high only and takes no input
       inverter.
   * - Sum and carry selected by X and its own restoring inverter's output
     - The restored node and its complement are both full swing, so the
       propagate signal needs no extra inverter for the select pair, and at
       most one pass stage lies between two restoring stages (rule 4).
   * - A static output stage on COUT
     - The carry node's restoring inverter gives !COUT; rule 1 asks for a
       static stage at the output, and the SUM output is the sum node's own
       restoring inverter.
   * - nfet_01v8_lvt as the six pass devices
     - With standard devices the margins at fs, -40 C are 98, 85 and 98 mV
       at X, SN and K, each a miss (level check below).

Level check
~~~~~~~~~~~

``python -m epilay.studies.levels --library tests/cases/layout/library.yaml
--schematics tests/cases/layout gdi_fa_xnor_1`` at commit a81996f, on the
schematic, gave these least margins of the drawn circuit at each section over
-40, 25 and 125 C. Every carried point passes, and every settled output is
right. X follows no output, so its intended level at each vector is taken
from the switch-level settle of the schematic.

.. list-table::
   :header-rows: 1

   * - Node
     - tt, 1.80 V
     - ss, 1.60 V
     - ff, 1.95 V
     - fs, 1.60 V
     - sf, 1.60 V (not carried)
   * - X
     - 475 mV
     - 306 mV
     - 650 mV
     - 182 mV
     - 544 mV
   * - SN
     - 431 mV
     - 271 mV
     - 597 mV
     - 170 mV
     - 487 mV
   * - K
     - 475 mV
     - 306 mV
     - 650 mV
     - 182 mV
     - 544 mV

Each least margin falls at -40 C. The node is pulled to at most 0.339 V against
its held keeper (SN at fs, 125 C, where the switching point is 0.887 V).

Count
~~~~~

.. list-table::
   :header-rows: 1

   * - Circuit
     - Devices
   * - the schematic above
     - 21 (six pass devices, four pull-up devices, three keepers, three
       restoring inverters and the COUT output stage)
   * - the paper's accurate adder (Table 4, common adder Design 1)
     - 18
   * - sky130_fd_sc_hd__fa_1
     - 28
   * - the first schematic, ``tests/cases/layout/gdi_fa_1.spice``
     - 23 (three input inverters, three pass pairs, the propagate inverter,
       three keepers and three restoring inverters)

Layout
~~~~~~

The generator's best order packs the 21 fingers into 14 gate columns, which
would be 15 sites (23.98 um2) against the 20.02 um2 of fa_1, and puts all six
lvt pass devices into one strip, B|X|A|K|CIN|SN|XN. The five nets inside that
strip stand between gate contacts that close the band to li1 there, so they
can leave it only on met1 verticals side by side. In the build of
``tests/generator/test_cases.py`` the capacity check refuses 8 of the 54
contact and pin choices and passes the rest, so the build fails for
congestion, not for a provable shortfall: it uses up its bound of 9450 path
searches with nets still too close. The first schematic fails the same way at
18 columns, where the check refuses 20 of its 54 choices.

conb_1
------

conb_1 is the library's tie cell. HI gives a constant 1 and LO a constant 0,
and a block takes its constants from these pins rather than from the rails.
The cell has no inputs.

.. list-table::
   :header-rows: 1

   * - Device
     - Kind
     - W (um)
     - Gate
     - Drain, source
     - Part
   * - MP
     - pfet_01v8
     - 0.42
     - LO
     - HI, VPWR
     - pull-up of HI
   * - MN
     - nfet_01v8
     - 0.42
     - HI
     - LO, VGND
     - pull-down of LO

Both devices have L = 0.15 um. Each device is held on by the output of the
other. With HI at VPWR, MN is on and holds LO at VGND, and with LO at VGND, MP
is on and holds HI at VPWR. Neither device has the supply across it, so no
current flows once the outputs have settled.

Each output reaches its rail through the channel of a device and never
through a wire. A gate that a block ties to a constant is then kept apart
from the supply net by that channel, so a spike on a rail reaches its oxide
only through the channel's resistance, and the block router never has to join
a signal pin to a supply net. The kit's conb_1 does the same with two poly
resistors. The outputs drive gates only, so both devices have the least
width that the reader accepts.

The gates of MP and MN carry different nets and cannot share a gate column.
The generator places MN in the first column and MP in the second, routes the
cell on li1 alone, and the cell takes three sites.

Levels
~~~~~~

The tables were made by ``python -m epilay.models.swing report``, the swing stage of
``make models``, at commit 8685065. conb_1 has
one input vector (no inputs), so the bench reads HI and LO once, with four
inv_1 inputs on each, at every corner and temperature. HI gives
``conb_1_high_pct`` and LO gives ``conb_1_low_pct``.

   ============  ========  ========  ========  ========  ========
   HI, % of VDD  -40 C     0 C       25 C      85 C      125 C
   ============  ========  ========  ========  ========  ========
   tt_025C_1v80  100.0000  100.0000  100.0000  100.0000  100.0000
   ss_n40C_1v60  100.0000  100.0000  100.0000  100.0000  100.0000
   ss_125C_1v60  100.0000  100.0000  100.0000  100.0000  100.0000
   ============  ========  ========  ========  ========  ========

   ============  ======  =======  =======  ======  =======
   LO, % of VDD  -40 C   0 C      25 C     85 C    125 C
   ============  ======  =======  =======  ======  =======
   tt_025C_1v80  0.0000  -0.0000  0.0000   0.0000  -0.0000
   ss_n40C_1v60  0.0000  0.0000   -0.0000  0.0000  0.0000
   ss_125C_1v60  0.0000  0.0000   -0.0000  0.0000  0.0000
   ============  ======  =======  =======  ======  =======

In sign-off's spec check of the same commit the low level of LO lay between
-5.6e-15 and 2.5e-14 % of VDD, and both rows, ``spec:swing_high_conb_1`` and
``spec:swing_low_conb_1``, passed.

The static currents of the same run are round-off about zero. Over every
corner and temperature the bench read between -4.3e-07 and 8.7e-07 pA from
VPWR, and between -2.8e-05 and 4.8e-05 pA from VPWR and VPB together
(``build/swing/swing.json``). Each device has its drain and its body on one
rail, so the extracted netlist has no path that leaks. The Liberty's leakage
of conb_1 comes from the same kind of operating point and is round-off too
(-0.013 fW at tt_025C_1v80, 0.078 fW at ss_n40C_1v60 and 0.054 fW at
ss_125C_1v60), so note that it can be negative. Sign-off's arcs check has no arc
of conb_1 to simulate and does not judge its leakage, so
``tests/models/test_built.py`` holds the Liberty's figure at each corner to a plain
ngspice operating point within 1 fW.

The Liberty cell has no input pins, no timing arcs and one leakage state
without a ``when``. The Verilog model assigns the constants ``1'b1`` and
``1'b0`` and has no ``specify`` block.

Count and area
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Sites
     - Area (um2)
   * - conb_1
     - 2 transistors
     - 3 of 0.48 um
     - 4.80
   * - sky130_fd_sc_hd__conb_1
     - 2 poly resistors
     - 3 of 0.46 um
     - 3.754

The device count of conb_1 is read from ``cells/conb_1.spice``. The kit's
SPICE netlist of conb_1 holds two sky130_fd_pr__res_generic_po resistors, one
from VPWR to HI and one from LO to VGND, and no transistor. The kit cell's
size is that of the kit's LEF (1.38 by 2.72 um). The area of conb_1 is the
``conb_1.area_um2`` figure of ``signoff run signoff/epilay.toml`` at commit
8685065, and in that run the cell passed the
drc, abutment, lvs, pex, lef, original, rebuilt, logic and liberty checks.
Each site covers 1.60 um2 against the kit's 1.25 um2.

inv_4
-----

inv_4 gives Y = !A with four times the drive of inv_1. It is a static CMOS
inverter whose devices have the widths of sky130_fd_sc_hd__inv_4, and the
generator folds each into four fingers.

.. list-table::
   :header-rows: 1

   * - Device
     - Kind
     - W (um)
     - Fingers
     - Gate
     - Drain, source
   * - MP
     - pfet_01v8
     - 4.0
     - 4 of 1.0 um
     - A
     - Y, VPWR
   * - MN
     - nfet_01v8
     - 2.6
     - 4 of 0.65 um
     - A
     - Y, VGND

Both devices have L = 0.15 um. The kit cell draws the same widths as four
separate devices of each kind, with a pfet_01v8_hvt as its pMOS.

buf_2
-----

buf_2 gives X = A with twice the drive of inv_1. It is two static CMOS
inverters with the widths of sky130_fd_sc_hd__buf_2, and the generator folds
the second into two fingers of each kind. The block's flow takes it as its
buffer and as the driver cell of its technology mapping.

.. list-table::
   :header-rows: 1

   * - Device
     - Kind
     - W (um)
     - Fingers
     - Gate
     - Drain, source
   * - MP1
     - pfet_01v8
     - 0.64
     - 1
     - A
     - N, VPWR
   * - MN1
     - nfet_01v8
     - 0.42
     - 1
     - A
     - N, VGND
   * - MP2
     - pfet_01v8
     - 2.0
     - 2 of 1.0 um
     - N
     - X, VPWR
   * - MN2
     - nfet_01v8
     - 1.3
     - 2 of 0.65 um
     - N
     - X, VGND

Every device has L = 0.15 um. The kit cell draws the same widths, with the
second stage as two devices of each kind and pfet_01v8_hvt as its pMOS.

Against the kit
~~~~~~~~~~~~~~~

The static cells are compared with their kit cells at the datasheet point as
the GDI cells are. The figures are read from the Liberty of
commit 0f89668 by ``python -m epilay.studies.kitpoint``, at a load of 9.52 fF times
the drive.

   =====  =========  ========  =====  ===========  ========  =====  =======  =============
   Cell   Energy fJ  Kit fJ    Ratio  Slowest ps   Kit ps    Ratio  Sites    Kit sites
   =====  =========  ========  =====  ===========  ========  =====  =======  =============
   inv_4  18.4       17.2      1.07   167          254       0.66   5        5 of 0.46 um
   buf_2  31.7       27.2      1.17   274          334       0.82   4        4 of 0.46 um
   =====  =========  ========  =====  ===========  ========  =====  =======  =============

Both cells land within 1.2 times the kit's energy and are faster than the
kit's cells at ss_n40C_1v60, as inv_1 is. The kit's pMOS are pfet_01v8_hvt,
whose higher threshold slows them at the cold slow corner and cuts their
leakage. The library draws pfet_01v8 throughout, so its static cells leak far
more: in the same typical Liberty inv_4 leaks 1.009 nW averaged over its two
states against 0.0045 nW for the kit's inv_4, and buf_2 0.602 nW against
0.0039 nW.

Each site of the library covers 1.60 um2 against the kit's 1.25 um2, so at
the same number of sites inv_4 takes 7.99 um2 against 6.256 um2 and buf_2
6.39 um2 against 5.00 um2. Both meet their goals in the sign-off run at
commit 0f89668, where they also passed the drc, abutment, lvs, pex, lef,
original, rebuilt, logic, liberty and arcs checks and their two swing rows.

Restoring stage
---------------

The restoring stage of a GDI cell is the inverter that restores its pass
node, the keeper on that node and the pass devices that drive it. Their
widths set the margins of the level check, and they set most of the cell's
delay and energy as well. The restoring-stage study sizes them for
gdi_and2_1, gdi_or2_1, gdi_mux2_1, gdi_mux2_2 and gdi_eafa_1. You run it with ``make stages``
(``python -m epilay.studies.stages``), outside CI, and it writes
``build/stages/frontier.txt``.

The study takes every combination of the values below, 54 candidates for
each cell. A sizing is written as its four labels, so the cells drawn before
commit 0d6d465 were all RN 0.65 RP 0.42 K 1 P 0.65. A cell of drive 2 takes
RN and RP at twice the values below, because its restoring inverter drives an
output stage of twice the gate width.

.. list-table::
   :header-rows: 1

   * - Label
     - Devices
     - Values
   * - RN
     - nMOS of the restoring inverter
     - 0.42, 0.65 and 0.785 um (0.785 um is the widest nMOS finger of the
       template)
   * - RP
     - pMOS of the restoring inverter
     - 0.42, 0.65 and 1.0 um
   * - K
     - keeper
     - 1, 2 or 3 pMOS of 0.42 by 0.15 um in series from VPWR to the node,
       each gated as the drawn keeper
   * - P
     - every pass device (nfet_01v8_lvt)
     - 0.42 and 0.65 um (0.65 um is the widest lvt finger)

The template draws only L = 0.15 um, so a keeper cannot be made weaker by
making it longer. A stack of minimum pMOS is the weaker keeper that the
template can draw, and each device of the stack takes a gate column.

Each candidate goes through four steps, and a candidate that fails one is
refused with its reason:

1. The generator builds the candidate's schematic. A candidate that does not
   build, or that takes more than one site more than the drawn cell, is
   refused.
2. Where an input pin of the cell reaches the node through a pass device (B
   of gdi_or2_1, A0 and A1 of gdi_mux2_1 and gdi_mux2_2), a candidate with a
   single keeper is refused. The keeper fights the cell that drives that pin,
   which must sink the keeper's current through the pass device.
3. The level check runs the candidate at its 15 points, each kit section at
   -40, 25 and 125 C. The candidate is refused when, at a section that the
   library carries, a margin is below 100 mV, the keeper wins against the
   pull-down, or an output settles on the wrong side.
4. The characterisation's benches measure the schematic at the datasheet
   point, an input slew of 0.122 ns and a load of 9.52 fF times the drive
   (index 3 of both table axes). The delay is the slowest arc over every
   input, side state and edge at ss_n40C_1v60. The energy of a cycle is the
   rise plus the fall internal energy of the costliest input, each the mean
   over its side states, at tt_025C_1v80.

A kept point is on the frontier when no other kept point of the cell is at
least as fast and uses at least as little energy while being better in one
of the two. Each cell takes the frontier point with the least product of
delay and energy.

Frontier
~~~~~~~~

The tables of gdi_and2_1 and gdi_eafa_1 were made by ``python -m
epilay.studies.stages`` with the code of commit 193bf75 and the cells as drawn
at that commit, on 6 cores. The run built 162 candidates of these two cells
and gdi_mux2_1 and took 1862 s. The cells were rebuilt at the chosen points in
commit 0d6d465. Delay is the slowest arc in ps and energy the energy of a
cycle in fJ, both on the schematic. Margin is the least level margin in mV at
the sections that the library carries, and pull is the level in mV to which
the pass path takes the node against the held keeper at fs, 125 C. Every row
is on the frontier unless its note says otherwise, and "drawn before" marks
RN 0.65 RP 0.42 K 1 P 0.65.

gdi_and2_1 kept 30 of its 54 candidates, and 9 are on the frontier.

   ===========================  =====  =====  ======  ======  ====  ==============================
   Sizing                       Sites  Delay  Energy  Margin  Pull  Note
   ===========================  =====  =====  ======  ======  ====  ==============================
   RN 0.785 RP 0.42 K 1 P 0.65  6      1310   32.14   182     397
   RN 0.785 RP 0.42 K 2 P 0.65  7      1324   24.47   182     164   chosen
   RN 0.785 RP 0.65 K 2 P 0.65  7      1373   24.21   173     164
   RN 0.65 RP 0.42 K 1 P 0.65   6      1455   30.95   169     397   drawn before, off the frontier
   RN 0.65 RP 0.42 K 2 P 0.65   7      1470   23.45   169     164
   RN 0.65 RP 0.65 K 2 P 0.65   7      1528   23.21   160     164
   RN 0.65 RP 0.42 K 2 P 0.42   7      1862   22.65   127     224
   RN 0.65 RP 0.65 K 2 P 0.42   7      1941   22.48   118     224
   RN 0.42 RP 0.42 K 2 P 0.65   7      2703   21.61   130     164
   RN 0.42 RP 0.65 K 2 P 0.65   7      2831   21.41   123     164
   ===========================  =====  =====  ======  ======  ====  ==============================

Every keeper of three devices took 8 sites, two more than the drawn cell, so
those 18 candidates were refused. The 6 others that were refused have
RN 0.42 and P 0.42 and missed the margin at fs, -40 C (81 or 88 mV). A
second keeper device costs a site and 14 ps at the chosen widths, and it saves
7.7 fJ of the 32.1 fJ that the cell draws with a single keeper. The chosen
point is 9 % faster than the old one and draws 21 % less energy.

gdi_eafa_1 kept 7 of its 54 candidates, and 5 are on the frontier.

   ===========================  =====  =====  ======  ======  ====  ==============================
   Sizing                       Sites  Delay  Energy  Margin  Pull  Note
   ===========================  =====  =====  ======  ======  ====  ==============================
   RN 0.785 RP 1 K 1 P 0.65     11     1464   33.95   170     697   chosen
   RN 0.65 RP 0.42 K 1 P 0.65   11     1499   36.76   169     697   drawn before, off the frontier
   RN 0.65 RP 0.65 K 1 P 0.65   11     1555   33.39   160     697
   RN 0.65 RP 1 K 1 P 0.65      11     1629   32.81   158     697
   RN 0.42 RP 0.65 K 1 P 0.65   11     2861   31.22   123     697
   RN 0.42 RP 1 K 1 P 0.65      11     3023   30.75   123     697
   ===========================  =====  =====  ======  ======  ====  ==============================

Most candidates of gdi_eafa_1 were refused before the level check. The
generator did not route 29 of them within its bound of path searches (6750
with a single keeper and 7200 with two). They are every keeper of two
devices, every single keeper with P 0.42, and the single keepers with P 0.65
at RN 0.785 and RP 0.42 or 0.65. The 18 keepers of three devices built in 13
or 14 sites, more than the 12 allowed. Every candidate that built within 12
sites passed the level check. The chosen point is 2 % faster than the old one
and draws 8 % less energy.

gdi_or2_1, gdi_mux2_1 and gdi_mux2_2 took their points from a later run,
``python -m epilay.studies.stages gdi_or2_1 gdi_mux2_1 gdi_mux2_2`` with the
code of commit 5af66de and the cells as drawn at commit 0aff358, on 5 workers.
The run built the 162 candidates of the three cells in 1056 s. At commit
0aff358 each cell had a single keeper and took 7, 8 and 9 sites, and a
candidate could take one site more. The cells were rebuilt at the chosen
points in commit 2e3e224. gdi_mux2_2 is swept at twice the restoring widths
(RN 0.84, 1.3 or 1.57 um and RP 0.84, 1.3 or 2.0 um), and its delay and
energy are at 19.04 fF, twice the load of the drive-1 cells. These tables
give every kept point.

Every single keeper of the three cells was refused, 18 candidates of each,
because B of gdi_or2_1 and A0 and A1 of the muxes reach the node through a
pass device, and the cell that drives such a pin sinks the keeper's current
(*Epilay*, section Driver bench).

gdi_or2_1 kept 15 of its 54 candidates, and 5 are on the frontier.

   ===========================  =====  =====  ======  ======  ====  ==============================
   Sizing                       Sites  Delay  Energy  Margin  Pull  Note
   ===========================  =====  =====  ======  ======  ====  ==============================
   RN 0.785 RP 0.42 K 2 P 0.65  8      871    33.83   182     73    chosen
   RN 0.785 RP 0.65 K 2 P 0.65  8      907    34.45   173     73    off the frontier
   RN 0.65 RP 0.42 K 2 P 0.65   8      942    32.86   169     73
   RN 0.785 RP 1 K 2 P 0.65     8      956    35.87   170     73    off the frontier
   RN 0.65 RP 0.65 K 2 P 0.65   8      984    33.52   160     73    off the frontier
   RN 0.65 RP 1 K 2 P 0.65      8      1043   34.95   158     73    off the frontier
   RN 0.785 RP 0.42 K 2 P 0.42  8      1127   32.43   140     128
   RN 0.785 RP 0.65 K 2 P 0.42  8      1180   33.06   131     128   off the frontier
   RN 0.65 RP 0.42 K 2 P 0.42   8      1213   31.45   127     128
   RN 0.785 RP 1 K 2 P 0.42     8      1250   34.47   127     128   off the frontier
   RN 0.65 RP 0.65 K 2 P 0.42   8      1274   32.12   118     128   off the frontier
   RN 0.65 RP 1 K 2 P 0.42      8      1356   33.55   116     128   off the frontier
   RN 0.42 RP 0.42 K 2 P 0.65   8      1645   31.13   130     73
   RN 0.42 RP 0.65 K 2 P 0.65   8      1741   31.87   123     73    off the frontier
   RN 0.42 RP 1 K 2 P 0.65      8      1869   33.35   123     73    off the frontier
   ===========================  =====  =====  ======  ======  ====  ==============================

Besides the 18 single keepers, the 18 keepers of three devices took 9 sites
and were refused, and 3 candidates with RN 0.42, two keeper devices and P 0.42
missed the margin at fs, -40 C (81 or 88 mV). Every kept point takes 8 sites.
The chosen point has the widths of the cell as drawn at commit 0aff358 and a
keeper of two devices. Against the single keeper at those widths (756 ps and
35.13 fJ in the run on the code of commit 0f89668), it is 15 % slower and
draws 4 % less energy.

gdi_mux2_1 kept 30 of its 54 candidates, and 4 are on the frontier.

   ===========================  =====  =====  ======  ======  ====  ==============================
   Sizing                       Sites  Delay  Energy  Margin  Pull  Note
   ===========================  =====  =====  ======  ======  ====  ==============================
   RN 0.785 RP 0.42 K 2 P 0.65  8      1008   26.39   182     73    chosen
   RN 0.785 RP 0.65 K 2 P 0.65  8      1049   26.68   173     73    off the frontier
   RN 0.65 RP 0.42 K 2 P 0.65   9      1078   25.72   169     73
   RN 0.785 RP 0.42 K 3 P 0.65  9      1088   27.14   182     46    off the frontier
   RN 0.785 RP 1 K 2 P 0.65     8      1103   27.57   170     73    off the frontier
   RN 0.65 RP 0.65 K 2 P 0.65   9      1126   26.02   160     73    off the frontier
   RN 0.785 RP 0.65 K 3 P 0.65  9      1131   27.73   173     46    off the frontier
   RN 0.65 RP 0.42 K 3 P 0.65   9      1168   26.55   169     46    off the frontier
   RN 0.785 RP 1 K 3 P 0.65     9      1187   28.87   170     46    off the frontier
   RN 0.65 RP 1 K 2 P 0.65      8      1189   26.88   158     73    off the frontier
   RN 0.65 RP 0.65 K 3 P 0.65   9      1218   27.12   160     46    off the frontier
   RN 0.785 RP 0.42 K 2 P 0.42  8      1241   25.78   140     128   off the frontier
   RN 0.65 RP 1 K 3 P 0.65      9      1283   28.21   158     46    off the frontier
   RN 0.785 RP 0.65 K 2 P 0.42  8      1298   26.18   131     128   off the frontier
   RN 0.65 RP 0.42 K 2 P 0.42   9      1324   25.10   127     128
   RN 0.785 RP 0.42 K 3 P 0.42  9      1353   26.43   140     80    off the frontier
   RN 0.785 RP 1 K 2 P 0.42     8      1373   27.23   127     128   off the frontier
   RN 0.65 RP 0.65 K 2 P 0.42   9      1390   25.49   118     128   off the frontier
   RN 0.785 RP 0.65 K 3 P 0.42  9      1410   27.15   131     80    off the frontier
   RN 0.65 RP 0.42 K 3 P 0.42   9      1453   25.80   127     80    off the frontier
   RN 0.65 RP 1 K 2 P 0.42      8      1477   26.50   116     128   off the frontier
   RN 0.785 RP 1 K 3 P 0.42     9      1485   28.47   127     80    off the frontier
   RN 0.65 RP 0.65 K 3 P 0.42   9      1519   26.51   118     80    off the frontier
   RN 0.65 RP 1 K 3 P 0.42      9      1606   27.78   116     80    off the frontier
   RN 0.42 RP 0.42 K 2 P 0.65   9      1781   24.55   130     73
   RN 0.42 RP 0.65 K 2 P 0.65   9      1881   24.85   123     73    off the frontier
   RN 0.42 RP 0.42 K 3 P 0.65   9      1970   25.48   130     46    off the frontier
   RN 0.42 RP 1 K 2 P 0.65      8      2016   25.69   123     73    off the frontier
   RN 0.42 RP 0.65 K 3 P 0.65   9      2073   26.04   123     46    off the frontier
   RN 0.42 RP 1 K 3 P 0.65      9      2208   27.07   123     46    off the frontier
   ===========================  =====  =====  ======  ======  ====  ==============================

Besides the 18 single keepers, 6 candidates with RN 0.42 and P 0.42 missed
the margin at fs, -40 C (81 or 88 mV). Every keeper of two or three devices
built within 9 sites. The chosen point has the widths of the cell as drawn at
commit 0aff358 and a keeper of two devices. Against the single keeper at
those widths (908 ps and 28.46 fJ in the run on the code of commit 193bf75),
it is 11 % slower and draws 7 % less energy.

gdi_mux2_2 kept 18 of its 54 candidates, and 4 are on the frontier.

   ===========================  =====  =====  ======  ======  ====  ==============================
   Sizing                       Sites  Delay  Energy  Margin  Pull  Note
   ===========================  =====  =====  ======  ======  ====  ==============================
   RN 1.57 RP 0.84 K 2 P 0.65   10     987    41.81   210     73    chosen
   RN 1.57 RP 1.3 K 2 P 0.65    10     1030   43.10   206     73    off the frontier
   RN 1.3 RP 0.84 K 2 P 0.65    10     1079   40.41   199     73
   RN 1.57 RP 2 K 2 P 0.65      10     1093   45.26   202     73    off the frontier
   RN 1.3 RP 1.3 K 2 P 0.65     10     1131   41.65   196     73    off the frontier
   RN 1.3 RP 2 K 2 P 0.65       10     1207   43.71   193     73    off the frontier
   RN 1.57 RP 0.84 K 2 P 0.42   10     1245   41.62   168     128   off the frontier
   RN 1.57 RP 1.3 K 2 P 0.42    10     1306   43.18   164     128   off the frontier
   RN 0.84 RP 0.84 K 2 P 0.65   10     1306   38.04   174     73
   RN 1.3 RP 0.84 K 2 P 0.42    10     1358   40.14   157     128   off the frontier
   RN 0.84 RP 1.3 K 2 P 0.65    10     1384   39.20   173     73    off the frontier
   RN 1.57 RP 2 K 2 P 0.42      10     1393   45.79   160     128   off the frontier
   RN 1.3 RP 1.3 K 2 P 0.42     10     1430   41.61   154     128   off the frontier
   RN 0.84 RP 2 K 2 P 0.65      10     1496   41.10   170     73    off the frontier
   RN 1.3 RP 2 K 2 P 0.42       10     1535   44.07   151     128   off the frontier
   RN 0.84 RP 0.84 K 2 P 0.42   10     1633   37.66   132     128
   RN 0.84 RP 1.3 K 2 P 0.42    10     1739   39.01   131     128   off the frontier
   RN 0.84 RP 2 K 2 P 0.42      10     1891   41.25   128     128   off the frontier
   ===========================  =====  =====  ======  ======  ====  ==============================

Besides the 18 single keepers, the 18 keepers of three devices took 11 sites
and were refused. Every keeper of two devices built in 10 sites and passed
the level check. The chosen point has the widths of the cell as drawn at
commit 0aff358 and a keeper of two devices. Against the single keeper at
those widths (910 ps and 43.83 fJ in the run on the code of commit 0f89668),
it is 8 % slower and draws 5 % less energy.

Against the kit
~~~~~~~~~~~~~~~

*Epilay architecture* holds gdi_mux2_1, gdi_mux2_2 and gdi_eafa_1 to at
most 1.5 times the energy of a cycle at tt_025C_1v80 of their nearest kit
cell, and to at
most 2 times its slowest arc at ss_n40C_1v60, both at the datasheet point.
The table reads both from the Liberty of the extracted cells. It was printed
by ``python -m epilay.studies.kitpoint`` at commit 0d6d465, once on the committed
Liberty and once, with ``--lib``, on the Liberty of commit 193bf75, and the
rows of gdi_or2_1, gdi_mux2_1 and gdi_mux2_2 marked 2e3e224 were printed at
commit e23240b on the committed Liberty of commit 2e3e224. On that Liberty
inv_1, gdi_and2_1 and gdi_eafa_1 read as in their 0d6d465 rows. fa_1 is read
at its SUM pin alone, and where a kit cell has several arcs from one input to
one output edge (the two arcs of S falling to X of mux2_1), the slowest is
taken.

   ==========  ========================  =======  ======  ======  =====  =====  ======  =====
   Cell        Kit cell                  Liberty  Energy  Kit     Ratio  Delay  Kit     Ratio
   ==========  ========================  =======  ======  ======  =====  =====  ======  =====
   inv_1       sky130_fd_sc_hd__inv_1    both     5.9     5.3     1.11   171    202     0.85
   gdi_and2_1  sky130_fd_sc_hd__and2_1   193bf75  48.7    20.7    2.35   2125   417     5.10
   gdi_and2_1  sky130_fd_sc_hd__and2_1   0d6d465  40.4    20.7    1.95   1905   417     4.57
   gdi_mux2_1  sky130_fd_sc_hd__mux2_1   193bf75  49.9    22.7    2.20   1891   893     2.12
   gdi_mux2_1  sky130_fd_sc_hd__mux2_1   2e3e224  49.1    22.7    2.16   1929   893     2.16
   gdi_eafa_1  sky130_fd_sc_hd__fa_1     193bf75  62.2    26.2    2.37   2167   1424    1.52
   gdi_eafa_1  sky130_fd_sc_hd__fa_1     0d6d465  57.0    26.2    2.18   1977   1424    1.39
   gdi_or2_1   sky130_fd_sc_hd__or2_1    2e3e224  60.2    19.6    3.07   1711   636     2.69
   gdi_mux2_2  sky130_fd_sc_hd__mux2_2   2e3e224  68.7    35.1    1.96   1860   886     2.10
   ==========  ========================  =======  ======  ======  =====  =====  ======  =====

Energy is in fJ and delay in ps, as above, and gdi_mux2_2 is read at its own
load of 19.04 fF. gdi_eafa_1 meets the delay target and misses the energy
target. gdi_mux2_1 and gdi_mux2_2 miss both. The keeper of two stacked
devices slows the rise of M, and it made both cells miss the delay target of
2 times, which gdi_mux2_1 met with a single keeper at 1.93 times (Liberty of
commit 0d6d465) and gdi_mux2_2 at 1.91 times (see its page). Each of the
three cells keeps a row in ``signoff/pending``, the muxes with both energy
and delay. gdi_and2_1 and gdi_or2_1 have no target, and the table gives their
ratios for the record.

The study's energies are on the schematic and sit below the Liberty's, and so
do its delays, because the schematic has neither the diffusion areas nor the
wire capacitance of the extracted netlist. The study measures a cycle as the
Liberty does. On inv_1 at commit 0d6d465 its measure (``stages.cycle``) gives
3.13 fJ on ``cells/inv_1.spice`` and 5.93 fJ on the extracted netlist, where
the Liberty gives 5.93 fJ. ``tests/models/test_built.py`` holds the figure on the
extracted netlist to the Liberty within 5 %. The study ranks sizings on the
schematic, and the ratios against the kit come only from the Liberty.

The restored AND and the static AND
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A restored GDI AND cannot reach the kit's and2_1 in bulk SKY130. and2_1 is a
NAND and an inverter, six transistors whose nodes all swing from rail to
rail. The restored cell needs the input inverter, the pass pair, the keeper
and the restoring inverter, eight devices in gdi_and2_1, so it has at least
as many devices to charge. When B falls with A high, Y rises through the
pass nMOS alone, only to the degraded high level and ever more slowly as it
nears it. At ss_n40C_1v60 that level lies close to the switching point of
the restoring inverter, where both devices of that inverter are barely on,
so X waits for Y to creep up to it. When Y falls, it is pulled down against
the keeper, which stays on until X has risen, and that fight costs delay and
energy on each pull-down. A keeper of two devices eases the fight, at the
cost of a site. The study's best trade left gdi_and2_1 at 1.95 times
and2_1's energy and 4.57 times its slowest arc.

Swing study
-----------

Every output of the library must settle to at least 95 % of VDD when it is
high and to at most 5 % of VDD when it is low, at each corner and at -40, 0,
25, 85 and 125 C, on the extracted netlist. The floor and its rows
(swing_high_CELL and swing_low_CELL) are the specification's, and sign-off's
spec check judges them with the bench ``benches/swing.sp``.

The bench is generated by ``python -m epilay.models.swing deck``. It steps each
drawn logic cell through every input vector, counting up with the first input
as the most significant bit, and holds each vector for 50 ns. Each output is
loaded by the inputs of four inv_1 and is read 0.1 ns before the next edge.
``CELL_high_pct`` is the lowest level read where the cell's function gives 1,
and ``CELL_low_pct`` the highest level read where it gives 0. The inputs come
from ideal sources at the rails. The driver bench holds each cell's output on
a net of the pass-diffusion inputs that the Liberty allows (*Epilay*, section
Driver bench).

Levels
~~~~~~

The tables were made by ``python -m epilay.models.swing report``, the swing stage of
``make models``, at commit 2e3e224. It runs ``signoff sim signoff/epilay.toml
swing``, which simulates the deck on the extracted netlists at the three
corners and five temperatures and leaves ``spec/values.csv`` and
``spec/table.md`` under ``build/signoff/epilay.sim.swing``. The rows set the
temperature, and ss_n40C_1v60 and ss_125C_1v60 both run the kit's ss section
at 1.60 V, so their rows are equal. The first table gives the lowest settled
high level of each cell and the second the highest settled low level, both in
% of VDD.

   ==========  ============  ========  ========  ========  ========  ========
   Cell        Corner        -40 C     0 C       25 C      85 C      125 C
   ==========  ============  ========  ========  ========  ========  ========
   inv_1       tt_025C_1v80  100.0000  100.0000  100.0000  100.0000  100.0000
   inv_1       ss_n40C_1v60  100.0000  100.0000  100.0000  100.0000  100.0000
   inv_1       ss_125C_1v60  100.0000  100.0000  100.0000  100.0000  100.0000
   inv_4       tt_025C_1v80  100.0000  100.0000  100.0000  100.0000  100.0000
   inv_4       ss_n40C_1v60  100.0000  100.0000  100.0000  100.0000  100.0000
   inv_4       ss_125C_1v60  100.0000  100.0000  100.0000  100.0000  100.0000
   buf_2       tt_025C_1v80  100.0000  100.0000  100.0000  100.0000  100.0000
   buf_2       ss_n40C_1v60  100.0000  100.0000  100.0000  100.0000  100.0000
   buf_2       ss_125C_1v60  100.0000  100.0000  100.0000  100.0000  100.0000
   gdi_and2_1  tt_025C_1v80  100.0000  100.0000  100.0000  100.0000  100.0000
   gdi_and2_1  ss_n40C_1v60  100.0000  100.0000  100.0000  100.0000  99.9999
   gdi_and2_1  ss_125C_1v60  100.0000  100.0000  100.0000  100.0000  99.9999
   gdi_or2_1   tt_025C_1v80  100.0000  100.0000  100.0000  100.0000  100.0000
   gdi_or2_1   ss_n40C_1v60  100.0000  100.0000  100.0000  100.0000  100.0000
   gdi_or2_1   ss_125C_1v60  100.0000  100.0000  100.0000  100.0000  100.0000
   gdi_mux2_1  tt_025C_1v80  100.0000  100.0000  100.0000  100.0000  100.0000
   gdi_mux2_1  ss_n40C_1v60  100.0000  100.0000  100.0000  100.0000  100.0000
   gdi_mux2_1  ss_125C_1v60  100.0000  100.0000  100.0000  100.0000  100.0000
   gdi_mux2_2  tt_025C_1v80  100.0000  100.0000  100.0000  100.0000  100.0000
   gdi_mux2_2  ss_n40C_1v60  100.0000  100.0000  100.0000  100.0000  100.0000
   gdi_mux2_2  ss_125C_1v60  100.0000  100.0000  100.0000  100.0000  100.0000
   gdi_eafa_1  tt_025C_1v80  100.0000  100.0000  100.0000  100.0000  100.0000
   gdi_eafa_1  ss_n40C_1v60  100.0000  100.0000  100.0000  100.0000  100.0000
   gdi_eafa_1  ss_125C_1v60  100.0000  100.0000  100.0000  100.0000  100.0000
   conb_1      tt_025C_1v80  100.0000  100.0000  100.0000  100.0000  100.0000
   conb_1      ss_n40C_1v60  100.0000  100.0000  100.0000  100.0000  100.0000
   conb_1      ss_125C_1v60  100.0000  100.0000  100.0000  100.0000  100.0000
   ==========  ============  ========  ========  ========  ========  ========

   ==========  ============  ======  =======  =======  ======  =======
   Cell        Corner        -40 C   0 C      25 C     85 C    125 C
   ==========  ============  ======  =======  =======  ======  =======
   inv_1       tt_025C_1v80  0.0000  0.0000   0.0000   0.0006  0.0029
   inv_1       ss_n40C_1v60  0.0000  0.0000   0.0000   0.0001  0.0008
   inv_1       ss_125C_1v60  0.0000  0.0000   0.0000   0.0001  0.0008
   inv_4       tt_025C_1v80  0.0000  0.0000   0.0000   0.0006  0.0029
   inv_4       ss_n40C_1v60  0.0000  0.0000   0.0000   0.0001  0.0008
   inv_4       ss_125C_1v60  0.0000  0.0000   0.0000   0.0001  0.0008
   buf_2       tt_025C_1v80  0.0000  0.0000   0.0000   0.0006  0.0029
   buf_2       ss_n40C_1v60  0.0000  0.0000   0.0000   0.0001  0.0008
   buf_2       ss_125C_1v60  0.0000  0.0000   0.0000   0.0001  0.0008
   gdi_and2_1  tt_025C_1v80  0.0000  0.0000   0.0000   0.0000  0.0002
   gdi_and2_1  ss_n40C_1v60  0.0000  0.0000   0.0000   0.0000  0.0001
   gdi_and2_1  ss_125C_1v60  0.0000  0.0000   0.0000   0.0000  0.0001
   gdi_or2_1   tt_025C_1v80  0.0000  0.0000   0.0000   0.0006  0.0029
   gdi_or2_1   ss_n40C_1v60  0.0000  0.0000   0.0000   0.0001  0.0008
   gdi_or2_1   ss_125C_1v60  0.0000  0.0000   0.0000   0.0001  0.0008
   gdi_mux2_1  tt_025C_1v80  0.0000  0.0000   0.0000   0.0006  0.0029
   gdi_mux2_1  ss_n40C_1v60  0.0000  0.0000   0.0000   0.0001  0.0008
   gdi_mux2_1  ss_125C_1v60  0.0000  0.0000   0.0000   0.0001  0.0008
   gdi_mux2_2  tt_025C_1v80  0.0000  0.0000   0.0000   0.0006  0.0029
   gdi_mux2_2  ss_n40C_1v60  0.0000  0.0000   0.0000   0.0001  0.0008
   gdi_mux2_2  ss_125C_1v60  0.0000  0.0000   0.0000   0.0001  0.0008
   gdi_eafa_1  tt_025C_1v80  0.0000  0.0000   0.0000   0.0005  0.0023
   gdi_eafa_1  ss_n40C_1v60  0.0000  0.0000   0.0000   0.0001  0.0006
   gdi_eafa_1  ss_125C_1v60  0.0000  0.0000   0.0000   0.0001  0.0006
   conb_1      tt_025C_1v80  0.0000  -0.0000  0.0000   0.0000  -0.0000
   conb_1      ss_n40C_1v60  0.0000  0.0000   -0.0000  0.0000  -0.0000
   conb_1      ss_125C_1v60  0.0000  0.0000   -0.0000  0.0000  -0.0000
   ==========  ============  ======  =======  =======  ======  =======

Every output is driven by a static CMOS stage from the rails, so the high
levels read 100.0000 % to four places, and the lows rise only with the
leakage of the off pMOS at 125 C. The one exception is X of gdi_and2_1 at ss
and 125 C, which reads 99.9999 %, because its output nMOS of 0.785 um leaks
against a pMOS of 0.42 um. The low of gdi_eafa_1 at tt and 125 C reads
0.0023 %, against 0.0003 % in the run at commit 85a0660, because its
restoring pMOS, now 1.0 um wide, leaks more against the nMOS. The least
margin of each cell is on its low level at tt and 125 C, except for
conb_1, whose levels are round-off about the rails:

   ==========  ======  =====  ============  ===========
   Cell        Margin  Level  Corner        Temperature
   ==========  ======  =====  ============  ===========
   inv_1       4.9971  low    tt_025C_1v80  125 C
   inv_4       4.9971  low    tt_025C_1v80  125 C
   buf_2       4.9971  low    tt_025C_1v80  125 C
   gdi_and2_1  4.9998  low    tt_025C_1v80  125 C
   gdi_or2_1   4.9971  low    tt_025C_1v80  125 C
   gdi_mux2_1  4.9971  low    tt_025C_1v80  125 C
   gdi_mux2_2  4.9971  low    tt_025C_1v80  125 C
   gdi_eafa_1  4.9977  low    tt_025C_1v80  125 C
   conb_1      5.0000  low    ss_n40C_1v60  85 C
   ==========  ======  =====  ============  ===========

Static current
~~~~~~~~~~~~~~

The same deck holds a copy of each cell at every vector, with its inputs tied
to the rails and VPWR and VPB each on a source of its own, and reads both
currents at the operating point. ``CELL_ivpwr_pa`` is the greatest current
from VPWR over all vectors, and ``CELL_isupply_pa`` the greatest of VPWR and
VPB together. A level that is held only against a crowbar current would show
here as a current of microamperes. The table sets both beside the Liberty's
leakage power of the cell's leakiest state divided by VDD, at each Liberty
corner. It comes from the same run.

   ==========  ============  ==========  ============  ==========  ========
   Cell        Corner        VPWR        VPWR and VPB  Liberty     State
   ==========  ============  ==========  ============  ==========  ========
   inv_1       tt_025C_1v80  278.9       280.2         280.2       A
   inv_1       ss_n40C_1v60  0.01277     0.2181        0.2181      A
   inv_1       ss_125C_1v60  5257        5269          5269        A
   inv_4       tt_025C_1v80  1116        1121          1121        A
   inv_4       ss_n40C_1v60  0.05108     0.8726        0.8726      A
   inv_4       ss_125C_1v60  2.103e+04   2.104e+04     2.104e+04   A
   buf_2       tt_025C_1v80  557.8       560.5         560.5       !A
   buf_2       ss_n40C_1v60  0.02714     0.4379        0.4379      !A
   buf_2       ss_125C_1v60  1.052e+04   1.053e+04     1.053e+04   !A
   gdi_and2_1  tt_025C_1v80  24.61       28.07         28.07       A&B
   gdi_and2_1  ss_n40C_1v60  0.005179    1.593         1.593       A&B
   gdi_and2_1  ss_125C_1v60  995.6       1012          1012        A&B
   gdi_or2_1   tt_025C_1v80  292.1       295.8         295.8       !A&!B
   gdi_or2_1   ss_n40C_1v60  0.01643     1.282         1.282       !A&!B
   gdi_or2_1   ss_125C_1v60  5847        5868          5868        !A&!B
   gdi_mux2_1  tt_025C_1v80  292         295.7         297.3       A0&!A1&S
   gdi_mux2_1  ss_n40C_1v60  0.01605     1.281         1.283       A0&!A1&S
   gdi_mux2_1  ss_125C_1v60  5829        5859          5904        A0&!A1&S
   gdi_mux2_2  tt_025C_1v80  571         576.1         577.7       A0&!A1&S
   gdi_mux2_2  ss_n40C_1v60  0.03046     1.501         1.503       A0&!A1&S
   gdi_mux2_2  ss_125C_1v60  1.109e+04   1.112e+04     1.116e+04   A0&!A1&S
   gdi_eafa_1  tt_025C_1v80  404.4       408.2         408.2       A&!B&CIN
   gdi_eafa_1  ss_n40C_1v60  0.03074     2.415         2.415       A&B&CIN
   gdi_eafa_1  ss_125C_1v60  8493        8521          8521        A&!B&CIN
   conb_1      tt_025C_1v80  4.337e-07   -6.505e-06    -7.373e-06  any
   conb_1      ss_n40C_1v60  -4.337e-07  4.814e-05     4.901e-05   any
   conb_1      ss_125C_1v60  4.337e-07   7.373e-06     3.383e-05   any
   ==========  ============  ==========  ============  ==========  ========

Leaving out conb_1, whose figures are round-off (see its page), VPWR with VPB
is within 1 % of the Liberty's figure at every corner. At tt_025C_1v80 and
ss_125C_1v60 the VPWR current alone is within 2 % of it, except for
gdi_and2_1 at tt_025C_1v80, which reads 12 % below. Its VPB current is
3.46 pA, as in the run at commit 85a0660, but its VPWR current fell from
34.53 to 24.61 pA with the keeper of two stacked pMOS, so the current through
VPB is a larger share of the whole. At ss_n40C_1v60 the channel leakage has
all but gone, and nearly all of the current comes from VPB, which reaches the
circuit only through the n-well and its junctions with the pMOS diffusions.
The Liberty counts the power from every source, so it matches VPWR with VPB
there, and VPWR alone reads 16 to 308 times less. With VPB, gdi_mux2_1 and
gdi_mux2_2 read 0.1 to 0.8 % below their Liberty figures. Their data inputs A0
and A1 reach the pass diffusions, so the input sources carry part of the
leakage, which the Liberty counts and the supply currents do not.

With VPB, gdi_eafa_1 now leaks 2.9 times as much as in the run at commit
85a0660 at tt_025C_1v80 (408.2 against 140.6 pA) and 2.3 times as much at
ss_125C_1v60. Its leakiest state at those corners (A&!B&CIN) holds SUM low,
and the restoring pMOS, now 1.0 um wide instead of 0.42 um, is off and leaks
into SUM.

The greatest VPWR current of each cell over all corners and temperatures is
at tt and 125 C, and it is leakage. conb_1's greatest figure is round-off:

   ==========  =========  ============  ==============
   Cell        Static     Corner        Temperature, C
   ==========  =========  ============  ==============
   inv_1       2.872e+04  tt_025C_1v80  125
   inv_4       1.149e+05  tt_025C_1v80  125
   buf_2       5.745e+04  tt_025C_1v80  125
   gdi_and2_1  6302       tt_025C_1v80  125
   gdi_or2_1   3.226e+04  tt_025C_1v80  125
   gdi_mux2_1  3.222e+04  tt_025C_1v80  125
   gdi_mux2_2  6.097e+04  tt_025C_1v80  125
   gdi_eafa_1  4.478e+04  tt_025C_1v80  125
   conb_1      8.674e-07  tt_025C_1v80  0
   ==========  =========  ============  ==============

``tests/models/test_built.py`` holds inv_1's figure at tt_025C_1v80 and 25 C to the
Liberty's leakage of the state A divided by 1.80 V (278.9 pA against 280.2 pA
in the run above), within 25 %.

The swing-floor fault
~~~~~~~~~~~~~~~~~~~~~

Sign-off plants ``tests/faults/swing_floor.patch`` in a copy of the project.
It adds a bleeder of three nMOS in series, each 0.42 um wide with its gate on
VPWR, from X of gdi_and2_1 to VGND, and widens the output pMOS XRP from 0.42
to 3.5 um to fight it. The fight lowers the high level of X, most of all at
-40 C, where the bleeder is strongest against the pMOS. Only the copy is
changed. The levels below were printed by ``python -m epilay.models.swing fault``
from the fault copy of ``signoff run signoff/epilay.toml`` at commit 0d6d465.
They are the same, to the fourth place, as at commit 85a0660 before the cell
was rebuilt. While X is high, the keeper and the output nMOS are both off, so
neither the stacked keeper nor the wider nMOS takes part in the fight that
sets the level.

   ============  =======  =======  =======  =======  =======
   Corner        -40 C    0 C      25 C     85 C     125 C
   ============  =======  =======  =======  =======  =======
   tt_025C_1v80  94.7816  95.2348  95.4728  95.9373  96.1829
   ss_n40C_1v60  95.7629  96.2073  96.4290  96.8412  97.0494
   ss_125C_1v60  95.7629  96.2073  96.4290  96.8412  97.0494
   ============  =======  =======  =======  =======  =======

The high level misses the floor at tt and -40 C alone, by 0.22 % of VDD, and
meets it at 0 C by 0.23 %. Sign-off's ``spec:swing_high_gdi_and2_1`` fails
under the fault, and the ``faults`` check reports it caught.
