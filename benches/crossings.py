#!/usr/bin/env python3
# ============================================================================
# crossings.py : short benches at the crossings of the ranges
# ============================================================================

import argparse
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "dapwatt.toml"
OUTSIDE = ROOT / "benches" / "outside_ci.toml"
FOLDER = ROOT / "build" / "crossings"

# name, MOS process, supply, temperature, passive corner, dvdd
# The skewed processes take bcs passives: I_DAC does not move with the passive
# corner, so the smaller C1 and C2 of bcs give the larger integrator swing.
CROSSINGS = [
    ("slow_hot",           "ss", 3.0,  125, "wcs", 1.08),
    ("fast_cold",          "ff", 3.6,  -40, "bcs", 1.32),
    ("fast_hot_low",       "ff", 3.0,  125, "bcs", 1.08),
    ("ss_bcs",             "ss", 3.0,  -40, "bcs", 1.08),
    ("ff_wcs",             "ff", 3.6,  125, "wcs", 1.32),
    ("sf_cold_low",        "sf", 3.0,  -40, "bcs", 1.08),
    ("sf_hot_low",         "sf", 3.0,  125, "bcs", 1.08),
    ("sf_cold_high",       "sf", 3.6,  -40, "bcs", 1.32),
    ("sf_hot_high",        "sf", 3.6,  125, "bcs", 1.32),
    ("fs_cold_low",        "fs", 3.0,  -40, "bcs", 1.08),
    ("fs_hot_low",         "fs", 3.0,  125, "bcs", 1.08),
    ("fs_cold_high",       "fs", 3.6,  -40, "bcs", 1.32),
    ("fs_hot_high",        "fs", 3.6,  125, "bcs", 1.32),
    ("avdd_high_dvdd_low", "sf", 3.6,  -40, "bcs", 1.08),
    ("avdd_low_dvdd_high", "ss", 3.0,  -40, "wcs", 1.32),
]

BENCHES = ["mult_dc", "mult_sat", "int1_loop", "int2_loop", "bias_loop", "dac_op", "comp_delay", "startup",
           "idle"]


# bench, figure, words, least, greatest, digits
FIGURES = [
    ("mult_dc",    "deviation_pct",       "mult_dc deviation from k*x*y, % FS",        None,  1.5,   2),
    ("mult_dc",    "dac_mapping",         "mult_dc full-scale mapping",                0.679, 0.721, 3),
    ("mult_dc",    "k_ua_per_v2",         "mult_dc k, uA/V2",                          None,  None,  1),
    ("mult_sat",   "ma_overdrive_v",      "mult_sat M_A overdrive, V",                 0.12,  None,  3),
    ("mult_sat",   "ma_sat_margin_v",     "mult_sat M_A saturation margin, V",         0.025, None,  3),
    ("dac_op",     "i_dac_ua",            "dac_op I_DAC, uA",                          None,  None,  2),
    ("dac_op",     "i_dac_high_drop_pct", "dac_op current lost with outputs 0.3 V high, %", None, 1.0, 3),
    ("int1_loop",  "pm_deg",              "int1_loop phase margin, differential, deg", 55,    None,  1),
    ("int1_loop",  "cm_pm_deg",           "int1_loop phase margin, common mode, deg",  55,    None,  1),
    ("int2_loop",  "pm_deg",              "int2_loop phase margin, differential, deg", 55,    None,  1),
    ("int2_loop",  "cm_pm_deg",           "int2_loop phase margin, common mode, deg",  55,    None,  1),
    ("bias_loop",  "master_peak_gain",    "bias_loop largest abs(T) of the master loop", None, 0.5,  3),
    ("comp_delay", "delay_ns",            "comp_delay clock to q, ns",                 None,  50,    2),
    ("comp_delay", "decisions_ok",        "comp_delay decisions right",                1,     None,  0),
    ("startup",    "settle_us",           "startup settling time, us",                 None,  100,   1),
    ("startup",    "settled",             "startup settled",                           1,     None,  0),
    ("startup",    "bit_mean",            "startup bitstream mean",                    0.25,  0.45,  3),
    ("startup",    "unit_current_ua",     "startup unit current, uA",                  2.0,   None,  2),
    ("startup",    "power_mw",            "startup power, mW",                         None,  3.0,   2),
    ("startup",    "v1d_peak_v",          "startup largest abs(v1), V",                None,  None,  2),
    ("startup",    "v2d_peak_v",          "startup largest abs(v2), V",                None,  None,  2),
    ("idle",       "offset_pct",          "idle loop offset, % FS",                    -0.1,  0.1,   4),
]

FIGURE_LINE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def value(item):
    if isinstance(item, str):
        return '"' + item.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, list):
        return "[" + ", ".join(value(entry) for entry in item) + "]"
    return repr(item)


