# Epilay

Epilay turns a hand-written SPICE subcircuit and a design-rule table into a finished SKY130 row cell. It folds and orders the transistors on a fixed template of 3.33 um height and 0.48 um sites, routes them on li1 and met1, and writes the cell's layout description (`layout/NAME.json`), its GDS (built, never committed) and its LEF (`lef/NAME.lef`). The library holds the gate-diffusion-input cells of the approximate-adder paper together with the plain cells that a routed block needs.

## Building

You need Python 3.11, the SKY130A PDK under `$PDK_ROOT`, and the tools Magic, Netgen, KLayout and ngspice.

| command | what it does |
| --- | --- |
| `make` | sets up `.venv` on first use and builds every cell that has a schematic into `build/` |
| `make check` | runs the unit tests, builds the cells, holds them to the template (`epilay check`), runs `signoff run signoff/epilay.toml` and prints `signoff/pending` |
| `make views` | copies the built layout descriptions and LEF files into `layout/` and `lef/` for commit |

A failed cell build removes that cell's old views from `build/`, so nothing stale is signed off.

## Sign-off

The project needs the `signoff` command, which judges every view: DRC in the KLayout deck and Magic's full rules, abutment, LVS with Magic and Netgen, extraction, LEF, originality against the kit, and later the models and the routed block. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason. That file also lists every cell, study and fault of the plan that is not built yet, under keys that start with `brief:`.

`signoff/epilay.limits.toml` is the specification's locked file and is never edited here.

## Adding a cell

1. Add the cell to `cells/library.yaml` with its ports in library order (inputs, VGND, VNB, VPB, VPWR, outputs), the function of each output, its drive, the nearest sky130_fd_sc_hd cell and its pass devices.
2. Write `cells/NAME.spice` with one `.subckt` whose ports match that order. Use sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8 and, for pass devices only, sky130_fd_pr__nfet_01v8_lvt, with W and L in um (`XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15`).
3. Run `make views`, add the cell and its port order to `signoff/epilay.toml`, and run `make check`.

The netlist reader rejects, with file and line, a device outside those three, an lvt device that is not a pass device, a size below the minimum or off the 5 nm grid, a width that cannot fold, a body off VPB or VNB, a floating gate, an unknown subcircuit and a port order that differs from the library.

## Layout

| file | content |
| --- | --- |
| `rules/sky130.yaml` | every width, spacing and enclosure the generator uses, with its kit rule name |
| `epilay/template.py` | the row template derived from the rule table (rows, n-well edge, poly contact tracks, rail contacts) |
| `epilay/fold.py`, `epilay/euler.py` | folding into fingers and Euler ordering per row and threshold type |
| `epilay/place.py`, `epilay/route.py` | diffusion, contacts and poly, then a grid router on li1 and met1 |
| `epilay/layout.py`, `epilay/gds.py`, `epilay/lef.py` | the layout description and the writers that read it |
| `epilay/check.py` | the template check for what sign-off does not judge |
