Design review
=============

Before the generator was built, the plan in *Epilay architecture* was read in
three separate passes, each looking for one kind of failure: ordinary
operation, limits and mode changes, and budgets. The findings are set out in
*Design review of the architecture*. This page keeps each finding with its
failing case, its severity, its fix and the test or run that covers it.

Most of the plan is built. It consists of the generator with the cells
inv_1, inv_4, buf_2, gdi_and2_1, gdi_or2_1, gdi_mux2_1, gdi_mux2_2,
gdi_eafa_1, conb_1, tap_1 and fill_1, the rule table and its reader, the
netlist reader, folding, Euler ordering, the negotiated router, the template
with its check, the level study and check of restored pass nodes over the
five kit sections, the EAFA truth table, the ngspice harness with the
characterisation at three corners, the Liberty and Verilog views, the swing
study, the restoring-stage study, the proving block with its gate-level run,
and the fold-contact, Euler-merge, A/B swap and swing-floor faults. gdi_fa_1
is not built yet. A finding whose fix lies in a part that is not built has no
test yet. Its row names the entry in ``signoff/pending`` that stays open
until that part is built, and you can see the open entries at the end of a
``make check`` run.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 10 28 12 25 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1 Tap pitch
     - With the full tap pitch of about 29 um given to ``tapcell -distance``,
       a diffusion at the start of an odd row is about 29 um from any tap, and
       LU.2 and LU.3 fail in Magic.
     - blocks the routed block
     - A tap study models OpenROAD's pattern, the row starts and ends, and
       tap_1 as the end cap of every row. The failing case holds only for rows
       without end caps: with tap_1 at the first and last site of every row,
       two rows that share a rail hold a tap every D (rounded down to whole
       sites), so the worst distance is about D / 2 everywhere and the study
       chooses D = 29.76 um (62 sites). The own check of the placed DEF was
       dropped, because sign-off's drc judges the row cells between taps on
       the routed block and the project writes no check that sign-off makes.
     - ``tests/studies/test_taps.py`` (the chosen D within LU.2 and LU.3 and the next
       site past them, a hand calculation of the row-start case, rows shorter
       than one distance, and the model against a recorded OpenROAD run in
       ``tests/cases/taps``), a Magic full-rule run of a three-row block at
       29.76 um (clean) and 30.24 um (16 marks each of LU.2 and LU.3), and
       sign-off's drc and routed checks of the proving block placed with
       D = 29.76 um.
   * - R2 lvtn spacing
     - In the N row of gdi_and2_1 the only Euler trail puts the lvt pass gate
       one column from a standard gate across shared diffusion, which breaks
       Magic's lvtn.3a and lvtn.3b.
     - breaks zero DRC
     - Euler graphs are built per threshold type, with a diffusion break and
       one empty column at a threshold change. The lvtn rules are taken from
       Magic's deck. lvtn is drawn over each lvt strip with lvtn.4b around
       every gate.
     - ``tests/generator/test_euler.py`` (``test_mixed_threshold`` and
       ``test_threshold_change_takes_a_break_and_an_empty_column``),
       ``tests/generator/test_place.py`` (``test_lvt_finger_gets_lvtn_and_a_break``,
       ``test_one_threshold_row_has_no_break`` and
       ``test_gdi_and2_1_lvt_pass_device_stands_apart``), the template check's
       lvtn tests in ``tests/generator/test_check.py``, and sign-off drc, abutment and
       lvs on gdi_and2_1 in ``make check``.
   * - R3 Tap implants
     - Full-width logic implants put psdm on the n-tap of tap_1, so VPB is
       not tied (Magic diff/tap.11 and nwell.4) and LVS fails.
     - blocks a central cell
     - tap_1 has its own implant bands, psdm over the p-tap at VGND and
       nsdm over the n-tap at VPWR. The template check reads implant edges by
       cell class.
     - ``tests/generator/test_check.py`` (``test_cell_passes``,
       ``test_tap_with_logic_implants`` and ``test_logic_with_tap_bands``),
       and sign-off drc, abutment and lvs on tap_1, which pass.
   * - R4 RTL of the block
     - Written as behaviour, the block loses its EAFA cells and conb_1 in
       synthesis. Written with instances, the stock sky130hd run stops at
       ``hierarchy -check``. The floorplan step removes slice cells whose
       outputs reach no port.
     - breaks the block and the comparison
     - The RTL instantiates gdi_eafa_1 and conb_1, the kit run reads their
       behavioural models as RTL, and every slice output reaches a port.
     - Nothing yet. The block waits under ``brief:block:eahseta16``.
   * - R5 CI budget
     - A run of 30 minutes on 8 cores takes about 90 minutes on 2 cores,
       because the pooled stages slow by four.
     - breaks the 60-minute limit
     - Budgets are set for 2 cores and must add up to less than 50 minutes
       under ``taskset -c 0,1``. Work is bounded by counts, and the time of
       each stage is printed.
     - Partly. The CI run prints the time of each stage and the count of
       transients. A clean-clone run under ``taskset -c 0,1`` at commit
       b68e889 took 776 s, with 240 s of characterisation (3051 transients)
       against its 16 minutes. Its unit tests took 259 s against the 3
       minutes of their stage, with the layout cases built side by side. The
       timing of the full budget waits until all stages exist, under
       ``brief:ci:two_cores``.
   * - R6 Skewed corners
     - At fs, -40 C and 1.60 V an nMOS-passed 1 stays below the switching
       point of the restoring inverter. At sf a pMOS-passed 0 stays above it.
     - breaks the swing floor once phase 2 lands
     - Pass paths are nMOS only (the F2 form), with lvt devices where needed,
       a restoring inverter skewed low and a pMOS keeper. The level study must
       show a margin of 100 mV at every corner the library carries.
     - Partly. ``make levels`` runs the basic GDI cell's six functions and
       every drawn cell with pass devices at tt, ss, ff, sf and fs, at -40, 25
       and 125 C, with nfet_01v8 and nfet_01v8_lvt. It shows the paper's AND,
       OR and MUX short at sf (pMOS-passed low of 0.780 V against 0.607 V) and
       the standard F2 device short at fs (22 mV), and gdi_and2_1, gdi_mux2_1
       and gdi_eafa_1 at 169 mV or more wherever the library is carried, at
       commit 3dabd48. ``tests/studies/test_levels.py`` holds the margins on both
       sides, the worst picks in either order, a missing model section, the
       switching point against a DC sweep and the levels against the plan's
       study. Sign-off's swing rows pass for inv_1, gdi_and2_1, gdi_mux2_1
       and gdi_eafa_1 at tt_025C_1v80, ss_n40C_1v60 and ss_125C_1v60, each at
       -40, 0, 25, 85 and 125 C, with a least margin of 4.997 % of VDD, in
       ``signoff run`` at commit 85a0660. The rows of the cells not yet drawn
       wait in ``signoff/pending``.
   * - R7 Folding window
     - An nMOS of W = 0.80 um needs two fingers of 0.40 um, below the 0.42 um
       minimum. Three equal fingers of 1.55 um leave the 5 nm grid.
     - a legal netlist fails to build
     - The netlist reader rejects a W between the row maximum and 0.84 um with
       file and line. Fingers are near-equal, on the grid, and add up to W.
     - ``tests/generator/test_fold.py`` (``test_three_fingers``, ``test_window_width``,
       ``test_two_minimum_fingers``), ``tests/test_netlist.py``
       (``test_rejected[w_080.spice]``), and ``tests/generator/test_layout.py``
       (``test_three_fingers_beside_an_unfolded_device_keep_gate_columns_aligned``,
       the layout case nand2_fold_1). The fold-contact fault of sign-off
       shows that lvs catches a shared strip left without its contact.
   * - R8 Zero-valued rules
     - ct.4 (li1 over mcon) is 0 um, and the reader rejected it as
       non-positive.
     - breaks the rule-table requirement
     - Zero is legal and a negative value is not.
     - ``tests/test_rules.py`` (``test_zero_rule`` and
       ``test_rejected[negative.yaml]``).
   * - R9 Model loading
     - Each further load of the kit's models in one ngspice process takes
       longer (7.8, 23.4, then 49.6 s).
     - breaks the characterisation budget
     - One fresh process per cell and corner, with ``alter`` inside it.
     - ``tests/models/test_ngspice.py``
       (``test_same_point_twice_gives_the_same_figure``: two sessions run in
       two processes, neither of them the test's, and
       ``test_second_circuit_in_one_session_refused``), and the
       characterisation stage time that ``make models`` prints.
   * - R10 Area goals
     - The goals of 7 sites for gdi_mux2_1 and 12 for gdi_eafa_1 cannot be
       met, since the circuits need about 8 and 13.
     - blocks SIGNOFF PASS for good
     - The goals are removed from the locked limits, and area is reported
       against the kit.
     - Partly. The locked limits hold no area goal. gdi_mux2_1 takes 8 sites
       (12.79 um2, 9 devices) and gdi_eafa_1 11 sites (17.58 um2, 15
       devices), from the area figures of sign-off at commit 3dabd48, against
       11.26 um2 for the kit's mux2_1 and 20.02 um2 for its fa_1, which also
       has COUT. The area rows of the datasheets wait under
       ``brief:views:datasheets``.
   * - R11 Swap patch
     - A patch that swaps A and B on the ``.subckt`` line is refused by the
       netlist reader. The build stops, and sign-off counts the crash as no
       catch.
     - the fault would crash instead of being caught
     - The patch swaps the device connections inside the subcircuit.
     - The fault ``eafa_ab_swap`` in ``signoff/epilay.toml``. The cell builds
       and passes lvs with the patch, and ``logic:gdi_eafa_1`` fails (14 of
       29 steps differ at tt_025C_1v80).

   * - R12 Gate-line poly contacts
     - A contact beside a gate needs a free side, so a 3-input NAND, an AOI21
       and every series stack of three stopped with no room for a poly
       contact. A contact on the gate line closes both flanking columns to
       li1, can strand a pin, and a met1 crossing can run over a pin's only
       access.
     - a cell with three or more contacted gates fails to build or to route
     - Contacts on the gate line with an li1 bridge to one flanking column,
       diffusion contacts packed away from the band, a search by cost over
       all gate runs that counts the crossing columns it closes, pins fixed
       before routing with met1 kept m1.2 from each access pad, and one more
       column where nothing fits.
     - ``tests/generator/test_place.py`` (``test_inner_gates_take_gate_line_contacts``
       for nand3_1, aoi21_1 and nand4_1, ``test_no_assignment_grows_by_one_column``
       and ``test_inner_column_keeps_a_strip_whole`` for the three inner gates
       of nand5_1, the two search tests and the two bound tests),
       ``tests/generator/test_route.py`` (``test_met1_keeps_clear_of_an_access_pad``,
       ``test_pins_of_two_nets_keep_their_pads_apart``), the template check's
       access pad test, ``tests/generator/test_cases.py`` on every case, and
       ``make cases``.

