Proving block
=============

The proving block is the 16-bit segmented adder of the paper *Power and Area
Efficient Cascaded Effectless GDI Approximate Adder for Accelerating
Multimedia Applications Using Deep Learning Model* (Section 3.2, Figures 7 and
8), built from the library's cells, placed and routed by
OpenROAD-flow-scripts and signed off.

.. list-table::
   :header-rows: 1

   * - Part
     - Bits
     - Structure
   * - approximate lower half
     - 0 to 7
     - eight gdi_eafa_1; bit 0 takes CIN = 0 from conb_1, and bit i takes
       CIN = A[i-1]
   * - accurate upper half, ripple part
     - 8 to 11
     - a 4-bit adder with A[7] as its carry in
   * - accurate upper half, carry-select part
     - 12 to 15
     - a 4-bit adder for each carry in, and a selection of S[15:12] and COUT

The upper half is written as behaviour in ``rtl/eahseta16.v``, and synthesis
maps it to whatever cells of the library suit it. ``rtl/proof_top.v`` adds a
slice that instantiates inv_1, inv_4, buf_2, gdi_and2_1, gdi_or2_1,
gdi_mux2_1 and gdi_mux2_2 once each, with every output on a port. The
platform elaborates the RTL in Yosys against the typical Liberty before the
flow runs, so a slice cell that the Liberty lacks stops the build with its
instance and name.

Routed block
------------

The figures below were printed by ``python -m epilay.proof.block`` in the run
of ``make routed`` at commit 2e3e224, on 8 cores. The upper half is its own
module, ``eahseta16_upper``, which the flow flattens; its full adders are not
mapped to gdi_fa_1 yet, as the cell does not build.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - core area
     - 2992.2 um2
   * - utilisation (cells without fill over the core)
     - 57.4 %
   * - cells
     - 28 inv_1, 1 inv_4, 59 buf_2, 37 gdi_and2_1, 31 gdi_or2_1,
       1 gdi_mux2_1, 1 gdi_mux2_2, 19 gdi_eafa_1, 1 conb_1, 41 tap_1,
       797 fill_1
   * - tapcell distance
     - 29.76 um (see *Tap distance*)
   * - worst path at tt_025C_1v80
     - 3.114 ns
   * - worst path at ss_n40C_1v60
     - 18.887 ns
   * - worst path at ss_125C_1v60
     - 7.003 ns
   * - output nearest its max_fanout
     - 1 of 7 pass-diffusion inputs

The worst paths are OpenSTA's, from the project's Liberty at each corner and
the flow's SPEF. They leave out the keeper current that pass-diffusion inputs
draw from their drivers, which makes OpenSTA optimistic on a net of many such
inputs. The block's nets stay far under their bounds. The path at
ss_n40C_1v60 is long because every GDI cell is slow there (finding M5 of the
design review). The 59 buf_2 are the flow's buffers on the ports. The flow's
global placement removed the slice's own buf_2 (its log reports one buffer
removed), and a port buffer drives SLICE_OUT[3] in its place. At ss_n40C_1v60
the slack to the 20 ns virtual clock is 1.113 ns. The same OpenSTA run checks every output against the
Liberty's ``max_fanout`` (*Epilay*, section Driver bench), and the report
fails when an output drives more pass-diffusion inputs than its bound.

The clean-clone run of ``.ci/run`` at commit d162741, on two cores, before
the keepers of gdi_or2_1, gdi_mux2_1 and gdi_mux2_2 were stacked, gave a core
of 3017.8 um2 at 58.2 % utilisation, with 25 inv_1, 2 inv_4, 59 buf_2,
39 gdi_and2_1, 37 gdi_or2_1 and 19 gdi_eafa_1, and worst paths of 3.183,
19.261 and 7.171 ns. The flow's stage took 80 s on two cores in that run.

In the run of ``make routed`` at commit 0f89668, on 6 cores, with the upper
half written inside ``eahseta16``, the same library gave a core of
3068.9 um2 at 58.1 % utilisation, with 23 inv_1, 40 gdi_and2_1,
36 gdi_or2_1 and 21 gdi_eafa_1, and worst paths of 3.107, 18.663 and
6.990 ns. Synthesis of the upper half as its own module, flattened by the
flow, gives a core 1.7 % smaller and worst paths 2.4 to 3.2 % longer.

With gdi_or2_1 and inv_4 in the library, synthesis at commit 0f89668 mapped
part of the upper half to 35 gdi_or2_1 and one inv_4, in place of gdi_and2_1
and inv_1. In the
run of ``make routed`` at commit 0d6d465, before these cells, the core was
2992.2 um2 at 57.3 % utilisation, with 67 inv_1, 56 buf_2, 60 gdi_and2_1,
1 gdi_mux2_1 and 22 gdi_eafa_1, and the worst paths were 2.845, 16.341 and
6.288 ns. The core of 0f89668 was 2.6 % larger, its worst paths 9, 14 and
11 % longer, and its slack at ss_n40C_1v60 1.337 ns.

Before the rebuild of the GDI cells at commit 0d6d465, in the clean-clone
run of ``.ci/run`` at commit 93674fb on two cores, the core was 2709.3 um2
at 59.5 % utilisation, and the worst paths were 3.075, 17.994 and 6.279 ns
at the same three corners.

Gate-level proof
----------------

