# Epilay

Epilay turns a hand-written SPICE subcircuit and a design-rule table into a finished SKY130 row cell. It folds and orders the transistors on a fixed template of 3.33 um height and 0.48 um sites, routes them on li1 and met1, and writes the cell's layout description (`layout/NAME.json`), its GDS (built, never committed) and its LEF (`lef/NAME.lef`). The library holds the gate-diffusion-input cells of the approximate-adder paper together with the plain cells that a routed block needs.

## Building

You need Python 3.11, the SKY130A PDK under `$PDK_ROOT`, and the tools Magic, Netgen, KLayout and ngspice.

| command | what it does |
| --- | --- |
| `make` | sets up `.venv` on first use, builds every cell that has a schematic into `build/` and characterises the signed-off cells (`make models`) |
| `make check` | runs the unit tests, the EAFA truth table and the level check, builds the cells, holds them to the template (`epilay check`), runs `make models` and `make routed`, runs `signoff run signoff/epilay.toml` and prints `signoff/pending` |
| `make models` | extracts the logic cells with `signoff extract`, characterises them at the three corners, writes `build/lib/epilay__CORNER.lib`, `build/verilog/NAME.v` and the driver deck, runs the swing bench (`python -m epilay.models.swing report`), and runs the tests that hold the new views to second simulations (`pytest -m built`) |
| `make levels` | runs the level study of the basic GDI cell and the level check of every drawn cell with pass devices in ngspice, and writes `build/levels/study.txt` and `build/levels/NAME.txt` |
| `make truth` | recomputes the EAFA truth table from the paper's Boolean expression, compares it row by row with the paper's Table 2 (`tests/fixtures/paper_table2.csv`) and with the SUM function in `cells/library.yaml`, and writes `build/study/eafa_truth.txt`; then `python -m epilay.studies.switch` evaluates every cell schematic at switch level over all its input rows against its functions in `cells/library.yaml` |
| `make views` | copies the built layout descriptions, LEF, Liberty and Verilog files and the swing and driver decks into `layout/`, `lef/`, `lib/`, `verilog/` and `benches/` for commit |
| `make block` | builds the views, assembles the OpenROAD platform under `build/platform/epilay` and places and routes the proving block into `build/block/6_final.odb` and `build/block/6_final.gds`; `make routed` does the same from views already built |
| `make stages` | runs the restoring-stage study of the GDI cells (outside CI) and writes its frontier to `build/stages/frontier.txt` |
| `make fanout` | runs the fanout study of every output that can be 0 on pass-diffusion inputs (outside CI) and writes `doc/fanout.txt` |
| `make cases` | builds the layout cases of `tests/cases/layout` into `build/cases/` and runs `signoff run --only drc,lvs,lef,abutment,original` on them in a scratch configuration (outside CI) |

A failed cell build removes that cell's old views from `build/`, so nothing stale is signed off.

## Package

The package is grouped by the step that its modules serve.

| folder | modules | what they do |
| --- | --- | --- |
| `epilay/` | `cli`, `library`, `netlist`, `rules`, `tables`, `paths` | the `epilay` command, the cell library, the schematic reader, the rule table, text tables and the project's root |
| `epilay/generator/` | `template`, `geometry`, `fold`, `euler`, `place`, `route`, `wells`, `layout`, `gds`, `lef`, `check` | the layout of each cell and its template check |
| `epilay/models/` | `ngspice`, `characterise`, `timing`, `liberty`, `verilog`, `swing`, `swing_deck`, `swing_check`, `swing_report`, `drivers` | characterisation, the Liberty and Verilog views, the swing bench and the driver bench |
| `epilay/studies/` | `levels`, `truth`, `switch`, `stages`, `taps`, `kitpoint`, `fanout` | the level study and check, the truth checks, the restoring-stage, tap and fanout studies and the kit comparison point |
| `epilay/proof/` | `platform`, `block`, `adder`, `gatesim`, `counts` | the OpenROAD platform, the routed block's report, the adder model, the gate-level run and the transistor counts |

A module imports from its own folder, from `epilay/` itself and from an earlier folder of the table, and only `cli.py` imports from every folder. `tests/test_imports.py` holds the package to that rule and to no import cycle. Every path into `build/`, `cells/` and `lib/` starts from `epilay.paths.ROOT`, which is the nearest folder above the package that holds `pyproject.toml` and `cells/`. The tests mirror the folders (`tests/generator/` and so on), and the tests of `epilay/` itself stand in `tests/`.

