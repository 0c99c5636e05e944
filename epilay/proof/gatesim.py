"""Gate-level simulation of the routed block in Icarus Verilog, driven by cocotb."""

from __future__ import annotations

import argparse
import re
import shutil
import sys
import time
from pathlib import Path
from ..paths import ROOT

TOP = "proof_top"
TESTBENCH = ROOT / "tb"
PORT = re.compile(r"^\s*(input|output|inout)\s+(?:wire\s+)?(?:\[(\d+):(\d+)\]\s*)?(\w+)\s*(?:[;,)]|$)", re.MULTILINE)


class GateSimError(Exception):
    pass


def ports(netlist: str, top: str = TOP) -> dict[str, int]:
    """Width of each port of the top module in a netlist with declarations in the module body."""
    match = re.search(rf"^\s*module\s+{top}\b(.*?)^\s*endmodule", netlist, re.MULTILINE | re.DOTALL)
    if not match:
        raise GateSimError(f"the netlist has no module {top}")
    found = {}
    for _, high, low, name in PORT.findall(match.group(1)):
        found[name] = abs(int(high) - int(low)) + 1 if high else 1
    if not found:
        raise GateSimError(f"module {top} declares no port")
    return found


def check_ports(netlist: str) -> None:
    sys.path.insert(0, str(TESTBENCH))
    try:
        from test_proof_top import PORTS
    finally:
        sys.path.remove(str(TESTBENCH))
    found = ports(netlist)
    if found != PORTS:
        missing = sorted(set(PORTS) - set(found))
        extra = sorted(set(found) - set(PORTS))
        wrong = sorted(name for name in set(found) & set(PORTS) if found[name] != PORTS[name])
        raise GateSimError(f"the netlist's ports differ from the model's: missing {missing or 'none'}, "
                           f"extra {extra or 'none'}, of another width {wrong or 'none'}")


def simulate(netlist: Path, models: list[Path], build: Path, pairs: int) -> None:
    """Run the testbench and raise unless every vector matched."""
    from cocotb_tools.runner import get_results, get_runner

    try:
        text = netlist.read_text()
    except FileNotFoundError:
        raise GateSimError(f"{netlist} is missing; run make block first") from None
    check_ports(text)
    if not models:
        raise GateSimError("no Verilog model of a cell was given")
    if shutil.which("iverilog") is None:
        raise GateSimError("Icarus Verilog (iverilog) is not on PATH")

    build.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=[netlist, *models], hdl_toplevel=TOP, build_dir=build, always=True,
                 timescale=("1ns", "1ps"), log_file=build / "build.log")
    results = build / "results.xml"
    results.unlink(missing_ok=True)

    # the runner leaves by SystemExit when a test fails, so the results file decides
    try:
        runner.test(hdl_toplevel=TOP, test_module="test_proof_top", test_dir=TESTBENCH, build_dir=build,
                    extra_env={"EPILAY_PAIRS": str(pairs)}, results_xml=str(results), log_file=build / "test.log")
    except SystemExit:
        pass
    if not results.is_file():
        raise GateSimError(f"the testbench wrote no results; see {build / 'test.log'}")
    tests, failed = get_results(results)

    # show the testbench's count and any mismatch it printed
    for line in (build / "test.log").read_text().splitlines():
        if "pairs applied" in line or " ERROR " in line:
            print(line.strip(), flush=True)
    if tests != 1 or failed:
        raise GateSimError(f"{failed} of {tests} testbench runs failed; see {build / 'test.log'}")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m epilay.proof.gatesim")
    parser.add_argument("--netlist", default="build/block/6_final.v")
    parser.add_argument("--models", nargs="*", default=None, help="cell models (default: verilog/*.v)")
    parser.add_argument("--build", default="build/gatesim")
    parser.add_argument("--pairs", type=int, default=65536, help="lower-half pairs, from the first")
    arguments = parser.parse_args(argv)
    models = [Path(path) for path in arguments.models] if arguments.models is not None \
        else sorted((ROOT / "verilog").glob("*.v"))
    start = time.perf_counter()
    try:
        if not 0 < arguments.pairs <= 65536:
            raise GateSimError(f"pairs must lie between 1 and 65536, not {arguments.pairs}")
        simulate(ROOT / arguments.netlist, models, ROOT / arguments.build, arguments.pairs)
    except GateSimError as error:
        print(f"gatesim: {error}", file=sys.stderr)
        return 1
    print(f"gatesim: {arguments.pairs} lower-half pairs and the all-zero and all-one operands match the model, "
          f"{time.perf_counter() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
