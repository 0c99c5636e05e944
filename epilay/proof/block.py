"""Report of the routed proving block: area, cells and OpenSTA's worst path at each corner."""

from __future__ import annotations

import argparse
import collections
import json
import re
import subprocess
import sys
from pathlib import Path

from ..models import timing
from ..paths import ROOT

TOP = "proof_top"
INSTANCE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_$]*)\s+(\\\S+\s|[A-Za-z_][A-Za-z0-9_$\[\]\.]*)\s*\(", re.MULTILINE)
ARRIVAL = re.compile(r"^\s*(-?[0-9.]+)\s+data arrival time\s*$", re.MULTILINE)
SLACK = re.compile(r"^\s*(-?[0-9.]+)\s+slack \((MET|VIOLATED)\)\s*$", re.MULTILINE)
FANOUT = re.compile(r"^\s*(\S+)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s+(?:-?[0-9.]+\s+)?\((MET|VIOLATED)\)\s*$")  # OpenSTA may leave the slack blank
KEYWORDS = {"module", "input", "output", "inout", "wire", "assign", "endmodule", "reg"}


class BlockError(Exception):
    pass


def cell_counts(netlist: str) -> dict[str, int]:
    """Instances of each cell in a flat structural netlist."""
    if not re.search(r"^\s*module\s", netlist, re.MULTILINE) or "endmodule" not in netlist:
        raise BlockError("the netlist holds no module")
    counts = collections.Counter(match.group(1) for match in INSTANCE.finditer(netlist)
                                 if match.group(1) not in KEYWORDS)
    if not counts:
        raise BlockError("the netlist holds no instance")
    return dict(sorted(counts.items()))


def worst_path(report: str) -> tuple[float, float]:
    """Data arrival time and slack of the worst path that OpenSTA reported, in ns."""
    # the path lists its arrival once, and the slack sum repeats it negated
    arrival = {abs(float(value)) for value in ARRIVAL.findall(report)}
    slack = SLACK.findall(report)
    if len(arrival) != 1 or len(slack) != 1:
        raise BlockError(f"expected one path in the timing report, found {len(arrival)} arrival times and "
                         f"{len(slack)} slack lines")
    return arrival.pop(), float(slack[0][0])


def worst_fanout(report: str) -> tuple[str, float, float]:
    """The pin nearest its max_fanout in OpenSTA's fanout check, with its limit and fanout; a
    violation, a missing section or a line that does not read fails."""
    _, found, rest = report.partition("max fanout")
    if not found:
        raise BlockError("the timing report has no max fanout section")
    rows = [line for line in rest.splitlines() if line.strip() and not line.startswith(("Pin", "---"))]
    if not rows:
        raise BlockError("the max fanout section names no pin")
    match = FANOUT.match(rows[0])
    if not match:
        raise BlockError(f"the max fanout section cannot be read: {rows[0].strip()}")
    pin, limit, fanout, verdict = match.groups()
    if verdict != "MET" or float(fanout) > float(limit):
        raise BlockError(f"{pin} drives a fanout load of {fanout}, more than its max_fanout of {limit}")
    return pin, float(limit), float(fanout)


def metrics(path: Path) -> dict[str, float]:
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise BlockError(f"{path}: the flow's final report is missing") from None
    except json.JSONDecodeError as error:
        raise BlockError(f"{path}: {error}") from None
    keys = {"core_area_um2": "finish__design__core__area", "die_area_um2": "finish__design__die__area",
            "instance_area_um2": "finish__design__instance__area",
            "utilisation": "finish__design__instance__utilization",
            "tap_cells": "finish__design__instance__count__class:tap_cell",
            "fill_cells": "finish__design__instance__count__class:fill_cell"}
    missing = [key for key in keys.values() if key not in data]
    if missing:
        raise BlockError(f"{path}: no {', '.join(missing)}")
    return {name: float(data[key]) for name, key in keys.items()}


def sta_script(corner: timing.Corner, build: Path) -> str:
    block = build / "block"
    return "\n".join([
        f"read_liberty {build / 'lib' / f'epilay__{corner.name}.lib'}",
        f"read_verilog {block / '6_final.v'}",
        f"link_design {TOP}",
        f"read_sdc {block / '6_final.sdc'}",
        f"read_spef {block / '6_final.spef'}",
        "report_checks -path_delay max -format full -digits 3",
        "report_check_types -max_fanout",
        "exit",
    ]) + "\n"


def run_sta(corner: timing.Corner, build: Path) -> str:
    for path in (build / "block" / name for name in ("6_final.v", "6_final.sdc", "6_final.spef")):
        if not path.is_file():
            raise BlockError(f"{path} is missing; run make block first")
    script = build / "block" / f"sta_{corner.name}.tcl"
    script.write_text(sta_script(corner, build))
    try:
        run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    except FileNotFoundError:
        raise BlockError("OpenSTA (sta) is not on PATH") from None
    (build / "block" / f"sta_{corner.name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^(Error|\[ERROR)", run.stdout + run.stderr, re.MULTILINE):
        raise BlockError(f"OpenSTA failed at {corner.name}; see build/block/sta_{corner.name}.log")
    return run.stdout


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m epilay.proof.block")
    parser.add_argument("--build", default="build")
    arguments = parser.parse_args(argv)
    build = ROOT / arguments.build
    try:
        figures = metrics(build / "block" / "work" / "logs" / "epilay" / TOP / "base" / "6_report.json")
        try:
            counts = cell_counts((build / "block" / "6_final.v").read_text())
        except FileNotFoundError:
            raise BlockError(f"{build / 'block' / '6_final.v'} is missing; run make block first") from None
        lines = [f"core area {figures['core_area_um2']:.1f} um2, die area {figures['die_area_um2']:.1f} um2, "
                 f"instances without fill {figures['instance_area_um2']:.1f} um2, utilisation {100 * figures['utilisation']:.1f} %",
                 "cells: " + ", ".join(f"{name} {count}" for name, count in counts.items())
                 + f", tap_1 {figures['tap_cells']:.0f}, fill_1 {figures['fill_cells']:.0f}"]
        for name in timing.CORNERS:
            report = run_sta(timing.Corner.named(name), build)
            arrival, slack = worst_path(report.split("max fanout")[0])
            pin, limit, fanout = worst_fanout(report)
            lines.append(f"worst path at {name}: {arrival:.3f} ns, slack {slack:.3f} ns; "
                         f"nearest its max_fanout: {pin}, {fanout:g} of {limit:g}")
    except (BlockError, timing.TimingError) as error:
        print(f"block: {error}", file=sys.stderr)
        return 1
    text = "\n".join(lines) + "\n"
    (build / "block" / "report.txt").write_text(text)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