## Sign-off

The project needs the `signoff` command, which judges every view: DRC in the KLayout deck and Magic's full rules, abutment, LVS with Magic and Netgen, extraction, LEF, originality against the kit, and later the models and the routed block. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason. That file also lists every cell, study and fault of the plan that is not built yet, under keys that start with `brief:`.

`signoff/epilay.limits.toml` is the specification's locked file and is never edited here.

Sign-off also plants the generator's faults, each a patch in `tests/faults` that sign-off applies to a copy of the project before `make cells` rebuilds it, and each must turn a passing lvs item into a failing one. `fold_contact.patch` leaves the first rail diffusion that two fingers share without its contact, and `euler_merge.patch` runs two neighbouring strips of one threshold type together, so that two nets share a diffusion. Each patch says in its first lines that it is a deliberate test bug, and no switch in the product turns either bug on.

## Characterisation

Every logic cell is characterised on the netlist that `signoff extract` writes (`build/extracted/NAME.spice`), with the kit's models in `libs.tech/combined/sky130.lib.spice`, at three corners.

| corner | kit section | VDD | temperature | Liberty file |
| --- | --- | --- | --- | --- |
| tt_025C_1v80 | tt | 1.80 V | 25 C | `lib/epilay__tt_025C_1v80.lib` |
| ss_n40C_1v60 | ss | 1.60 V | -40 C | `lib/epilay__ss_n40C_1v60.lib` |
| ss_125C_1v60 | ss | 1.60 V | 125 C | `lib/epilay__ss_125C_1v60.lib` |

The logic cells use sign-off's default parasitics setting, `c` (capacitance only), which is what the extraction and sign-off's own simulation of the arcs use. A cell's wires are a few microns of li1 and met1, whose resistance is small beside that of the devices, and sign-off notes that C-only extraction ran 9 to 14 % faster than RC on a sky130 gate.

`epilay/models/ngspice.py` drives libngspice (`/usr/local/lib/libngspice.so`) through ctypes. One session is one fresh process for one cell at one corner: it loads the kit's models and the cell once and runs every bench by changing the sources and loads with `alter`. A second circuit is never loaded into a process, because each further load of the kit's models in one process takes longer than the last. The pool size is a count (`--jobs`, by default the number of cores), each session has its own folder under `build/models/CORNER/NAME/` with its log, and no run has a time limit. An ngspice error, a measure that is not met, a missing model or netlist file, or an output that never settles fails the run with the cell, corner and bench named. The level check runs its decks on the same harness.

`epilay/models/characterise.py` measures each cell as follows.

| figure | how |
| --- | --- |
| delay | 50 % of the input's straight ramp to the last 50 % crossing of the output; the input ramp's 20 to 80 % time is the table's slew |
| slew | 20 to 80 % of the output edge |
| side states | every state of the other inputs in which the input moves the output; each table keeps the slowest state at every point |
| tables | 7 input slews (10 ps to 1.5 ns) by 7 loads, 0.5 fF to 181 fF times the cell's drive; one transient gives the rise and the fall of a point |
| internal energy | energy drawn from VPWR and VPB during the edge beyond the standing current, less the load's C V^2 on a rising output; the mean over the side states |
| input pins | capacitance as charge over swing at 53 ps and the lightest load, the worst of every state and both edges; input energy where no output moves |
| leakage | power from every source at each input state, at gmin = 1e-15, with the outputs checked against the function; `cell_leakage_power` is their mean |
| max_capacitance | the last point of the load axis |
| fanout_load | 1 on an input pin that reaches the drain or source of a device in the cell's schematic (B of gdi_or2_1, A0 and A1 of the muxes), 0 on every other input |
| max_fanout | the bound of `max_fanout` in `cells/library.yaml` on each output that can be 0 (see Driver bench) |

Each window between two edges starts at the load's time constant through 60 kohm (at least 0.4 ns beyond the ramp) and doubles, up to four times, until every output is within 2 % of its rail and the supply current leaves less than 0.1 fJ to the tail. The longest window that an edge needed starts its next point. The Liberty files hold tap_1 and fill_1 as physical cells (`dont_use`, `dont_touch`). The Verilog models (`verilog/NAME.v`) hold the function of `cells/library.yaml` and a `specify` block whose delays are the typical Liberty's cell_rise and cell_fall at index 3 of both axes (0.122 ns, 9.5 fF for a drive-1 cell). The tie cell conb_1 has no inputs, so its Liberty cell has no arcs and a single leakage state without a `when`, and its model assigns the constants with no `specify` block. Both are regenerated from the extraction on every build, and sign-off compares the committed files with the rebuilt ones.

