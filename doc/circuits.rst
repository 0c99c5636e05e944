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
``cells/library.yaml`` lists as pass devices.

Level check
-----------

``make levels`` runs the level check on every drawn cell that has pass
devices. It reads the cell's schematic, finds each pass node with its
restoring inverter and keeper, and runs ngspice at the points below. It uses
one process per kit section, with the temperatures inside it.

.. list-table::
   :header-rows: 1

   * - Section
     - VDD
     - Temperatures
   * - tt
     - 1.80 V
     - 25 C
   * - ss
     - 1.60 V
     - -40, 25 and 125 C

For each point, and both for nfet_01v8 and for nfet_01v8_lvt as the pass
device, it reports these figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is measured
   * - degraded V
     - Operating point of the pass device alone at its drawn width, with gate
       and far side at VDD and the node loaded by the restoring inverter and
       1 GOhm. The keeper and the GDI pMOS are left out, so their leakage does
       not lift the figure.
   * - switching V
     - Input of the restoring inverter where its output equals its input,
       from a DC sweep in 1 mV steps. An operating point at that input must
       give the same output within 5 mV, or the run fails.
   * - margin mV
     - Degraded level less switching point. A point passes at 100 mV or more.
   * - pulled to V
     - Operating point of the whole cell, with the keeper held fully on, at
       every input vector that must take the node low. The highest level is
       shown, and it must lie below the switching point.
   * - settled outputs
     - Transient of the whole cell through every input vector, round the
       Gray cycle and back, 20 ns each, so that each vector is entered from
       both of its neighbours. The worst level of each output at each vector
       is shown.

The command writes ``build/levels/NAME.txt`` and fails when a point of the
drawn circuit misses. Points of the other pass device that miss are printed
as misses and do not fail the run. ``make check`` runs it before the cells
are built.

The sections ff, sf and fs are not in this check. They come with the full
level study, which is still open in ``signoff/pending``.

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
   * - K
     - pfet_01v8
     - 0.42
     - X
     - Y, VPWR
     - keeper
   * - RP
     - pfet_01v8
     - 0.42
     - Y
     - X, VPWR
     - restoring output inverter
   * - RN
     - nfet_01v8
     - 0.65
     - Y
     - X, VGND
     - restoring output inverter

Every device has L = 0.15 um. The GDI cell works in the F2 form, so its node
is Y = !A | !B, and the output inverter turns it into X = A & B.

Changes from the paper's AND
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Change
     - Reason
   * - P on VPWR instead of 0
     - The paper's AND passes its 0 through the pMOS, which stops at a
       threshold above ground (0.72 V at ss, -40 C and 1.60 V in the plan's
       study) and leaves the node degraded on both sides. On VPWR the pMOS
       only pulls up, and fully (rule 2).
   * - N from an inverter on B
     - With P on VPWR the cell gives !A | N, so N must be !B for the node to
       be the complement of A & B.
   * - nfet_01v8_lvt as the pass device
     - The level check below shows that a standard device also passes at tt
       and ss, with 69 mV less margin at ss, -40 C. The plan's study found a
       standard device 17 to 23 mV short at fs, -40 C and 1.60 V, where an lvt
       device passes a 1 to 0.950 V. fs is a corner the library will carry.
   * - Output inverter skewed low (Wn 0.65, Wp 0.42 um)
     - The output is a static CMOS stage from the rails (rule 1), and its
       switching point lies low, below the degraded high level (rule 3). The
       price is a weaker pull-up than the kit's and2_1, whose output pMOS is
       1.0 um wide.
   * - pMOS keeper from X to Y
     - It lifts Y from the degraded level to VPWR once X has fallen, so that
       the pMOS of the output inverter is off and no current crosses it.
   * - Pass device and input inverter nMOS at 0.65 um
     - The template draws only L = 0.15 um, so the keeper cannot be the long
       device of the plan's study (0.42 by 1.0 um). The two nMOS in series
       must win against a keeper of 0.42 by 0.15 um, and they are made as
       wide as an lvt finger may be. They pull Y to 0.26 V or less at every
       point of the check, against a switching point of 0.70 V or more.

Level check
~~~~~~~~~~~

Made by ``make levels`` (``build/levels/gdi_and2_1.txt``). The drawn circuit
has the lvt pass device.

.. list-table::
   :header-rows: 1

   * - Point
     - Pass device
     - Degraded V
     - Switching V
     - Margin mV
     - Pulled to V
   * - tt, 25 C, 1.80 V
     - nfet_01v8
     - 1.233
     - 0.803
     - 430
     - 0.233
   * - tt, 25 C, 1.80 V
     - nfet_01v8_lvt (drawn)
     - 1.348
     - 0.803
     - 545
     - 0.214
   * - ss, -40 C, 1.60 V
     - nfet_01v8
     - 0.936
     - 0.706
     - 230
     - 0.118
   * - ss, -40 C, 1.60 V
     - nfet_01v8_lvt (drawn)
     - 1.005
     - 0.706
     - 299
     - 0.108
   * - ss, 25 C, 1.60 V
     - nfet_01v8
     - 1.010
     - 0.730
     - 280
     - 0.173
   * - ss, 25 C, 1.60 V
     - nfet_01v8_lvt (drawn)
     - 1.092
     - 0.730
     - 362
     - 0.159
   * - ss, 125 C, 1.60 V
     - nfet_01v8
     - 1.119
     - 0.757
     - 361
     - 0.279
   * - ss, 125 C, 1.60 V
     - nfet_01v8_lvt (drawn)
     - 1.222
     - 0.757
     - 464
     - 0.256

Every point passes with either device. The worst margin of the drawn circuit
is 299 mV, at ss, -40 C and 1.60 V. The output settles at 0 mV for the vectors
00, 01 and 10 and at VDD for 11, at every point and with either device (to
the millivolt of the report).

Count and area
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Sites
     - Area (um2)
   * - gdi_and2_1
     - 7
     - 6 of 0.48 um
     - 9.59
   * - the paper's GDI AND (Table 1)
     - 2
     - none
     - none
   * - sky130_fd_sc_hd__and2_1
     - 6
     - 5 of 0.46 um
     - 6.256

The five devices beyond the paper's two are the input inverter, the keeper
and the output inverter. The device count is read from
``cells/gdi_and2_1.spice``. The area is the ``gdi_and2_1.area_um2`` figure of
``signoff run signoff/epilay.toml``. The cell takes five gate columns, because
the lvt finger stands in its own strip with an empty column on each side in
the nMOS row (Magic's lvtn.3a and lvtn.3b).
