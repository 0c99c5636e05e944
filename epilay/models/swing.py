"""Swing bench command: writes, checks and reports the swing deck."""

from __future__ import annotations

import argparse
import json
import subprocess
import sys
import tomllib
from pathlib import Path

from .. import library
from . import timing
from ..paths import ROOT
from .swing_check import check_deck
from .swing_deck import BENCH, LOAD_CELL, SwingError, deck
from .swing_report import fault_report, margins, parse_runs, report, swing_faults, table, values_csv, worst_leakage


def drawn_cells(config: Path, specs: dict[str, library.CellSpec]) -> list[str]:
    """The logic cells of the sign-off file, which have a layout."""
    from .characterise import CharacteriseError, signed_cells

    try:
        cells = signed_cells(config)
    except CharacteriseError as error:
        raise SwingError(str(error)) from None
    unknown = [name for name in cells if name not in specs]
    if unknown:
        raise SwingError(f"{config}: not in the library: {', '.join(unknown)}")
    return [name for name in cells if specs[name].cls == "logic"]


def _limits(path: Path) -> dict:
    try:
        return tomllib.loads(path.read_text())
    except (FileNotFoundError, tomllib.TOMLDecodeError) as error:
        raise SwingError(f"{path}: {error}") from None


def main(argv=None) -> int:
    from . import liberty

    parser = argparse.ArgumentParser(prog="python -m epilay.models.swing")
    parser.add_argument("action", choices=("deck", "check", "report", "fault"))
    parser.add_argument("--config", default="signoff/epilay.toml")
    parser.add_argument("--limits", default="signoff/epilay.limits.toml")
    parser.add_argument("--library", default="cells/library.yaml")
    parser.add_argument("--deck", default="benches/swing.sp")
    parser.add_argument("--output", default=None, help="where deck writes (default: standard output)")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--build", default="build")
    arguments = parser.parse_args(argv)
    try:
        specs = library.load(ROOT / arguments.library)
        drawn = drawn_cells(ROOT / arguments.config, specs)

        # write the deck
        if arguments.action == "deck":
            text = deck([specs[name] for name in drawn], specs[LOAD_CELL])
            if arguments.output:
                Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
                Path(arguments.output).write_text(text)
            else:
                sys.stdout.write(text)
            return 0

        # levels of the cells planted with a swing fault in the last sign-off run
        if arguments.action == "fault":
            config = tomllib.loads((ROOT / arguments.config).read_text())
            faults = swing_faults(config)
            if not faults:
                raise SwingError(f"{arguments.config} has no fault that a swing row must catch")
            corners = list(timing.CORNERS)
            name = config.get("name", Path(arguments.config).stem)
            for fault, cell, level in faults:
                folder = ROOT / arguments.build / "signoff" / name / "faults" / fault / "run" / "spec" / BENCH
                text, _ = fault_report(fault, cell, level, parse_runs(folder), corners)
                sys.stdout.write(text)
            return 0

        # hold the committed deck to the library and the rows
        try:
            text = (ROOT / arguments.deck).read_text()
        except FileNotFoundError:
            raise SwingError(f"{arguments.deck}: no such deck") from None
        result = check_deck(text, specs, _limits(ROOT / arguments.limits), drawn)
        print(f"swing: {arguments.deck} drives {', '.join(result.cells)} through every input vector")
        if result.unnamed:
            print(f"swing: driven, but no row reads their levels: {', '.join(result.unnamed)}")
        if result.rowless:
            print(f"swing: rows of cells that the deck does not drive: {', '.join(result.rowless)}")
        if arguments.action == "check":
            return 0

        # run the bench at every corner and temperature, and report
        build = ROOT / arguments.build / "swing"
        build.mkdir(parents=True, exist_ok=True)
        command = [arguments.signoff, "sim", arguments.config, BENCH]
        print(f"swing: {' '.join(command)}", flush=True)
        run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (build / "sim.log").write_text(run.stdout + run.stderr)
        # rows of cells with no layout leave signoff sim with a non-zero exit, so only a missing figure fails here
        print(f"swing: signoff sim exited with {run.returncode}", flush=True)
        corners = [timing.Corner.named(name) for name in timing.CORNERS]
        spec = ROOT / arguments.build / "signoff" / "epilay.sim.swing" / "spec"
        result_table = table(parse_runs(spec / BENCH), drawn, [corner.name for corner in corners])

        # the levels must agree with the table that signoff sim left
        values = values_csv(spec / "values.csv")
        for cell, entry in result_table.items():
            for figure in ("high", "low"):
                for place, value in entry[f"{figure}_pct"].items():
                    corner, temp = place.split()
                    key = (f"swing_{figure}_{cell}", f"{corner} temp={temp}")
                    if key not in values:
                        raise SwingError(f"values.csv has no {key[0]} at {key[1]}")
                    if abs(values[key] - value) > 1e-3 * max(1.0, abs(value)):
                        raise SwingError(f"{key[0]} at {key[1]}: {values[key]} in values.csv, {value} printed")

        leakage = {}
        for corner in corners:
            lib = ROOT / arguments.build / "lib" / f"epilay__{corner.name}.lib"
            try:
                cells = liberty.read(lib.read_text())["cells"]
            except FileNotFoundError:
                raise SwingError(f"{lib}: not built") from None
            leakage[corner.name] = {cell: worst_leakage(cells[cell]) for cell in drawn}
        (build / "swing.json").write_text(json.dumps({cell: {key: value for key, value in entry.items()}
                                                      for cell, entry in result_table.items()}, indent=1))
        text = report(result_table, leakage, corners)
        (build / "report.txt").write_text(text)
        sys.stdout.write(text)
        for cell, entry in result_table.items():
            place, margin, side = margins(entry)
            print(f"swing: {cell} least margin {margin:.4f} % of VDD on the {side} level at {place} C")
    except (SwingError, library.LibraryError, liberty.LibertyError, timing.TimingError) as error:
        print(f"swing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