`tests/models/test_built.py` runs after the characterisation and holds what sign-off does not simulate again to second simulations: the rise and the fall energy of inv_1 at one point each against a plain ngspice deck with integrals of the supply current, a leakage state of gdi_eafa_1 that sign-off did not pick against a plain operating point, the leakage of conb_1, which sign-off does not simulate, against a plain operating point at each corner, each specify delay against the table entry it names, every max_capacitance against its load axis, and one point of inv_1 run again in a fresh session against the committed table.

Sign-off plants one schematic fault in the characterised views: `eafa_ab_swap.patch` swaps A and B on every device of gdi_eafa_1 and leaves its `.subckt` line, so the layout and lvs follow the patched schematic and only `logic:gdi_eafa_1` can catch it.

## Swing bench

`benches/swing.sp` is a plain ngspice deck, written by `python -m epilay.models.swing deck` from `cells/library.yaml` and the cells of `signoff/epilay.toml`, and sign-off compares it with the rebuilt one. It steps every drawn logic cell through all its input vectors (conb_1, which has no inputs, has one), 50 ns each, with four inv_1 inputs on each output, and reads each output 0.1 ns before the next edge. It prints `CELL_high_pct`, the lowest level of an output that the function says is 1, and `CELL_low_pct`, the highest level of one that it says is 0, both in % of VDD. Sign-off's spec check runs the deck on the extracted netlists at each corner and at -40, 0, 25, 85 and 125 C and holds those figures to the specification's floor (at least 95 % and at most 5 %).

The same deck holds a copy of each cell at every vector, with its inputs tied to the rails and VPWR on its own source, and prints `CELL_ivpwr_pa`, the greatest current from VPWR at the operating point over all vectors. An output that is held at its level only against a crowbar current shows there. The deck uses Gear integration, because the trapezoidal method left ringing of tens of nA in the supply currents, and gmin = 1e-15 as the characterisation's leakage does.

`python -m epilay.models.swing check` reads the deck back and refuses it when a drawn cell is missing, when a cell's levels or currents do not cover every input vector, when a figure takes other levels than its own, when the pA scale of a current figure does not cover the whole of its expression, or when it prints a level figure that no row of the specification reads. It lists cells that the deck drives but no row names. `python -m epilay.models.swing report` runs `signoff sim signoff/epilay.toml swing`, reads every run that it leaves under `build/signoff/epilay.sim.swing/spec/swing/`, checks the levels against `values.csv` there, and writes the tables of `doc/circuits.rst` to `build/swing/report.txt`, with the Liberty's leakage beside each static current. `python -m epilay.models.swing fault` prints the planted cell's levels from the last sign-off run's fault copy.

Sign-off plants one fault for the swing rows: `swing_floor.patch` adds a bleeder of three always-on nMOS from X to VGND in gdi_and2_1 and widens its output pMOS to 3.5 um. The high level of X then falls just under 95 % at tt and -40 C alone, and `spec:swing_high_gdi_and2_1` must fail.

## Driver bench

Some inputs of the GDI cells reach the diffusion of a pass device instead of a gate (B of gdi_or2_1, A0 and A1 of gdi_mux2_1 and gdi_mux2_2). The cell that drives such a pin pulls the pass node low through the pass device against the node's keeper, so it must sink the keeper's current, and it must do so for every such pin on its net. Against keepers of one minimum pMOS, inv_1 can pull only three such pins low at 125 C, so the keepers of these three cells are stacks of two minimum pMOS, and the Liberty files bound the count of such pins on a net: each such pin has `fanout_load : 1`, every other input `fanout_load : 0`, and each output that can be 0 has the `max_fanout` below. OpenSTA reports a net past the bound as a max fanout violation, and OpenROAD's `repair_design`, which the flow runs after placement and again after global routing, buffers it. Yosys does not read the bound, so a synthesised netlist may hold such a net until the flow repairs it, and `python -m epilay.proof.block` fails when OpenSTA finds the routed block past a bound.

