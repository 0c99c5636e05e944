"""ngspice harness tests."""

import os
from pathlib import Path

import pytest

from epilay.models import ngspice
from epilay.paths import ROOT

CASES = ROOT / "tests" / "cases" / "ngspice"

# 50 % delay of the RC case: R C ln 2 after the step at 1 ns
RC_DELAY = 1e3 * 1e-12 * 0.6931


def deck(name):
    return (CASES / name).read_text().splitlines()


def session(folder, label="rc tt_025C_1v80"):
    return ngspice.Session(Path(folder), label)


# each runs in a fresh process, since a process holds one session

def rc_delay(folder):
    run = session(folder)
    run.load(deck("rc.sp"), "rc")
    run.command("tran 1p 5n", "step")
    return run.measure("meas tran delay trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1", "step"), os.getpid()


def rc_unmet(folder):
    run = session(folder)
    run.load(deck("rc.sp"), "rc")
    run.command("tran 1p 5n", "step")
    return run.measure("meas tran delay trig v(in) val=0.9 rise=1 targ v(out) val=2.5 rise=1", "unmet")


def load(arguments):
    folder, name = arguments
    session(folder).load(deck(name), name)


def twice(folder):
    run = session(folder)
    run.load(deck("rc.sp"), "rc")
    run.load(deck("rc.sp"), "again")


def in_pool(function, *tasks):
    return [result for _, result in ngspice.pool(function, list(tasks), jobs=2)]


def test_delay_against_hand_calculation(tmp_path):
    print("RC delay in ngspice against R C ln 2")
    (delay, _), = in_pool(rc_delay, tmp_path / "run")
    assert delay == pytest.approx(RC_DELAY, rel=0.02)


def test_same_point_twice_gives_the_same_figure(tmp_path):
    print("two sessions of the same deck, each in its own process")
    (first, one), (second, other) = in_pool(rc_delay, tmp_path / "one", tmp_path / "two")
    assert first == second
    assert one != other and os.getpid() not in (one, other)


def test_syntax_error_names_cell_and_bench(tmp_path):
    print("a deck with a syntax error fails with its cell and bench named")
    with pytest.raises(ngspice.SpiceError, match=r"rc tt_025C_1v80: syntax\.sp: ngspice refused the circuit"):
        in_pool(load, (tmp_path / "run", "syntax.sp"))


def test_missing_model_file_names_cell_and_bench(tmp_path):
    print("a missing model file fails with its cell, bench and path named")
    with pytest.raises(ngspice.SpiceError, match=r"rc tt_025C_1v80: nomodels\.sp: no model or netlist file /nonexistent/"):
        in_pool(load, (tmp_path / "run", "nomodels.sp"))


def test_unmet_measure_names_cell_and_bench(tmp_path):
    print("a measure that cannot be met fails with its cell and bench named")
    with pytest.raises(ngspice.SpiceError, match=r"rc tt_025C_1v80: unmet: "):
        in_pool(rc_unmet, tmp_path / "run")


def test_second_circuit_in_one_session_refused(tmp_path):
    print("a second circuit in one session is refused")
    with pytest.raises(ngspice.SpiceError, match="a second circuit in one session"):
        in_pool(twice, tmp_path / "run")


def test_missing_library_fails(tmp_path):
    print("a missing libngspice fails with its path named")
    with pytest.raises(ngspice.SpiceError, match="no ngspice library at /nonexistent"):
        ngspice.Session(tmp_path, "rc tt_025C_1v80", library=Path("/nonexistent/libngspice.so"))
    assert not ngspice._opened


def test_missing_pdk_root(monkeypatch):
    print("the models are not looked for without PDK_ROOT")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ngspice.SpiceError, match="PDK_ROOT is not set"):
        ngspice.model_file()
