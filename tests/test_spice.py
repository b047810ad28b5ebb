# ============================================================================
# test_spice.py : deck composition for command benches
# ============================================================================

import pathlib

import pytest

from dapwatt import spice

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