| output | max_fanout |
| --- | --- |
| inv_1 Y | 7 |
| inv_4 Y | 28 |
| buf_2 X | 14 |
| gdi_and2_1 X | 8 |
| gdi_or2_1 X | 7 |
| gdi_mux2_1 X | 7 |
| gdi_mux2_2 X | 14 |
| gdi_eafa_1 SUM | 8 |
| conb_1 LO | 4 |

Each such pin is given in the Liberty as a capacitance alone, but its keeper draws current from the net until the pass node falls, so OpenSTA's delay through a falling net of such pins is optimistic, and far more so near the bound.

The output HI of conb_1 is never 0 and has no bound, because a net held high needs no current from its driver.

`benches/drivers.sp`, written by `python -m epilay.models.drivers deck`, puts each drawn logic cell's output that can be 0 on a net of these pins, as many as the Liberty files let a flow place there. The receivers are taken in turn from each cell's first such pin in library order, then each cell's second, with their other inputs held so that the output follows the net, and each output carries four inv_1 inputs. The count is the largest that keeps within the driver's `max_capacitance` and `max_fanout` with the `capacitance` and `fanout_load` of each receiver's pin, at the corner whose Liberty allows the most. The driver's output goes from 1 to 0 after 50 ns, and the net and every receiver's output are read 0.1 ns before the end of each 50 ns step. The LO of conb_1 holds 0 throughout, so its receivers start from a state of their other inputs that holds their outputs at 1 (A = 1 on gdi_or2_1, S and the other data input selecting a 1 on a mux) and step after 50 ns to the state in which they follow the net, which then pulls each pass node down against its keeper. The deck prints `CELL_high_pct` and `CELL_low_pct` over the net and the receivers of each driving cell, and the rows `drive_high_CELL` and `drive_low_CELL` of `signoff/epilay.toml` hold them to the swing floor at each corner and at -40, 25 and 125 C. `python -m epilay.models.drivers counts` prints the count on each driver.

The bounds come from the fanout study, `make fanout` (`python -m epilay.studies.fanout report`, outside CI), which writes `doc/fanout.txt`. It runs the extracted netlists at the kit sections tt, ss and ff, at 1.60 and 1.80 V and at -40, 25 and 125 C. At each of these 18 points it finds the most receivers of the bench's mix that the net and every receiver's output hold to the swing floor 50 ns after the driver's output falls, up to the count that the driver's `max_capacitance` allows. It then tries each kind of pin alone at the least of these counts, and searches lower where one misses. A driver's bound is the least count over every point and kind. The study then runs the driver bench itself at all 18 points. `tests/studies/test_fanout.py` holds `cells/library.yaml` and the committed Liberty files to the committed report, and requires the bench to hold at every point of it.

## Proving block

The block is the paper's 16-bit segmented adder. `rtl/eahseta16.v` instantiates the eight gdi_eafa_1 of the lower half, each taking the A of the bit below as its CIN, and a conb_1 whose LO is the CIN of bit 0. The upper half, the module `eahseta16_upper`, is written as behaviour: a 4-bit ripple part with A[7] as its carry in, then a 4-bit carry-select part. `rtl/proof_top.v` adds a slice that uses every row cell the adder leaves out (inv_1, inv_4, buf_2, gdi_and2_1, gdi_or2_1, gdi_mux2_1 and gdi_mux2_2), with each slice output on a port, because the flow's floorplan step removes logic that reaches no port. `epilay/proof/adder.py` is the bit-level model of the adder.

`python -m epilay.proof.platform` assembles the OpenROAD-flow-scripts platform `epilay` under `build/platform/epilay`. It takes the technology LEF, KLayout technology and RC settings of the flow's sky130hs platform in `$FLOW_HOME`, the kit's KLayout layer map from `$PDK_ROOT`, and the project's own site and cell LEF (merged into one file), typical Liberty, GDS, tapcell script and PDN script. The flow's files in `flow/` hold the PDN (met1 rails 0.48 um wide, as in the cells), the routing tracks of the template, the global routing layers, the design's settings and its constraints. A missing or unreadable view stops the assembly with the file named, and so does a Liberty file that holds no cell or misses one. Yosys then elaborates the block's RTL against the typical Liberty (`hierarchy -check`), so that a cell name in the RTL that the Liberty lacks stops the build with the instance and the name. Once the library holds gdi_fa_1, the platform also sets the flow's adder map, `flow/cells_adders.v`, which maps every full adder that Yosys extracts to gdi_fa_1 and writes half adders (a constant input) back as gates. Before the flow runs, the platform synthesises `eahseta16_upper` alone through it and stops when the map names a cell that the Liberty lacks, maps no full adder, or leaves one as gates; its tests find seven full adders in the upper half. gdi_fa_1 does not build yet, so the routed block does not use the map. The flow's cells are buf_2 as its buffer, conb_1 as its tie cell, tap_1 as tap and end cap, and fill_1 as filler.

