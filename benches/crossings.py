#!/usr/bin/env python3
# ============================================================================
# crossings.py : short benches at the crossings of the ranges
# ============================================================================

import argparse
import pathlib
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

BENCHES = ["mult_dc", "int1_loop", "int2_loop", "bias_loop", "dac_op", "comp_delay", "startup",
           "idle"]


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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("benches", nargs="*", default=BENCHES)
    parser.add_argument("-j", type=int, default=2)
    parser.add_argument("--corner", default=",".join(name for name, *_ in CROSSINGS),
                        help="comma-separated crossings, all by default")
    parser.add_argument("--out", default="", help="folder under build/crossings for the runs")
    args = parser.parse_args()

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
