# ============================================================================
# test_spice.py : deck composition for command benches
# ============================================================================

import pathlib

import numpy as np
import pytest

from dapwatt import measure, spice

CASES = pathlib.Path(__file__).parent / "cases"


@pytest.fixture
def corner(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=3.3\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def test_compose_orders_title_header_cells_parameters_body(corner):
    text = spice.compose(CASES / "compose_deck.sp", {"xa": 0.5, "yb": -0.25})
    lines = text.splitlines()
    assert lines[0] == "* compose_deck.sp : a deck for the composition test"
    assert lines.index(".param vdd=3.3") < lines.index(f".include {corner / 'cells.spice'}")
    assert lines.index(".param xa=0.5") < lines.index(".param yb=-0.25")
    assert f".include {spice.ROOT}/levels/dapwatt.spice" in lines
    assert lines.index(".param yb=-0.25") < lines.index("V1 a 0 {vdd}")
    assert "$ROOT" not in text


def test_compose_needs_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.compose(CASES / "compose_deck.sp")


def test_run_fails_on_ngspice_error(corner):
    deck = corner / "broken.sp"
    deck.write_text("* broken deck\nR1 a 0 1k\n.control\nlet x = nosuchvector\n.endc\n.end\n")
    (corner / "cells.spice").write_text("* no cells\n")
    with pytest.raises(spice.SimulationError):
        spice.run(deck, "broken")


# ----------------------------------------------------------------------------
# Stopped analyses and records
# ----------------------------------------------------------------------------

ABORTED_LOG = """\
Circuit: * idle_tran.sp : whole modulator at zero inputs
doAnalyses: TRAN:  Timestep too small; time = 4.40512e-05, timestep = 1.25e-22: trouble with node "xdut.clk"
tran simulation(s) aborted
Note: Simulation executed from .control section
"""


def test_aborted_log_raises():
    with pytest.raises(spice.SimulationError, match="Timestep too small"):
        spice.check_log(ABORTED_LOG)
    with pytest.raises(spice.SimulationError, match="aborted"):
        spice.check_log("tran simulation(s) aborted\n")
    spice.check_log("Note: Simulation executed from .control section\n")


def test_run_raises_on_aborted_transient_with_exit_zero(corner, monkeypatch):
    class Result:
        returncode = 0
        stdout = ABORTED_LOG
        stderr = ""

    monkeypatch.setattr(spice.subprocess, "run", lambda *args, **kwargs: Result())
    (corner / "cells.spice").write_text("* no cells\n")
    with pytest.raises(spice.SimulationError):
        spice.run(CASES / "compose_deck.sp", "aborted")


NAMES = ["v(bit)", "v(xdut.v1p)", "v(xdut.v1n)"]


def write_record(path, names, stop, step=1e-6):
    time = np.arange(0, stop + step / 2, step)
    columns = []
    for index, _ in enumerate(names):
        columns += [time, time * 0 + index + 1]
    header = " ".join(entry for name in names for entry in ("time", name))
    np.savetxt(path, np.column_stack(columns), header=header, comments="")


def test_record_loads_by_name(tmp_path):
    path = tmp_path / "run.dat"
    write_record(path, NAMES, 101e-6)
    record = spice.load_record(path, NAMES, 100.54e-6)
    assert record["v(xdut.v1p)"][0] == 2.0
    assert record["v(xdut.v1n)"][-1] == 3.0
    assert record["time"][-1] == pytest.approx(101e-6)


def test_cut_record_raises(tmp_path):
    path = tmp_path / "run.dat"
    write_record(path, NAMES, 100.5e-6, step=0.5e-6)
    with pytest.raises(spice.SimulationError, match="before"):
        spice.load_record(path, NAMES, 100.54e-6)


def test_swapped_columns_raise(tmp_path):
    path = tmp_path / "run.dat"
    write_record(path, ["v(bit)", "v(xdut.v1n)", "v(xdut.v1p)"], 101e-6)
    with pytest.raises(spice.SimulationError, match="columns"):
        spice.load_record(path, NAMES, 100.54e-6)


def test_headerless_or_garbled_record_raises(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("0 1 0 2 0 3\n1e-6 1 1e-6 2 1e-6 3\n")
    with pytest.raises(spice.SimulationError):
        spice.load_record(path, NAMES, 1e-6)
    with pytest.raises(OSError):
        spice.load_record(tmp_path / "missing.dat", NAMES, 1e-6)


def test_c1_voltage_adds_the_virtual_ground_step():
    # The output steps by -10 mV as the virtual ground steps by +10 mV: the
    # charge on C1 does not move.
    record = {"v(xdut.v1p)": np.array([1.60, 1.595]), "v(xdut.v1n)": np.array([1.40, 1.405]),
              "v(xdut.vgp)": np.array([2.000, 2.005]), "v(xdut.vgn)": np.array([2.000, 1.995])}
    assert spice.c1_voltage(record) == pytest.approx([0.2, 0.2])


def test_report_prints_figures(capsys):
    spice.report("bench", lambda: {"gain": 2.0, "offset_pct": -0.125})
    assert capsys.readouterr().out.splitlines() == ["gain = 2", "offset_pct = -0.125"]


def test_report_exits_on_a_failed_read(capsys):
    def broken():
        raise measure.MeasureError("record cut short")
    with pytest.raises(SystemExit) as stop:
        spice.report("bench", broken)
    assert stop.value.code == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "bench: record cut short" in captured.err