The flow needs a buffer cell: its global placement and its resizer stop with RSZ-0022 (no buffers found) on a library without one, so buf_2 is a library cell already. Its clock tree step needs a maximum slew, which the Liberty files give as `default_max_transition`, the end of the slew axis (1.5 ns). The KLayout technology's own layer map is not applied when the flow streams its DEF to GDS, which put every wire on made-up layers, so the platform names the kit's map file in `GDS_LAYER_MAP`.

`scripts/block` runs the flow from an empty work folder (`build/block/work`), prints each step's time and copies the final database, GDS, netlist, constraints and SPEF to `build/block`. `python -m epilay.proof.block` then writes `build/block/report.txt` with the core area, the utilisation, the count of each cell and OpenSTA's worst path at each corner from the project's Liberty. `tests/proof/test_block_built.py` runs after the report. It holds the netlist's cell count and the utilisation to the flow's own figures, and each stage of the worst path at tt_025C_1v80 to a bilinear reading, by hand, of the Liberty table of its edge at the slew and load that OpenSTA reports. Sign-off's routed check reads the database and the GDS and holds the block to drc, lvs and the use of every row cell.

`python -m epilay.proof.gatesim` then runs the cocotb testbench `tb/test_proof_top.py` on the routed netlist in Icarus Verilog with the library's Verilog models. It applies all 65536 pairs of lower halves, each with an upper half and a slice input drawn from a fixed seed, and the all-zero and all-one operands, and compares every output bit with `epilay/proof/adder.py`. A mismatch prints the operands with the expected and simulated sums and fails the stage, and so does a netlist that is missing or whose ports differ from the model's. `python -m epilay.proof.adder` prints the block's MED and NMED over every lower-half pair, and `python -m epilay.proof.counts` the transistor counts of the GDI cells and of the routed block's parts. `doc/block.rst` sets them beside the paper's Tables 4, 5 and 7. cocotb is a pinned dependency, and `.ci/run` installs Icarus where it is missing.

`epilay/studies/taps.py` is the tap study, `python -m epilay.studies.taps` prints its table, and `doc/taps.rst` explains it. It models OpenROAD's tap pattern and the reach of the kit's latch-up rules, and the platform's tapcell script takes the distance it chooses.

## GDI cells

`cells/gdi_cell.spice` holds the basic GDI cell with the ports G, P, N and OUT and its bodies on VNB and VPB, as `gdi_cell` (standard pass nMOS) and `gdi_cell_lvt` (nfet_01v8_lvt). A schematic includes the file and sets the widths `wp` and `wn` in um on the instance (`XG A VPWR BN Y VNB VPB gdi_cell_lvt wn=0.65`). The reader names the flattened devices after the instance (`XG.MN`), and the pass devices are listed under those names in `cells/library.yaml`.

The library's GDI cells are gdi_and2_1 (X = A & B), gdi_or2_1 (X = A | B), gdi_mux2_1 and gdi_mux2_2 (X = S ? A1 : A0, the second with an output stage of drive 2) and gdi_eafa_1 (SUM of the paper's EAFA Design 1; its carry equals A, so the cell has no COUT pin). Every pass path is nMOS only, and each pass node is restored by a low-skewed inverter with a pMOS keeper.

`make levels` checks each restored pass node at schematic level: the degraded high level, the switching point of its restoring inverter and their margin, which must be 100 mV or more, the level to which the pass path pulls the node against its keeper, and the settled outputs at every input vector. It also runs the basic GDI cell in the six functions of the paper's Table 1, which `cells/gdi_paper.spice` holds as subcircuits (`gdi_and`, `gdi_or`, `gdi_mux` and so on) with their bodies on VPB and VNB, and writes the study's levels in full to `build/levels/study.json`. It runs the kit sections tt (1.80 V), ss, sf and fs (1.60 V) and ff (1.95 V), each at -40, 25 and 125 C, with nfet_01v8 and nfet_01v8_lvt as the pass device, and fails when a point of a drawn circuit misses at a section the library carries (tt, ss, ff and fs). Note that the kit's fs is slow nMOS and fast pMOS. `doc/circuits.rst` explains the figures and gives each cell's table.