Notes
-----

R2 lvtn spacing
~~~~~~~~~~~~~~~

gdi_and2_1 is the first library cell with an lvt device, the failing case of
the finding itself. Its nMOS row holds the lvt pass device in a strip of its
own, with no standard finger in either neighbouring column, and the cell
passes sign-off drc (the KLayout deck and Magic's full rules), abutment and
lvs. The case pass_1 is taken through the same checks by ``make cases``. Magic's lvtn.3a holds lvt gates 0.36 um from standard gates;
the empty column puts them 0.81 um apart. The lvt finger starts 0.37 um above
the cell edge, so that its lvtn stays 0.19 um, half of lvtn.2, inside the
cell (finding C5 below).

R12 Gate-line poly contacts
~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the rule table's values, a gate-line pad (li1 0.17 by 0.33 um on the gate)
lies 0.07 um from li1 in either flanking contact column at its own track and
0.139 um at the next one, so it closes tracks 2 to 5 of both columns
whichever height it takes. Three neighbouring gates that all need gate-line
contacts therefore have no assignment at any height, and the middle one is
reached only after one more column; the case nand5_1 shows this. The search
reports such a cell and grows it instead of failing in routing. (Finding D5
replaces the upright pad by a bar along the track, which lets such gates be
contacted side by side on alternate tracks; nand5_1 no longer grows.) The access
pad of a pin is taken as the square of both mcon orientations (0.29 by 0.29
um), and the template check holds every other net's met1 m1.2 from it.

R3 Tap implants
~~~~~~~~~~~~~~~

The template check holds inv_1 and tap_1 each to the implant rule of its
class, and both pass as built. inv_1 drawn with the tap bands must fail, and so
must tap_1 drawn with full-width bands. The bands are set in ``epilay/generator/layout.py``
(``wells`` and ``tap_bands``).

R7 Folding window
~~~~~~~~~~~~~~~~~

The fold tests cover 0.80 um, which fails, and 1.55 um, which gives fingers of
0.52, 0.515 and 0.515 um. They also cover widths just around the row maximum
and around 0.84 um. The netlist reader stops a W inside the window before
folding runs, so the error reaches you with the file and line of the device.

R8 Zero-valued rules
~~~~~~~~~~~~~~~~~~~~

The reader tests load the real table and read ct.4 as zero, and they also load
ct.4 written as an integer 0. A negative value is refused with the key and the
kit rule name in the message. The same tests hold the reader to its other
refusals: a value off the 5 nm grid, a missing rule, a rule with no kit name or
an empty one, a value that is not a number, garbled YAML and a missing file.
Each case in ``tests/cases/rules`` is a one-entry edit that is merged over
``rules/sky130.yaml`` before it is read, so the cases follow the real table.

R10 Area goals
~~~~~~~~~~~~~~

The locked limits (``signoff/epilay.limits.toml``) were searched for an area
entry, and none was found. Area is not gated, and the datasheets will set each
cell beside its nearest kit cell. The drawn cells came out smaller than the
plan's estimate for the EAFA (11 sites against about 13) and equal to it for
the mux (8 sites), because the EAFA's static NAND and NOR share their gate
columns in both rows.

R11 Swap patch
~~~~~~~~~~~~~~

The refusal that makes the patch crash is already tested.
``tests/test_netlist.py`` (``test_rejected[port_order.spice]``) shows that the
reader stops on a port list that differs from the library. The patch
``tests/faults/eafa_ab_swap.patch`` leaves the ``.subckt`` line as it is and
swaps A and B on every device, so the cell computes B ? (A & CIN) : (A | CIN).

Template findings
-----------------

Three choices of the template came from sign-off runs on the first inv_1 and
tap_1 layouts, and a fourth from reading the kit's rules against the decks.
Each one changes a detail that the plan leaves to the template. They are kept
here with the same columns as the findings above.

.. list-table::
   :header-rows: 1
   :widths: 10 28 12 25 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1 Rail contacts
     - With the mcon of a rail tie inside the rail (0.04 to 0.21 um), the
       flipped row's own tie sits 0.08 um away. Sign-off abutment found
       mcon.2 and li.3 at every VGND and VPWR tie.
     - breaks zero DRC
     - Rail ties are centred on the cell edge, so the flipped row's ties land
       exactly on them. Signal li1 in the nMOS row then starts 0.255 um above
       the edge (li.3 from the tie), and diffusion contacts at 0.335 um.
     - ``tests/generator/test_template.py`` (``test_rail_contacts_clear_the_flipped_row``)
       and sign-off drc and abutment on inv_1 and tap_1.
   * - T2 Implant corners
     - With implants ending at the rails, the bands of tap_1 met those of the
       logic cells only at corners, and KLayout reported nsdm.1, nsdm.2,
       psdm.1 and psdm.2 at every junction.
     - breaks zero DRC
     - Every cell carries the logic implant 0.19 um past each rail, and
       tap_1 puts its own bands between those edge bands, so no two bands of
       one implant meet at a corner.
     - ``tests/generator/test_check.py`` (tap_1 and inv_1 each by its own rule) and
       sign-off drc and abutment.
   * - T3 Contact jogs
     - An end contact moves 0.02 um towards its gate, while the wire on its
       track does not. The 0.02 um jog between them gave li.1 in both decks.
     - breaks zero DRC
     - The li1 of a contact stack covers both the moved contact and the track
       column.
     - Sign-off drc on inv_1, whose end contacts both move.
   * - T4 Poly contact to psdm
     - Magic checks licon.9 only through its combined poly-contact to
       p-diffusion spacing (licon.9 + psdm.5a, 0.235 um), and the KLayout deck
       not at all. With the n-well and psdm edge at 1.805 um, a poly contact on
       track 4 (1.665 um) would lie 0.055 um from psdm, against licon.9's
       0.11 um, and both decks would pass it.
     - a rule broken that sign-off does not see
     - The n-well and psdm edge is derived from licon.9 (1.86 um), and the
       pMOS row starts difftap.8 above it. The widest pMOS finger drops from
       1.11 to 1.055 um.
     - ``tests/generator/test_template.py`` (``test_rows_against_hand_calculation``).

Contact repair findings
-----------------------

Building the layout cases with contacts on the gate line showed five more
failures of the plan's details. Each was found by a failed build or by
reading the rule table against the geometry, and each fix changes how the
generator works. They are kept with the same columns.

.. list-table::
   :header-rows: 1
   :widths: 10 28 12 25 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1 Neighbouring side contacts
     - Side contacts in two neighbouring columns at one track have li1 pads
       of 0.33 um along the track, 0.15 um apart (li.3 asks 0.17 um). In an
       XOR whose first four gates reach only the pMOS row, no assignment
       existed.
     - a legal netlist fails to build
     - A side contact may also take its li1 pad upright along the column,
       at a small cost, which leaves 0.31 um to the next column.
     - ``tests/generator/test_cases.py`` on every case, and sign-off drc in
       ``make cases``.
   * - C2 Strips that cannot align
     - The Euler ordering placed each row as one unbroken strip, so two
       strips whose gate orders differ share a gate column only where they
       agree. In a static XOR with its own input inverters two of six gates
       shared a column, and the cell took ten columns with a crowded band.
     - a legal netlist fails to build or grows
     - The alignment may leave one empty column inside a strip, across which
       the diffusion runs on. The same XOR now shares four gate columns, and
       the case xor2_1 five of its six.
     - ``tests/generator/test_euler.py`` (every ordering test holds strips to their
       rows and columns), ``tests/generator/test_place.py``
       (``test_inner_column_keeps_a_strip_whole``), and sign-off lvs in
       ``make cases``.
   * - C3 Same-net spacing in the router
     - The router refused any same-net shape near a new one that it did not
       touch. A met1 run of three steps was refused, because its third step
       lay 0.08 um from its first, and so was a via on a gate-line bridge,
       0.07 um from its own pad. An AOI21 failed to route its output.
     - a legal netlist fails to route
     - A shape inside one of its own net passes, and a near piece of the
       same net passes where the net's own shapes, the step before on the
       same path included, cover the space between them.
     - ``tests/generator/test_route.py`` (``test_a_shape_inside_its_own_net_is_clear``
       and ``test_blocked_li1_goes_over_met1``), and sign-off drc in
       ``make cases``.
   * - C4 Nets walled in by earlier nets
     - Routing one net at a time with only a new order after a failure, an
       XOR's input A took li1 track 5 across six columns and walled in AN.
     - a legal netlist fails to route
     - After a failure the failed net is routed alone, and the grid places
       it needs cost more for every net in the next attempt. This fix is
       replaced by the negotiated router of S3 below.
     - ``tests/generator/test_route.py`` (``test_walled_net_is_reported_by_name``) and
       ``tests/generator/test_cases.py``. The cases that still fail in routing are
       listed there.
   * - C5 lvtn at the cell edge
     - An lvt finger at the bottom of the nMOS row (0.235 um) puts its lvtn
       0.055 um above the cell edge, 0.11 um from the lvtn of a flipped
       neighbour (lvtn.2 asks 0.38 um).
     - breaks zero DRC at abutment
     - lvt fingers start 0.37 um up (half of lvtn.2 and lvtn.4b), which
       limits an lvt finger to 0.65 um; the netlist reader refuses an lvt
       nMOS between 0.65 and 0.84 um.
     - ``tests/generator/test_template.py``, ``tests/test_netlist.py`` (the lvt fold
       window), ``tests/generator/test_place.py``
       (``test_lvt_finger_gets_lvtn_and_a_break``), and sign-off abutment in
       ``make cases``.

The plan grows a cell only where no assignment satisfies the four
consequences. The generator also grows one whose assignments all exist but
none of the first few routes, because a net that cannot cross the band is the
first consequence broken. The build prints which of the two happened.

gdi_and2_1 findings
-------------------

Bringing the first GDI cell through the generator and sign-off showed four
more departures from the plan's details. Each changes how the generator or
the circuits work, and each is kept with the same columns.

.. list-table::
   :header-rows: 1
   :widths: 10 28 12 25 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1 Fewest trails cannot line up
     - In gdi_and2_1 the pMOS row is one trail that starts with B and ends
       with the output inverter, three columns apart, while the standard
       nMOS trail holds the same two gates side by side. With the fewest
       trails only, the gate net Y stood in two columns, no contact
       assignment existed, and the cell grew to 7 sites.
     - a cell grows or fails to build
     - The ordering starts from the fewest trails and allows up to two more
       per row while an extra diffusion break lines up a shared gate. The
       alignment score still puts matched gates before columns. gdi_and2_1
       takes 6 sites with A, B and Y each in one column.
     - ``tests/generator/test_place.py``
       (``test_gdi_and2_1_rows_take_the_fewest_trails_and_line_up_shared_gates``),
       ``tests/generator/test_euler.py`` (``test_extra_trail_lines_up_every_gate``,
       and ``test_strip_runs_on_over_an_empty_column`` with the extra trails
       turned off).
   * - G2 In-cell met1
     - The router priced a met1 step at twice an li1 step, so gdi_and2_1 ran
       Y and X on vertical met1 across all seven free tracks, which closes
       the cell to a block router's horizontal met1.
     - the routed block loses access and tracks
     - met1 steps cost more (a vertical step 5000, a horizontal one 2000,
       a via 2500, against 370 and 480 on li1). Once a contact and pin choice
       routes, up to four more are routed and the one whose met1 touches the
       fewest tracks, then covers the least area, is kept. gdi_and2_1
       touched four tracks with the first router, five after S3 and S6
       below, and three since D5.
     - The ``met1_tracks`` entry of each layout description, and the
       routed block once it exists (``epilay:routed``).
   * - G3 Keeper length
     - The plan's level study used a keeper of 0.42 by 1.0 um. The template
       draws only L = 0.15 um, and a keeper that short is stronger.
     - the pass path loses against the keeper
     - The pass device and the nMOS that drives its far side are 0.65 um,
       the widest lvt finger. ``make levels`` shows Y pulled to 0.26 V or
       less against a keeper held on.
     - ``make levels``, which fails when the drawn circuit misses.
   * - G4 Sizes of the GDI cell
     - One basic GDI cell of fixed sizes cannot serve both the level study
       at 0.42 um and gdi_and2_1 with a 0.65 um pass device.
     - a schematic cannot use the shared cell
     - ``cells/gdi_cell.spice`` takes the widths as subcircuit parameters,
       with an lvt and a standard flavour, and the netlist reader evaluates
       parameters and bare references when it flattens. Sign-off lvs reads
       the same file and matches gdi_and2_1.
     - ``tests/test_netlist.py`` (the parameter tests) and sign-off lvs on
       gdi_and2_1.

Ordering and routing at scale findings
--------------------------------------

Building inverter and buffer chains of mixed drive from 14 to 53 fingers, a
NAND whose fingers interleave before a large inverter, two large inverters in
one cell and a 28-transistor mirror full adder showed six more failures. They
came from failed or slow builds of these cases and of the earlier ones, and
each fix changes how the generator works. They are kept with the same columns.

.. list-table::
   :header-rows: 1
   :widths: 10 28 12 25 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1 Gate nets split by the order
     - The ordering ranked orders by matched gates, columns and shared
       boundaries only, so among equal orders it kept one that split a large
       stage's gate net: in buf_1_2_4_12 the ten and twelve N3 fingers stood
       in two runs with N1 and N2 between them, and in inv2_8 B stood in three
       runs. A split gate net takes a contact and a wire per run, over the
       others.
     - a cell grows or fails to route
     - A strip grows with the last finger's gate first. Orders are then
       ranked by routing cost after columns: each net's span, one cost per
       extra run of a gate net, and a net contacted in both rows with no
       common column. Of each mirror pair the order listed first is kept,
       and the row listed again in the leader's gate order keeps its first
       list too, so that the grouped order is scored at all.
     - ``tests/generator/test_euler.py`` (``test_chain_keeps_each_gate_net_in_one_run``,
       ``test_routing_cost_by_hand`` and
       ``test_cheaper_routing_order_is_kept`` with the two orders given
       both ways), and the layout cases in ``make cases``.
   * - S2 Crowded gates
     - A gate of one column between gates of other nets in both rows has no
       poly contact beside it, and two side by side cannot both take one on
       the gate line. The mirror adder's order has six such gates in a row,
       and one more column did not help.
     - a cell fails to build
     - The ordering counts one more column for every two crowded gates. The
       cell may grow by up to three columns, one at a time, each next to the
       run the contact search stuck at, keeping the one that got furthest.
       The place of a column is measured from both ends of the stuck run; it
       had been measured one column to the right of the run's end. (The
       count of crowded gates is replaced by finding D5, which contacts
       such gates side by side.)
     - ``tests/generator/test_euler.py`` (``test_crowded_counts_walls_in_both_rows``),
       ``tests/generator/test_place.py`` (``test_spread_takes_several_gaps`` and
       ``test_boundaries_skip_columns_already_added``).
   * - S3 The router repeated whole attempts
     - After a failed net the router routed every net again, up to twelve
       times per contact and pin choice, and an unroutable choice cost all
       twelve. nand4_2, xor2_1 and mux2_1 failed in routing at every size
       tried.
     - a legal netlist fails to route, and failing builds are slow
     - Each net is first routed alone, a quick test that names a net that
       cannot be joined at all. Then the nets are routed in passes: each
       net takes a path clear of the others where one exists, and may come
       too close to them at a cost where none does; the nets that came too
       close are torn up and routed again, with that cost doubled and the
       places where they met dearer for good. A run ends after ten passes,
       or after three that bring no fewer clashes. nand4_2, xor2_1 and
       mux2_1 now build and pass sign-off.
     - ``tests/generator/test_route.py`` (the walled net, the crossing nets that part
       in a later pass, the pass bound, stalled passes just past and within
       the bound, and a build that reaches the bound and leaves no view), and
       ``tests/generator/test_cases.py``.
   * - S4 The contact search on long runs
     - A state of the contact search held the option indices of its last
       two runs, so each of the 124 contacts of a 16-gate run was a state of
       its own. In buf_1_3_8_16 every full assignment cost a lost crossing,
       all the partial ones that cost nothing came first, and the search
       stopped at its bound of 20000 states with none.
     - a cell fails to build
     - A state holds what the last two choices rule out in the next two
       runs instead, so choices that leave the same state merge, and two
       options whose bounding boxes are further apart than the widest
       spacing are taken to fit without a test. The chain needs 361 states.
     - ``tests/generator/test_place.py`` (``test_alike_contacts_merge_into_one_state``
       and the bound tests), and ``tests/generator/test_layout.py``
       (``test_work_counts_of_two_cells``).
   * - S5 Work that follows failures
     - Build time followed the contact choices that failed to route, not
       the finger count, and the clearance test looked at every shape of a
       layer. Built with the generator as it was before these fixes, and2_4
       (20 fingers) took 7.7 s and fa_mirror_1 (28 fingers) 18 s to fail,
       while buf_16 (38 fingers) took 2.8 s.
     - slow builds and a slow CI
     - A build stops once it has started 2500 router path searches
       (``BUILD_SEARCHES``; replaced by a bound that scales with the
       fingers, finding D3). The board sorts its shapes into bins of two
       sites, and paths are A* searches towards the bounding box of their
       targets. The build prints its work by count.
     - ``tests/generator/test_layout.py`` (``test_work_counts_of_two_cells`` for
       gdi_and2_1 and buf_1_2_4_12, and ``test_build_search_bound`` at a
       bound of 0, which fails, and 1, which builds).
   * - S6 In-cell met1 after S3
     - With the negotiated router gdi_and2_1 took met1 on all seven tracks
       in its best order, against four with the first router.
     - the routed block loses access and tracks
     - A cell of up to 24 fingers is also placed from its next three
       orders, once each, ungrown and within 200 path searches, and the
       layout with the fewest sites, then met1 tracks, then met1 area is
       kept. gdi_and2_1 touched five tracks; since finding D5 it touches
       three. (Widened by finding D2: up to 32 fingers, and each order
       placed before any grows.)
     - ``tests/generator/test_euler.py`` (``test_orders_are_distinct_and_best_first``),
       ``tests/generator/test_layout.py`` (``test_work_counts_of_two_cells``, which
       prints the order kept), and the ``met1_tracks`` entry of each layout
       description.