``python -m epilay.proof.gatesim`` simulates the routed netlist
(``build/block/6_final.v``) in Icarus Verilog with the library's Verilog
models, driven by the cocotb testbench ``tb/test_proof_top.py``. The testbench
applies all 65536 pairs of lower halves, each with an upper half and a slice
input drawn from a fixed seed, and then the all-zero and all-one operands. It
compares every output bit with ``epilay/proof/adder.py``, whose lower half reads the
SUM of gdi_eafa_1 from ``cells/library.yaml``, and prints the operands with the
expected and simulated sums at every mismatch. Before it simulates, the ports
of the netlist are held to the model's. In the run of ``make routed`` at
commit 0f89668 every vector matched, and the testbench took 24 s. The slice
now has seven outputs, and each slice input drives two or three of its cells.

Accuracy
--------

The paper measures an approximate adder by its mean error distance (MED, its
equation (1)) and its normalised mean error distance (NMED, equation (2)),
which is MED over the largest output D. Because the upper half adds exactly,
the error distance of the block depends on the lower halves alone, so
``python -m epilay.proof.adder`` takes the mean over all 65536 pairs of lower halves
exactly. The paper's EAFA Design 2 has the same SUM as Design 1, so its
GDI-EAHSETA II is the row to compare with. The library's figures were printed
by ``python -m epilay.proof.adder`` in the run of ``make routed`` at commit 0f89668,
and they are the same as at commits 0d6d465 and a34e285.

.. list-table::
   :header-rows: 1

   * - Adder
     - MED
     - NMED
   * - the library's block, every lower-half pair
     - 44.7867
     - 3.417e-4
   * - GDI-EAHSETA II, the paper's Table 7
     - 0.0048
     - 3.66e-8

The paper does not state D. Its own figures imply it, since 0.0048 over
3.66e-8 is 131148, within 0.06 % of 2^17 = 131072, the largest 17-bit result,
so the library's NMED takes D = 2^17 as well.

The two MEDs differ by a factor of about 9300. The error distances of the
EAFA rows in the paper's Table 2 are +1 and -1 in two of eight rows, and every
bit of the lower half adds such an error at its own weight, so the mean over
uniformly drawn operands is tens, not thousandths. The paper does not say over
which operands it took its mean. A figure as small as 0.0048 needs operands for
which the EAFA's error rows almost never occur, such as the data of its
digit-detector network, so it cannot be compared with the exhaustive figure
here, and the library's figure is not tuned to meet it.

Transistor counts
-----------------

``python -m epilay.proof.counts`` counts the devices of each schematic, grouped
under the comment that heads each group of cards, and counts the routed block
from its netlist. The basic GDI cell of the paper's Table 1 has two
transistors, which its AND and MUX use alone, and its Table 4 gives EAFA
Design 1 ten.

.. list-table::
   :header-rows: 1

   * - Cell
     - Library
     - Paper
     - Devices beyond the paper's circuit
   * - gdi_and2_1
     - 8
     - 2 (GDI AND)
     - an inverter of B (2), and the keeper of two stacked pMOS (2) and
       restoring inverter (2) of the pass node
   * - gdi_or2_1
     - 10
     - 2 (GDI OR)
     - an inverter of A (2), the keeper of two stacked pMOS and restoring
       inverter (4), and the output stage (2)
   * - gdi_mux2_1
     - 10
     - 2 (GDI MUX)
     - an inverter of S (2), the keeper of two stacked pMOS and restoring
       inverter (4), and the output stage (2)
   * - gdi_mux2_2
     - 10
     - 2 (GDI MUX)
     - as gdi_mux2_1, with a restoring inverter and an output stage of twice
       the widths
   * - gdi_eafa_1
     - 15
     - 10 (EAFA Design 1)
     - a static NAND (4) and NOR (4) of B and CIN and an inverter of A (2) in
       place of the paper's GDI AND and OR, two lvt pass devices, and the
       keeper and restoring inverter (3)

Each addition follows from bulk SKY130, where a pass device brings a level
only to within a threshold of the rail. *Circuits* gives the reasons on each
cell's page.

The paper's Table 5 counts GDI-EAHSETA I as 326 transistors: 12 common full
adders of 18, five multiplexers of 6 and eight EAFA of 10. The same parts of
the routed block hold the counts below, which ``python -m epilay.proof.counts``
printed in the run of ``make routed`` at commit 2e3e224 (its stage
block-study):

.. list-table::
   :header-rows: 1

   * - Part
     - Library block
     - Paper
   * - approximate lower half (8 gdi_eafa_1 and conb_1)
     - 122
     - 80
   * - accurate upper half (36 gdi_and2_1, 30 gdi_or2_1, 11 gdi_eafa_1,
       27 inv_1)
     - 807
     - 246
   * - port buffers (59 buf_2)
     - 236
     - none
   * - slice (inv_1, inv_4, gdi_and2_1, gdi_or2_1, gdi_mux2_1, gdi_mux2_2)
     - 42
     - none

The upper half is far larger than the paper's because the library has no full
adder yet. Synthesis builds it from AND and OR gates, inverters and the EAFA,
and the paper's count assumes its 18-transistor common full adder. It counted
755 transistors at commit a34e285 and 814 at commit 0d6d465, when the second
keeper device of gdi_and2_1 added 59, and 868 at commit 0f89668 with
gdi_or2_1 in the library. At commit 2e3e224, with a second keeper device in
each gdi_or2_1, synthesis chose the cells of the table above, which count
807.