The restoring stage of each GDI cell (restoring inverter widths, keeper, pass width) is sized by the study that `make stages` runs outside CI (`epilay/studies/stages.py`). It builds every sizing with the generator, keeps it only within one site of the drawn cell and with every carried level margin at 100 mV or more, measures the slowest arc at ss_n40C_1v60 and the energy of a cycle at tt_025C_1v80 at the datasheet point (slew 0.122 ns, load 9.52 fF times the drive) on the schematic, and writes the frontier to `build/stages/frontier.txt`. Each cell takes the frontier point with the least product of delay and energy, and `doc/circuits.rst` holds the frontier. `python -m epilay.studies.kitpoint CELL ...` sets a cell's energy of a cycle and slowest arc from the committed Liberty beside its nearest sky130_fd_sc_hd cell's at the same point. A unit test holds the drive of gdi_mux2_2 to gdi_mux2_1 there: at tt_025C_1v80 each arc of gdi_mux2_2 at twice the load must lie within 15 % of the same arc of gdi_mux2_1 at the single load. Sign-off's goals check holds each logic cell to the sites of its nearest kit cell.

## Adding a cell

1. Add the cell to `cells/library.yaml` with its ports in library order (inputs, VGND, VNB, VPB, VPWR, outputs), the function of each output, its drive, the nearest sky130_fd_sc_hd cell and its pass devices.
2. Write `cells/NAME.spice` with one `.subckt` whose ports match that order. Use sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8 and, for pass devices only, sky130_fd_pr__nfet_01v8_lvt, with W and L in um (`XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15`).
3. Add the cell, its port order and its area goal (the sites of its kit cell) to `signoff/epilay.toml`, and run `make views`.
4. A GDI cell gets a sweep in `epilay/studies/stages.py` and takes its restoring stage from `make stages`. A cell of drive 2 is swept at twice the restoring widths. A keeper on a node that an input pin reaches through a pass device has at least two devices.
5. Run `make fanout`, give each output that can be 0 the `max_fanout` of `doc/fanout.txt` in `cells/library.yaml`, and run `make views` again. A new input on pass diffusion joins the driver bench's mix, so every bound must be found again.
6. Instantiate the cell in the slice of `rtl/proof_top.v` with its output on a port of its own, add that output to `slice_outputs` in `epilay/proof/adder.py` and to the width of `SLICE_OUT` in `tb/test_proof_top.py`, and run `make check`.

The netlist reader rejects, with file and line, a device outside those three, an lvt device that is not a pass device, a size below the minimum or off the 5 nm grid, a width that cannot fold, a body off VPB or VNB, a floating gate, an unknown subcircuit and a port order that differs from the library. A finger is at most 0.785 um wide in the nMOS row, 0.65 um for an lvt nMOS and 1.055 um in the pMOS row, so an nMOS between 0.785 (0.65 for lvt) and 0.84 um is refused.

You can build cells from another library file and folder with `epilay --library FILE --schematics FOLDER --out FOLDER build [CELL ...]`, and check them the same way. Both commands fail when no cell is selected.

## Layout

| file | content |
| --- | --- |
| `rules/sky130.yaml` | every width, spacing and enclosure the generator uses, with its kit rule name |
| `epilay/generator/template.py` | the row template derived from the rule table (rows, n-well edge, poly contact tracks, rail contacts) |
| `epilay/generator/fold.py`, `epilay/generator/euler.py` | folding into fingers and Euler ordering per row and threshold type |
| `epilay/generator/place.py`, `epilay/generator/route.py` | diffusion, contacts and poly, then a grid router on li1 and met1 |
| `epilay/generator/wells.py` | the rails, wells, implants and taps of the template |
| `epilay/generator/layout.py`, `epilay/generator/gds.py`, `epilay/generator/lef.py` | the build of each cell, its layout description and the writers that read it |
| `epilay/generator/capacity.py` | the routing capacity check at the gate lines, made before any path search |
| `epilay/generator/check.py` | the template check for what sign-off does not judge |