def configuration():
    """The design's configuration with the crossings as its only corners."""
    design = tomllib.loads(CONFIG.read_text())
    lines = ["# Written by benches/crossings.py; not a sign-off configuration.",
             'kind = "models"', 'kit = "ihp-sg13g2"', "[models]",
             'no_liberty = "crossing runs of the analog benches"']

    # netlists as the design simulates them
    # The merged key and the cells' layout and extracted keys must come along,
    # or the drawn leaves are not found and no bench runs.
    for table in ("vars", "spice", "library"):
        lines.append(f"[{table}]")
        lines += [f"{key} = {value(item)}" for key, item in design.get(table, {}).items()]
    for cell in design.get("cell", []):
        lines.append("[[cell]]")
        lines += [f"{key} = {value(item)}" for key, item in cell.items()]

    # corners
    for name, process, vdd, temp, passive, dvdd in CROSSINGS:
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}",
                  f"temp = {temp}", f'res = "{passive}"', f'cap = "{passive}"',
                  f'hbt = "{passive}"', f"params = {{ dvdd = {dvdd} }}"]

    # benches
    benches = design["bench"] + tomllib.loads(OUTSIDE.read_text())["bench"]
    for bench in benches:
        lines.append("[[bench]]")
        lines += [f"{key} = {value(item)}" for key, item in bench.items()]
    return "\n".join(lines) + "\n", {bench["name"] for bench in benches}


STOP_MARKS = ("timestep too small", "simulation(s) aborted", "simulation interrupted")


def printed(folder):
    """Every name = number line in the logs of one run folder, or None when
    a simulation there stopped, since its later lines hold stale values."""
    figures = {}
    for log in sorted(folder.glob("*.log")):
        text = log.read_text(errors="replace")
        if any(mark in text.lower() for mark in STOP_MARKS):
            return None
        for line in text.splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def limit_text(least, greatest):
    if least is not None and greatest is not None:
        return f"{least:g} to {greatest:g}"
    if least is not None:
        return f"at least {least:g}"
    if greatest is not None:
        return f"at most {greatest:g}"
    return "(none)"


def table(runs, names):
    """The record's table from the runs under one folder, as an RST list-table.

    A figure outside its row's limit is starred, a run folder without the
    figure reads 'stopped', and a bench not run reads 'not run'.
    """
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Figure"]
    lines += [f"     - {name}" for name in names] + ["     - Row limit"]
    missed = []
    for bench, figure, words, least, greatest, digits in FIGURES:
        cells = []
        for name in names:
            folder = runs / bench / "spec" / bench / name
            if not folder.is_dir():
                cells.append("not run")
                continue
            figures = printed(folder)
            found = None if figures is None else figures.get(figure)
            if found is None:
                cells.append("stopped")
                missed.append(f"{bench} {name}: no {figure}")
                continue
            text = f"{found:.{digits}f}"
            if (least is not None and found < least) or (greatest is not None and found > greatest):
                text += " *"
                missed.append(f"{bench} {name}: {figure} = {text[:-2]} against {limit_text(least, greatest)}")
            cells.append(text)
        lines += [f"   * - {words}"] + [f"     - {cell}" for cell in cells]
        lines.append(f"     - {limit_text(least, greatest)}")
    return "\n".join(lines) + "\n", missed


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("benches", nargs="*", default=BENCHES)
    parser.add_argument("-j", type=int, default=2)
    parser.add_argument("--corner", default=",".join(name for name, *_ in CROSSINGS),
                        help="comma-separated crossings, all by default")
    parser.add_argument("--out", default="", help="folder under build/crossings for the runs")
    parser.add_argument("--table", action="store_true",
                        help="print the record's table from the runs instead of running")
    args = parser.parse_args()

    if args.table:
        names = args.corner.split(",")
        text, missed = table(FOLDER / args.out, names)
        print(text)
        print("\n".join(missed), file=sys.stderr)
        return 0

    text, known = configuration()
    missing = [bench for bench in args.benches if bench not in known]
    if missing:
        sys.exit("crossings: no such bench: " + ", ".join(missing))
    names = {name for name, *_ in CROSSINGS}
    unknown = [name for name in args.corner.split(",") if name not in names]
    if unknown:
        sys.exit("crossings: no such crossing: " + ", ".join(unknown))
    FOLDER.mkdir(parents=True, exist_ok=True)
    path = FOLDER / "crossings.toml"
    path.write_text(text)

    status = 0
    runs = FOLDER / args.out
    runs.mkdir(parents=True, exist_ok=True)
    for bench in args.benches:
        result = subprocess.run(["signoff", "sim", str(path.relative_to(ROOT)), bench,
                                 "--corner", args.corner, "--samples", "0", "-j", str(args.j),
                                 "--out", str((runs / bench).relative_to(ROOT))],
                                cwd=ROOT, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (runs / f"{bench}.log").write_text(log)
        print(log, end="")
        status |= result.returncode
    return status


if __name__ == "__main__":
    sys.exit(main())