The mirror full adder fa_mirror_1 stays a listed miss in
``tests/generator/test_cases.py``. Its order puts six nets across the middle of the
cell, and the poly contacts of the gates beside SUM and COUT close their
columns to li1, so both outputs cross the band on met1 from row to row. Those
met1 walls block the horizontal met1 that the other nets need. Every contact
and pin choice that the build tries ends with nets still too close, at 16
sites and with up to three more columns, until the bound of path searches
stops it. The GDI full adders of the library are smaller, but they are
the next test of this router.

Dense cells findings
--------------------

Static CMOS netlists that the project had not seen were built as a new user
would: common and compound gates of 2 to 6 inputs, drives 1 to 16, 14 to 53
fingers. Five classes failed at the bound of path searches: an XOR2 whose
pull-up and pull-down are each two separate series pairs, a three-input XOR
of two such stages, a NOR4 of drive 2 with a folded four-high pMOS stack, an
AOI22 of drive 2 folded in both rows, and the mirror full adder. The fixes
change how orders are chosen, when a cell grows and how a build is bounded,
so they are set out here in the same columns as the earlier changes to the architecture.

.. list-table::
   :header-rows: 1
   :widths: 10 28 12 25 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1 One long trail scatters a folded stack
     - More trails were tried only while a shared gate could not line up.
       A folded series stack lines up every gate in one trail, but that
       trail nests the stack's inner nets around the output: in nor4_2 P1,
       P2 and P3 stood at both ends and in the middle of the pMOS row, and
       no contact and pin choice routed at 9 sites, nor with one or two
       columns added anywhere. aoi22_2 failed the same way.
     - a legal netlist fails to build
     - Orders of one and two more trails are always scored, and the best
       of each count of trails leads the list, before the rest by rank. The
       two-trail order of nor4_2 keeps the inner nets short, and nor4_2 and
       aoi22_2 built at 10 sites, as many as the kit's nor4_2 and a22oi_2
       (aoi22_2 takes 9 since D5).
     - ``tests/generator/test_euler.py``
       (``test_folded_stack_is_listed_with_a_break_that_keeps_its_inner_nets_together``;
       ``test_trail_order`` and ``test_nand6`` now take the best order of
       the fewest trails), and the layout cases nor4_2 and aoi22_2.
   * - D2 Only the best order could grow
     - With more trails scored, the rank, whose estimate of the columns
       that crowded gates add is too high for small cells, put a broken
       order first for nand3_1, nand4_1, nand5_1, aoi21_1, oai21_1 and
       aoi22_1. Built first and kept when it routed, each took one site
       more than before.
     - cells grow
     - Every order in the list (four, for cells of up to 32 fingers) is
       placed once, ungrown, while the layout so far has in-cell met1 or an
       order left has fewer columns; the fewest sites win. Orders that did
       not route grow only by as many columns as keep them narrower than
       the layout found; with no layout yet the best order grows. Built
       before and after this change on this machine, none of the 26
       earlier cases that built takes more sites, nor do xor2_pairs_1 and
       xor3_1, and nand3_2 takes one fewer.
     - ``tests/generator/test_layout.py`` (``test_work_counts_of_two_cells``) and the
       site counts of ``make cases``.
   * - D3 Growth only for poly contacts, and a fixed bound
     - A cell grew only when its contact search found no assignment. A
       placement whose assignments all ended with nets too close failed at
       once, and the bound of 2500 path searches was the same for 6 and 53
       fingers.
     - a congested cell fails where a column would do
     - The router counts the clashing steps of its last pass per grid
       column, and a congested placement grows where they were thickest,
       else from the middle. Of the places tried, the one that routes, else
       the one with the fewest clashes, is kept. The bound scales with the
       fingers, and each placement may use a share of it (numbers in D6);
       a build that uses it up fails with the nets named.
     - ``tests/generator/test_layout.py`` (``test_build_search_bound`` at 1 and 2
       searches a finger, ``test_search_bound_scales_with_the_fingers``,
       ``test_scaled_bound_just_inside_builds_and_just_past_fails_with_the_nets``
       for maj3_1 at 25 and 26 searches a finger,
       ``test_placement_bound_is_looked_at_before_each_choice`` just at and
       one past the searches of maj3_1's failed choices,
       ``test_growth_goes_where_the_clashes_were`` with the thicker column
       in both places, ``test_growth_keeps_the_placement_with_fewer_clashes``
       in both orders).

   * - D4 The order search's bounds
     - The Euler search lists a bounded number of arrangements per row and
       scores a bounded number of pairs. For xor2_swap_1, an XOR2 of
       separate series pairs, none of the four orders it ranked first routed
       as it stood, and the build's bound ran out before the cell grew.
     - a legal netlist fails to build
     - When no order routes as it stands, the orders are searched again with
       both bounds five times larger (``WIDEN``), and the new orders are
       placed before any grows. With the generator of this row xor2_swap_1
       built from the fifth order, at 9 sites, ungrown; since D5 it builds
       from the usual orders, and xor3_swap_1 from the wider search's.
     - ``tests/generator/test_euler.py``
       (``test_wider_search_lists_orders_the_usual_one_misses``,
       ``test_order_key_is_one_for_an_order_and_its_mirror``) and
       ``tests/generator/test_place.py``
       (``test_wider_order_search_comes_before_growth``).
   * - D5 Gate-line contacts closed four tracks
     - A gate-line contact's li1 was a pad along the gate, 0.33 um tall,
       with a bridge to one flanking column. The pad came within li.3 of
       tracks 2 to 5 in both flanking columns, so three gates side by side
       that all needed one had no assignment at any height (finding R12):
       the mirror adder's orders had six gates between gates of other nets,
       and a net that crossed the band beside such a contact went over on
       met1.
     - cells grow, and dense cells fail to route
     - The li1 of a gate-line contact is one bar along its track, which
       encloses the contact by li.5 on both sides and reaches the contact
       column on one side. It closes its own track in both flanking columns
       and leaves the others open, so gates side by side take gate-line
       contacts on alternate tracks. The upright pad stays an option at a
       cost. The ordering's count of crowded gates, which estimated the
       columns such gates would add, is removed from the rank and from the
       routing cost. nand5_1 builds in 6 sites without growing (7 before),
       and sign-off drc passes on every case built (``make cases``).
     - ``tests/generator/test_place.py``
       (``test_gate_line_bar_keeps_the_next_tracks_open``, with the bar and
       the upright pad,
       ``test_walled_gates_side_by_side_take_gate_line_contacts_on_alternate_tracks``;
       ``test_no_assignment_grows_by_one_column`` and
       ``test_inner_column_keeps_a_strip_whole`` now take away the gate-line
       contacts to reach the growth they test), and ``make cases``.
   * - D6 Growth tried few places, and the first placement took half
     - With a bound of 100 searches a finger, the first placement could use
       half of it, and growth tried four places ranked by clashes. In the
       mirror adder the clashes spread over the whole cell, and the one
       column that lets it route (after its gate 12) ranked twelfth of
       fourteen.
     - a cell that one column would route fails
     - Growth tries up to sixteen places (``GROW_TRIES``), each with a
       thirty-second of the bound; the first placement may use a quarter of
       it and each further order a sixteenth; the bound is 450 searches a
       finger and never fewer than 4000. fa_mirror_1 builds in 17 sites,
       grown after its gate 12. A failing build takes longer: xor3_swap_2
       stops at 10800 searches.
     - ``tests/generator/test_layout.py``
       (``test_search_bound_scales_with_the_fingers``,
       ``test_growth_goes_where_the_clashes_were``), and fa_mirror_1 in
       ``tests/generator/test_cases.py`` and ``make cases``.