### Poly contacts

Every gate is contacted between the rows, on li1 track 3 or 4. A gate with a free side (the cell edge, an empty column, or a neighbour that does not reach the band at that height) takes its contact in the contact column beside it, with a poly strap. Any other gate takes its contact on the gate line itself, with one li1 bar along its track that encloses the contact by li.5 on both sides and reaches the contact column on one side. Such a contact closes its own track in both flanking columns and leaves the other tracks open, so gates side by side take gate-line contacts on alternate tracks; a net that crosses the band at such a column goes over on met1. An upright li1 pad along the gate is an option too, at a cost, as it closes tracks 2 to 5 of both flanking columns. Diffusion contacts are packed away from the band and grown only towards the outer tracks, so that they clear a contact beside them.

The search takes the gate runs from left to right and lists assignments in order of cost: a gate-line contact, the upper track and an upright li1 pad each cost more, and so does a net that loses its last column in which both rows contact it. What a partial assignment leaves for the runs still to come is known by the options of the next two runs that its last two choices rule out, the crossing columns still open and the nets that lost theirs; choices that leave the same state are alike for the rest of the search, and only the cheapest two of each state go on. In a long run every contact far from its ends leaves the same state: in the `make cases` run of this change the 53-finger chain buf_1_3_8_16 needed 361 states, where the search had stopped at its bound of 20000 with none before. The search is bounded by a count of states (`CONTACT_SEARCH` in `epilay/generator/place.py`).

Pins are then fixed on li1 track crossings of their nets before routing, and the router keeps every met1 wire m1.2 clear of the met1 pad by which a block router reaches each pin. The router (`epilay/generator/route.py`) first routes each net alone on the fixed shapes, a quick test that fails at once, with the net named, when a net cannot be joined at all. Then it routes the nets in passes. In the first pass each net takes a path clear of the nets before it where one exists; where none does, it may come too close to their wires at a cost per step. After each pass the nets that came too close are torn up and routed again in the next pass, with that cost doubled and the grid places where they met dearer for good. A routing run ends when no two nets meet, after `ROUTER_PASSES` passes, or once `STALLED_PASSES` passes in a row bring no fewer clashes. Paths are A* searches over the grid, with the board's shapes sorted into bins so that a clearance test looks only at its neighbourhood.

Before any path search, each contact and pin choice goes through a capacity check (`epilay/generator/capacity.py`). The router's horizontal steps cross the gate lines, so a net whose fixed li1 lies on both sides of a gate line, with no one piece of it reaching across (as a rail or a gate-line contact bar does), needs a track step of its own there, on li1 or met1. A step is open to a net unless the fixed shapes or the access pad of another net come too close to it, so a net may run over its own contact strap, bar or pad. The nets that cross a gate line must be matched to distinct open steps, and the nets that cross either gate line beside a contact column must each hold a track of that column. A choice for which no such matching exists is refused at once, and the build names the cut, its nets and the steps open to them. The check uses the router's own grouping and spacing test, so it refuses only choices that the router could not join, and a test replays the routes of every committed layout and every layout case through it. It cannot promise a route, so a dense cell that passes it may still use up its path searches. The pin chooser runs the check before it fixes an output's pin, and where the preferred crossing would leave a cut short it takes an outer track instead, with an li1 patch if need be. Orders of equal Euler rank are placed in order of the room that their choices leave at the tightest cut, and a placement whose choices were all refused grows into its short cut first.

The router prefers li1, because in-cell met1 closes tracks that the block router needs: a met1 step costs several li1 steps, a vertical one most. Once one contact and pin choice routes with in-cell met1, up to four more (`MET1_TRIES` in `epilay/generator/layout.py`) are routed as well, and the one whose met1 touches the fewest tracks is kept. The tracks are listed under `met1_tracks` in the layout description.

When no order routes as it stands, the best order grows by one empty gate column, and the build prints where and why. Where no contact assignment exists, the column goes next to the run that could not be contacted. Where assignments exist but every one routed ends with nets too close, the router's clashes of the last pass are counted per grid column, and the column goes where they were thickest, else from the middle. The cell grows one column at a time, up to three (`GROW_COLUMNS`), trying up to sixteen places for each (`GROW_TRIES`) and keeping the placement that got furthest: one that routes, else the one with the fewest clashes, else the one whose contact search stuck furthest to the right. The column goes inside a strip where it must, and the diffusion runs on across it. An order that did not route while a wider one did grows too, by no more columns than keep it narrower.

