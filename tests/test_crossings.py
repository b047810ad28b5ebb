# ============================================================================
# test_crossings.py : crossing configuration and record table
# ============================================================================

import importlib.util
import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("crossings", ROOT / "benches" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def test_configuration_keeps_the_drawn_leaves():
    text, benches = crossings.configuration()
    written = tomllib.loads(text)
    design = tomllib.loads((ROOT / "signoff" / "dapwatt.toml").read_text())
    assert written["vars"] == design["vars"]
    assert written["library"] == design["library"]
    assert written["cell"] == design["cell"]
    assert written["spice"] == design["spice"]
    assert {"startup", "idle", "mult_sat"} <= benches


def test_configuration_holds_every_crossing_alone():
    written = tomllib.loads(crossings.configuration()[0])
    names = [corner["name"] for corner in written["corner"]]
    assert names == [name for name, *_ in crossings.CROSSINGS]
    assert {corner["process"] for corner in written["corner"]} == {"ss", "ff", "sf", "fs"}
    for corner in written["corner"]:
        assert corner["res"] == corner["cap"] == corner["hbt"]
        assert corner["params"]["dvdd"] in (1.08, 1.32)


def run_folder(root, bench, corner, text):
    folder = root / bench / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_table_marks_misses_and_stops(tmp_path):
    run_folder(tmp_path, "startup", "met", "settle_us = 50.2\nsettled = 1\n")
    run_folder(tmp_path, "startup", "missed", "settle_us = 120.4\nsettled = 1\n")
    run_folder(tmp_path, "startup", "stopped",
               "settle_us = 40.0\ndoAnalyses: TRAN:  Timestep too small; time = 5e-05\n")
    text, missed = crossings.table(tmp_path, ["met", "missed", "stopped", "absent"])
    rows = text.split("   * - ")
    settle = next(row for row in rows if row.startswith("startup settling time"))
    assert "- 50.2\n" in settle
    assert "- 120.4 *\n" in settle
    assert "- stopped\n" in settle
    assert "- not run\n" in settle
    assert "startup missed: settle_us = 120.4 against at most 100" in missed
    assert "startup stopped: no settle_us" in missed