What is still open. Netlists of the failing classes with their devices in
other orders were built too; xor2_swap_1, xor2_swap_2 and xor3_swap_1 are kept
as cases and build. xor3_swap_2 (a three-input XOR with one pull-down pair
and one pull-up pair of each stage the other way round) stays a listed miss
in ``tests/generator/test_cases.py``: no order routes as it stands, nor the best one
grown by a column at any of the eight places that its bound leaves room for.
An order that sets the stages of a multi-stage cell side by side, and
contact choices that leave each poly contact a way out, are the next levers.

Central cells findings
----------------------

Drawing gdi_mux2_1 and gdi_eafa_1 and running the level check over all five
kit sections changed the circuit outline of the EAFA and the way the level
check measures. The changes are kept here in the same columns.

.. list-table::
   :header-rows: 1
   :widths: 10 28 12 25 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1 The EAFA structure cannot be restored as drawn in the paper
     - A restored F2 node gives only products of the form G & !N, so a GDI
       AND and a GDI OR of B and CIN cannot both reach the select pair in
       one polarity, and a GDI gate in front of the pair puts two pass
       stages in series (rule 4). Restoring each of them and adding the
       missing inversion takes about 23 devices.
     - the cell misses rule 4 or grows past the plan's estimate
     - Static NAND and NOR of B and CIN drive an nMOS pass pair on A and its
       complement, and the restoring inverter drives SUM directly: 15
       devices, one pass stage.
     - ``make levels`` (gdi_eafa_1, 169 mV at fs, -40 C) and ``make truth``.
   * - C2 A pass node may reach its output through an output stage
     - The level check took the restoring inverter's output to be a cell
       output. In gdi_mux2_1 it feeds the output stage, so the check stopped
       with "its intended level is not known".
     - a legal cell cannot be checked
     - The node's intended level follows the output through at most one
       output stage, and the keeper is left out when that stage is found.
     - ``tests/studies/test_levels.py``
       (``test_stages_through_an_output_stage``).
   * - C3 Fifteen points in one deck took minutes
     - With every cell and the study in one deck per section, the DC sweep
       of each switching point and the transient solved every copy at every
       step. One run took 3 min 44 s on 8 cores and 18 min of processor
       time.
     - breaks the CI budget
     - The switching point is the level of an inverter with its input tied
       to its output, read back by a second copy driven there. The
       transient has a deck of its own per section, with Gear integration
       at a 1 ns step, because the trapezoidal method rang by up to 23 mV at
       that step. The run took 22 s on 8 cores and 106 s of processor time.
     - ``tests/studies/test_levels.py`` (``test_switching_point_against_sweep``
       within 2 mV at ss, -40 C; ``test_deck_keys_read_back``).
   * - C4 A pMOS-passed low needs its load towards VDD
     - The study first loaded every node with 1 GOhm to ground, which pulled
       the pMOS-passed lows of AND, OR and MUX to 0 V and hid their misses.
     - a miss reads as a pass
     - The load goes to the rail opposite the intended level.
     - ``tests/studies/test_levels.py``
       (``test_degraded_levels_against_study``, the AND low within 15 mV of
       the plan's 0.72 V).
   * - C5 gdi_eafa_1 builds close to its bound
     - gdi_eafa_1 routes only with its fifth order or later, near its bound
       of 6750 path searches. With NOR pMOS of 0.84 um it built, but not with
       the fold-contact fault planted, which took one contact away. The
       fault then ended in a failed build, which sign-off counts as no
       catch.
     - a fault cannot be judged, and small changes may stop the build
     - The NOR pMOS are 0.65 um, with which the cell builds with and without
       either fault. The margin of the build itself is not widened.
     - Sign-off's faults check. The build's closeness to its bound stays
       open: an order that keeps the select pair and the restoring stage
       side by side is the next lever.

Characterisation findings
-------------------------

The first characterisation runs of the four logic cells changed how a window
between two edges is closed and how the harness reads commands. The last row
is a property of the circuits that the tables show. They are kept here in the
same columns.

.. list-table::
   :header-rows: 1
   :widths: 10 28 12 25 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1 An output level alone does not close a window
     - A window was closed once the output was within 2 % of its rail, and
       the current at its end was taken as the standing current. On a slow
       degraded-high edge the output stage still carried a short-circuit current
       there, so gdi_and2_1's fall energy at ss_n40C_1v60 read from -10.9 to
       15.9 fJ across one table.
     - energy tables wrong by up to 26 fJ
     - The standing current of each input state is its operating point. A
       window is closed only when the supply current leaves less than 0.1 fJ
       to its tail, and it doubles, up to four times, until it does.
     - ``tests/models/test_built.py`` (``test_inv_1_energy_of_each_edge_against_a_second_simulation``,
       within 0.1 % of a plain deck at one point) and sign-off's arcs check
       of each pin's energy at every corner.
   * - M2 A breakpoint 5 fs off the window's end
     - Input corners were written with 7 digits, so the next edge began 5 fs
       before the time at which the window's end was read. The current read
       there was part of the next edge, and one inv_1 fall energy read
       -40.4 fJ instead of -0.6 fJ.
     - a single wrong table entry
     - Input corners are written with 12 digits, and each window is read 1 %
       of its length short of the next edge.
     - The same test, and sign-off's arcs check.
   * - M3 Control commands keep their case
     - Through libngspice a command such as ``dc Vsweep`` is not folded to
       lower case, and ngspice found no source of that name.
     - a level deck fails on the harness
     - Commands name devices in lower case.
     - ``tests/studies/test_levels.py`` (``test_switching_point_against_sweep``).
   * - M4 Liberty readers differ on ^ beside &
     - OpenSTA reads ``A&B^CIN`` as ``A&(B^CIN)``, while the project's own
       evaluation reads it as ``(A&B)^CIN``. No cell uses such a function.
     - a Liberty function could mean another gate
     - The library reader refuses ^ beside & or | at one level of
       parentheses.
     - ``tests/test_library.py`` (``test_rejected[mixed_xor.yaml]``).
   * - M5 Degraded highs are slow at ss_n40C_1v60
     - Every GDI edge that raises a pass node through the lvt nMOS reaches
       the restoring inverter's switching point slowly at ss, -40 C and
       1.60 V. At a slew of 0.122 ns and 9.5 fF, gdi_and2_1's B to X fall
       takes 2125 ps, gdi_mux2_1's S to X rise 1891 ps and gdi_eafa_1's
       B to SUM fall 2167 ps, against 417, 511 and 1280 ps for the kit's
       and2_1, mux2_1 and fa_1. At tt_025C_1v80 the same arcs take 341, 358
       and 381 ps.
     - slow corner timing of every GDI cell
     - The restoring-stage study (R13) sized the restoring inverters and
       keepers. At commit 0d6d465 the slowest arcs at ss_n40C_1v60 are 1905,
       1727 and 1977 ps, 4.57, 1.93 and 1.39 times the kit cell's slowest arc
       at the same point (``python -m epilay.studies.kitpoint``). gdi_mux2_1 and
       gdi_eafa_1 meet the plan's 2 times. gdi_and2_1 has no target.
     - The tables in ``lib/epilay__ss_n40C_1v60.lib``, which sign-off's arcs
       check holds to ngspice, and the frontier of *Circuits*, section
       Restoring stage. The finding stays open for gdi_and2_1.

Swing study findings
--------------------

The first runs of the swing bench changed how it reads the static current,
and the swing-floor fault sits close to the floor by design. They are kept in
the same columns.

.. list-table::
   :header-rows: 1
   :widths: 10 28 12 25 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1 Trapezoidal integration rings in the supply current
     - The first deck ran with ngspice's default trapezoidal method. It read
       inv_1's VPWR current with A high at 84.7 nA at tt and 25 C, where the
       same point with Gear integration reads 278.9 pA.
     - static current wrong by 300 times
     - The deck sets ``method=gear``, ``abstol=1e-15`` and ``gmin=1e-15``.
     - ``tests/models/test_built.py``
       (``test_inv_1_static_current_against_liberty_leakage``, against the
       Liberty's leakage at one point).
   * - W2 A transient 50 ns after an edge is not yet static
     - Read from the stepped cell at the end of each vector, gdi_eafa_1's
       VPWR current at ss and -40 C was 412 pA at A B CIN = 101, while its
       operating point at that vector draws 0.018 pA. The rest was current
       still settling at the end of the 50 ns vector.
     - a crowbar current would be reported where none exists
     - The levels are read from the stepped cell, and the currents from a
       held copy of the cell at each vector, at its operating point.
       ``python -m epilay.models.swing check`` refuses a current figure that leaves
       out a vector or sums VPWR and VPB of different copies.
     - The same test, and ``tests/models/test_swing.py``
       (``test_current_leaving_out_a_vector_is_refused``,
       ``test_supply_current_of_crossed_copies_is_refused``).
   * - W3 VPWR alone is not the leakage at -40 C
     - At ss_n40C_1v60 inv_1 draws 0.0128 pA from VPWR, and its Liberty
       leakage over VDD is 0.218 pA. The rest comes from VPB.
     - a report that compares unlike figures
     - The bench also prints VPWR and VPB together, which matches the
       Liberty within 1 % at every corner.
     - The static current table of *Circuits*, section Swing study.
   * - W4 The swing-floor fault sits close to the floor
     - The planted gdi_and2_1 reads 94.78 % at tt and -40 C and 95.23 % at
       0 C, so a change of about 0.2 % of VDD in the generator's folding or
       in the kit's models would either hide the fault or make it fail at two
       temperatures.
     - the fault could stop being caught
     - None to the design. Sign-off plants the fault on every run, and
       ``make check`` prints its levels at all fifteen points, so a drift
       shows at once.
     - Sign-off's faults check (``swing_floor``).

Block findings
--------------

The first runs of the proving block through OpenROAD-flow-scripts changed
the library and the platform. They are kept in the same columns.

.. list-table::
   :header-rows: 1
   :widths: 10 28 12 25 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1 The flow needs a buffer cell
     - With inv_1, the three GDI cells and conb_1 alone, ABC's mapping in the
       flow's synthesis stopped ("ABC failed with status B", its Liberty
       reader could not find a buffer), and with a netlist mapped outside the
       flow, global placement and the resizer stopped with RSZ-0022 (no
       buffers found).
     - blocks the routed block
     - buf_2 becomes a library cell now, from its layout case, and is the
       flow's buffer and ABC's driver cell.
     - Sign-off's checks of buf_2 and its routed check, and
       ``tests/proof/test_platform.py`` (``test_flow_without_a_buffer_is_refused``).
   * - B2 The clock tree step needs a maximum slew
     - Clock tree synthesis stopped with CTS-0107 (no max slew found for the
       buffer), because the Liberty files gave no maximum transition.
     - blocks the routed block
     - The Liberty files give ``default_max_transition``, the end of the slew
       axis (1.5 ns).
     - ``tests/models/test_liberty.py`` (``test_max_transition_is_the_slew_axis_end``).
   * - B3 The KLayout technology's layer map is not applied
     - Streaming the routed DEF with the sky130hs KLayout technology put every
       wire and via on layers 1 to 12, datatype 0. Sign-off's drc passed,
       because neither deck reads those layers, and its lvs found 898 nets in
       the layout against 556 in the schematic.
     - a routed block with no wiring in its GDS
     - The platform names the kit's KLayout map file in ``GDS_LAYER_MAP``.
     - Sign-off's routed check (lvs, 1119 devices match).
   * - B4 The cell LEF puts VPB and VNB on well layers
     - The sky130hs technology LEF has no nwell or pwell layer, so OpenROAD
       warns ODB-0176 for every cell's well pins.
     - warnings only
     - None. The PDN ties VPB and VNB by name, and sign-off's lvs of the
       routed block matches.
     - The finding stays open.

Restoring-stage findings
------------------------

Finding R13 of the design review is taken here with what covers it.

.. list-table::
   :header-rows: 1
   :widths: 10 28 12 25 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13 Restoring stage
     - The first GDI cells paid 2.2 to 2.4 times the kit cell's energy of a
       cycle at tt and up to 5.1 times its slowest arc at ss_n40C_1v60. The
       template draws only L = 0.15 um, so a long keeper cannot be drawn, a
       series output stage would invert X and SUM, and gdi_eafa_1 stops at
       its router bound for many sizings.
     - blocks the plan's targets
     - ``make stages`` (outside CI) builds each sizing of the restoring
       inverter, the keeper (one to three stacked minimum pMOS) and the pass
       width with the generator, keeps it only within one site of the drawn
       cell and with every carried level margin at 100 mV or more, measures
       delay and energy at the datasheet point, and each cell takes the
       frontier point with the least product. The levels check takes a
       stacked keeper. The cells were rebuilt at their chosen points at
       commit 0d6d465. gdi_mux2_1 (2.23 times) and gdi_eafa_1 (2.18 times)
       still miss the energy target of 1.5 times and keep pending rows.
     - ``tests/studies/test_stages.py`` (dominance in both orders, a tie, a margin
       just under 100 mV refused, a candidate that does not build dropped
       with its reason, a missing section, and inv_1's load step against
       C V^2), ``tests/models/test_built.py``
       (``test_study_cycle_of_inv_1_against_liberty``, the study's measure on
       the extracted inv_1 against the Liberty), the frontier of *Circuits*,
       section Restoring stage, and the level check, characterisation and
       sign-off of the chosen points in CI.

Findings of the remaining row cells
-----------------------------------

Adding gdi_or2_1, gdi_mux2_2 and inv_4 to the library and to the block's
slice gave these findings.

.. list-table::
   :header-rows: 1
   :widths: 10 28 12 25 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1 A drive-2 output stage on a drive-1 restoring inverter
     - gdi_mux2_2 drawn as gdi_mux2_1 with the output stage doubled
       (restoring inverter Wn 0.785, Wp 0.42 um) took 1.185 times the A1 to X
       fall of gdi_mux2_1 at twice the load, at tt_025C_1v80. A restoring pMOS
       of 0.65 or 1.0 um moved the miss to the rise arcs (1.206 and 1.232
       times), because its switching point rose. The figures come from
       ``python -m epilay.models.characterise gdi_mux2_2 gdi_mux2_1`` at tt and
       ss_n40C_1v60 on each variant, runs made before commit 0f89668 whose
       Liberty was not kept.
     - misses the drive
     - The study sweeps the restoring inverter of a cell of drive 2 at twice
       the widths of a drive-1 cell (Wn 0.84, 1.3 or 1.57 um and Wp 0.84, 1.3
       or 2.0 um), so that the ratio, and with it the switching point, stays
       that of the drive-1 sweep.
     - ``tests/studies/test_kitpoint.py``
       (``test_mux2_2_at_twice_the_load_keeps_the_delay_of_mux2_1``) on the
       committed Liberty, and ``tests/studies/test_stages.py``
       (``test_drive_2_sweeps_twice_the_restoring_widths``).
   * - N2 The drive check cannot tell drives apart at ss_n40C_1v60
     - In the Liberty of commit f56a2fb, each arc of gdi_mux2_1 at twice the
       load takes at most 1.121 times its delay at the load at ss_n40C_1v60,
       and at most 1.154 times at ss_125C_1v60. The degraded rise of the pass
       node takes most of each arc there, so gdi_mux2_1 would pass as its
       own drive-2 cell.
     - a check that cannot fail
     - The drive is held at tt_025C_1v80, arc by arc, where gdi_mux2_1 at
       twice the load takes up to 1.257 times its delay (A0 to X rising).
     - ``tests/studies/test_kitpoint.py``
       (``test_mux2_1_at_twice_the_load_is_refused``, and the limit on both
       sides and the worst arc in both orders on made-up tables).
   * - N3 The paper's gates were a table of terminals
     - The study of the basic GDI cell built the paper's AND, OR and MUX from
       a table in ``epilay/studies/levels.py`` of the signal that each terminal
       takes, so the circuits that the cell pages set beside the library's
       were not SPICE that a reader could simulate.
     - documentation
     - ``cells/gdi_paper.spice`` holds the six functions of the paper's
       Table 1 as subcircuits of ``gdi_cell`` with their bodies on VPB and
       VNB, and the study reads them with the netlist reader. Each is checked
       for one pMOS and one nMOS with a common gate and for its function at
       switch level.
     - ``tests/studies/test_levels.py`` (the terminals of AND, OR and MUX by hand,
       and five garbled subcircuits), and ``tests/models/test_built.py``
       (``test_study_levels_match_the_table_of_terminals``: all 540 levels
       within 1 mV of the table's study at commit f56a2fb).
   * - N4 A slice cell that the Liberty lacks
     - The slice in ``rtl/proof_top.v`` names its cells by hand. A misspelled
       name would reach the flow, and the flow's handling of it was not tried.
     - blocks the routed block
     - The platform elaborates the block's RTL in Yosys against the typical
       Liberty (``hierarchy -check``) before the flow runs, and stops with
       the instance and the cell it names.
     - ``tests/proof/test_platform.py`` (``test_misspelled_slice_cell_is_named``,
       a missing RTL file, RTL that does not parse, and the committed RTL
       against the committed Liberty).
   * - N5 A restored OR needs nine devices
     - The F2 form gives !G | N at its node, so an OR needs an inverter on A
       before the GDI cell, and the node needs two inversions after it, the
       restoring inverter and an output stage. gdi_or2_1 takes 7 sites
       against the 5 of or2_1.
     - misses the area goal
     - None within the rules. The cell page gives the measured reason, and
       the goals item stands open in ``signoff/pending``.
     - Sign-off's goals check.
   * - N6 An adder map that names a missing cell or maps too little
     - The flow maps the full adders that Yosys extracts through the file
       that ``ADDER_MAP_FILE`` names. A misspelled cell there, or a map that
       leaves some full adders (or the sum of one) as gates, would reach the
       flow and show only as an unknown cell or as a block that is larger
       than it should be.
     - blocks the routed block, or wastes area silently
     - The upper half is its own module, ``eahseta16_upper``. Before the flow
       runs, the platform synthesises it alone, extracts its full adders,
       maps them through ``flow/cells_adders.v`` and stops when the map names
       a cell that the typical Liberty lacks, maps none, or leaves a full
       adder (three inputs, none constant) without an instance that drives
       both its sum and carry. The map is set only once the library holds
       gdi_fa_1.
     - ``tests/proof/test_platform.py`` (seven full adders mapped on the committed
       RTL against the cell's pins alone; a misspelled cell, a map of another
       cell type, a map that writes each sum back as gates, a missing and a
       garbled map; the map set only with gdi_fa_1).

Findings of the review of capacity, code layout, energy and the comparison block
--------------------------------------------------------------------------------

Findings R14 to R18 of the design review came from a later reading of the
router and placement code and of every committed layout. Each is taken here
with what covers it. A row whose part is not built yet names its entry in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 10 28 12 25 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14 Capacity count
     - A count that closes a step whenever any fixed shape or pad blocks it
       misses the steps a net may take over its own strap, gate-contact bar
       or access pad (9 open steps where 13 are usable at the cut over gate
       6 of gdi_eafa_1), and a net that its own rail or gate-line bar already
       joins across a cut would be counted as demand. Such an undercount
       would refuse routable attempts of dense cells.
     - sends a routable circuit to be redrawn
     - ``epilay/generator/capacity.py`` takes a cut at each gate line. Demand
       comes only from nets whose fixed li1 groups, grouped as the router
       groups them, lie on both sides with none reaching across. A step is
       open to a net unless another net's fixed shape or access pad comes
       within the router's spacing, or the net's own fixed shape holds the
       whole step. The crossing nets are matched to distinct open steps, and
       the nets that cross either gate line beside a contact column are
       matched to distinct tracks of that column, since a step holds the
       track at both its ends. At gate 6 of gdi_eafa_1, 13 steps are open to
       its four crossing nets.
     - ``tests/generator/test_capacity.py`` (the routes of the 11 committed
       layouts replayed through the check with none refused, the check's
       groups equal to the router's, 4 and 5 nets over 4 open steps, a rail
       and a gate-line bar, a net's own strap, another net's pad, two nets
       that compete for one step in both orders, the worst cut in both
       orders, and garbled and empty placements), and
       ``tests/generator/test_cases.py``, which replays the routes of every
       case that builds.
   * - R15 Capacity as a search cost
     - Ranking by capacity inside the order search would place and assign
       about 2,400 pairs for gdi_eafa_1 (about 106 s against 1.6 s), and the
       excess does not predict routing (gdi_eafa_1 routes only in the order
       with the least slack).
     - breaks the cells stage budget
     - The check judges complete contact and pin choices only, and a refused
       choice spends no path search. Orders that tie on the Euler rank go in
       order of the room that their best choice leaves at the tightest cut.
       A placement whose choices were all refused grows into its short cut
       first. The pin chooser checks the cuts before it fixes an output's
       pin and takes an outer track with an li1 patch where the preferred
       crossing would leave a cut short. All 11 committed cells rebuild byte
       for byte with the path searches that their descriptions record.
     - Sign-off's rebuilt check, ``test_work_counts_of_two_cells``, and the
       tests of ``tests/generator/test_capacity.py`` on a refusal that spends
       no path search, growth in both orders and into the short cut, ties
       in both orders and the output pin.
   * - R16 Energy with the input pin
     - Adding the Liberty ``capacitance`` of a GDI data input times V^2
       counts the falling edge's charge, which the cell's own VPWR supplies
       and internal energy already holds (gdi_mux2_1's A0: 3.43 fF on the
       rise, 8.85 fF on the fall), an error of about 17.6 fJ.
     - misstates every GDI cell's energy
     - The datasheets add V times the charge of the pin's rising edge,
       measured in the same bench and side state; the targets stay on
       internal energy.
     - Not built yet: ``brief:views:datasheets`` in ``signoff/pending``.
   * - R17 Code layout
     - The package had 31 modules in one folder; fourteen of them found the
       project's root from their own depth, so a deeper folder would break
       every path to ``build/``, ``cells/`` and ``lib/``, and the fold and
       Euler fault patches named the old file paths.
     - breaks the build and the planted faults once modules move
     - The modules stand in ``epilay/generator``, ``epilay/models``,
       ``epilay/studies`` and ``epilay/proof`` with ``cli``, ``library``,
       ``netlist``, ``rules``, ``tables`` and ``paths`` in ``epilay/``; one
       helper, ``epilay.paths.ROOT``, finds the root; the patches name
       ``epilay/generator/place.py`` and ``epilay/generator/euler.py``.
     - ``tests/test_imports.py`` (every module against the import rule and
       for cycles, and copies with one import from a later folder added,
       each named by module, line and target), sign-off's faults check
       (fold_contact and euler_merge still caught) and its rebuilt check.
   * - R18 Comparison block settings
     - The Epilay block buffers its ports and the kit run could not, and the
       constraint file sets no input transition or output load, so the kit's
       paths start from ideal inputs (2.98 against 2.47 ns).
     - misstates the comparison with the kit
     - Every comparison block runs with eahseta16 as top, port buffering
       off and one shared constraint file; the runs go outside CI as a make
       target whose committed report names the commit and run.
     - Not built yet: ``brief:block:kit_comparison`` in ``signoff/pending``.

Findings of the full adder
--------------------------

Work on gdi_fa_1 gave these findings. gdi_fa_1 is not a library cell yet,
so ``brief:cell:gdi_fa_1`` in ``signoff/pending`` stays open.

.. list-table::
   :header-rows: 1

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1 An inner restored node follows no output
     - In the full adder of ``tests/cases/layout/gdi_fa_xnor_1.spice`` the
       restoring inverter of the propagate node X drives XN, which selects
       and feeds the sum and carry pass pairs and drives no output stage. The
       level check took a node's intended level from the output that follows
       it, so it refused the cell.
     - blocks the level check of the full adder
     - A pass node that no output follows takes its intended level at each
       vector from the switch-level settle of the schematic, and a node that
       no path sets at some vector fails with the vector named.
     - ``tests/studies/test_levels.py``
       (``test_stages_of_a_full_adder_with_an_inner_node``, X against A xnor
       B at all 8 vectors, and ``test_inner_node_set_by_no_path_fails`` on
       ``tests/cases/levels/gdi_fa_open_1.spice``).
   * - F2 A slow supply tail never closes a window
     - A copy of the project in which the static mirror adder of
       ``tests/cases/layout/fa_mirror_1.spice`` stood as a library cell did
       not characterise: at tt_025C_1v80, A to COUT with B = 0 and CIN = 1,
       the supply current above its standing value fell only from 3.0 uA at
       a window of 0.42 ns to 19 nA at 3.3 ns, where its energy over the
       window was still 0.11 fJ against the 0.1 fJ that a settled window may
       leave, and the run stopped after its four windows.
     - would stop the characterisation of a static cell with such a tail
     - None yet. The GDI full adder's schematic, characterised in the same
       way without parasitics, settled at all three corners in 2997
       transients.
     - Open; no test holds it.

Findings of the driver bench
----------------------------

.. list-table::
   :header-rows: 1

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1 Keeper against the driving net
     - inv_1 held four pass-diffusion inputs near a third of VDD at 125 C.
     - breaks the swing floor
     - Keepers of two stacked pMOS; Liberty fanout_load and max_fanout.
     - Driver bench rows; ``doc/fanout.txt``.
   * - D2 Keeper current outside OpenSTA
     - A falling inv_1 net at its max_fanout of such inputs was far slower than OpenSTA's sum.
     - optimistic timing
     - Stated in the README, circuit pages and block page.
     - Pending row of the driver study.