A build's router path searches are bounded by the cell's size: 450 for each finger (`SEARCHES_PER_FINGER`), and never fewer than 4000 (`BUILD_SEARCHES_LEAST`). The best order's first placement may use a quarter of that bound, each further order a sixteenth and each grown placement a thirty-second. A placement that uses its share up without a route counts as congested and may grow. Once the build's own bound is used up, no further contact and pin choice is routed, and the build fails with the bound and the nets that still came too close.

Each build prints, for each cell, the order it kept, the states the contact search used, the contact and pin choices it tried (and how many the quick test and the capacity check refused), the router passes, the nets torn up and the path searches. All of these are counts, and a test holds two fixed cells to theirs, so that a change that multiplies the work shows. A search that stops at its bound says so, and a build whose search stops with no assignment fails with that reason.

### Ordering

Each row is covered by the fewest Euler trails per threshold type, and also by up to two more trails per row (`EXTRA_TRAILS` in `epilay/generator/euler.py`), each costing a diffusion break. A break may line up a gate that both rows share, or keep a net's places together where one long trail would scatter them: a four-high pMOS stack folded into two fingers a device, in one trail, nests its three inner nets around the output, and two trails keep them short for one column more. A strip grows with the last finger's gate first, so that the fingers of one gate net stay together where the cover allows.

Orders are ranked by the most shared gates in one column, then the fewest columns, then the least routing cost, then the most boundaries where both rows show one net. The routing cost, in half columns, is the span of each net's places (its gate columns and the diffusion boundaries it stands at), a poly contact and wire for each run of columns a gate net falls into beyond the first, and a net contacted in both rows with no column where both rows contact it; nets that drop to a rail count nothing. The search scores pairs of row arrangements within a count of alignment cells (`ALIGN_CELLS`), so a large cell scores fewer pairs.

The best order of each count of trails comes first in the list, before the rest by rank, because a break that costs a column may still save routing that the rank does not foresee. A cell of up to 32 fingers is placed from its first four orders, each once and ungrown, while the layout so far has in-cell met1 or one of the orders left has fewer columns, and the layout with the fewest sites, then the fewest met1 tracks, then the least met1 is kept; the routing cost does not foresee all that routing takes. When none of them routes as it stands, the orders are searched again with bounds five times wider (`WIDEN` in `epilay/generator/layout.py`: the arrangements listed per row and the pairs scored), and the new orders found are placed too, before any order grows.

### Threshold types

An lvt finger stands in a strip of its own, with an empty gate column between it and any standard finger (Magic's lvtn.3a and lvtn.3b). It is drawn from 0.37 um up, so that its lvtn, which encloses each gate by lvtn.4b, stays half of lvtn.2 inside the cell edge and meets no lvtn of a neighbour.

### Layout cases

`tests/cases/layout` holds static CMOS cells that the library does not carry, with their own library file: small gates, inverter and buffer chains of mixed drive from 14 to 53 fingers, a NAND whose A and B fingers interleave before an inverter of drive 4, two inverters of drive 8 in one cell, dense cells (three XOR2 whose pull-up and pull-down are each two separate series pairs, three three-input XOR of two such stages with their own inverters, a NOR4 of drive 2 whose pMOS stack folds, and an AOI22 of drive 2 folded in both rows), a 28-transistor mirror full adder, the first schematic of gdi_fa_1 (a full adder of three restored nMOS pass pairs) and two later ones (a 21-device full adder whose restored XNOR node selects sum and carry, and the same sum path with a static carry), none of which the generator can route yet, and a NAND2 whose A devices fold into three fingers beside unfolded B devices. Cells of many nets that span the cell stress the capacity check: a static four-input mux, a full adder of a three-input XOR and a mirror carry, the mirror full adder with drive-2 outputs, a half adder, a two-bit equality comparator and the XOR3 half of gdi_fa_1. `tests/generator/test_cases.py` builds each one, holds it to the template check and replays its routes through the capacity check. Cases that the generator cannot build yet are listed there with the reason, stay in the set, and must still fail as listed. `make cases` builds them into `build/cases` and takes every built case through sign-off drc, lvs, lef, abutment and original; it is not part of `make check`.
