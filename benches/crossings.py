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
CROSSINGS = [
    ("slow_hot",     "ss", 3.0, 125, "wcs", 1.08),
    ("fast_cold",    "ff", 3.6, -40, "bcs", 1.32),
    ("fast_hot_low", "ff", 3.0, 125, "bcs", 1.08),
    ("ss_bcs",       "ss", 3.0, -40, "bcs", 1.08),
    ("ff_wcs",       "ff", 3.6, 125, "wcs", 1.32),
]

BENCHES = ["mult_dc", "int1_loop", "int2_loop", "bias_loop", "dac_op", "comp_delay", "idle"]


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
             'no_liberty = "crossing runs of the analog benches"', "[spice]"]
    lines += [f"{key} = {value(item)}" for key, item in design.get("spice", {}).items()]
    lines.append("[library]")
    lines += [f"{key} = {value(item)}" for key, item in design["library"].items()]
    for name, process, vdd, temp, passive, dvdd in CROSSINGS:
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}",
                  f"temp = {temp}", f'res = "{passive}"', f'cap = "{passive}"',
                  f'hbt = "{passive}"', f"params = {{ dvdd = {dvdd} }}"]
    benches = design["bench"] + tomllib.loads(OUTSIDE.read_text())["bench"]
    for bench in benches:
        lines.append("[[bench]]")
        lines += [f"{key} = {value(item)}" for key, item in bench.items()]
    return "\n".join(lines) + "\n", {bench["name"] for bench in benches}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("benches", nargs="*", default=BENCHES)
    parser.add_argument("-j", type=int, default=2)
    args = parser.parse_args()

    text, known = configuration()
    missing = [bench for bench in args.benches if bench not in known]
    if missing:
        sys.exit("crossings: no such bench: " + ", ".join(missing))
    FOLDER.mkdir(parents=True, exist_ok=True)
    path = FOLDER / "crossings.toml"
    path.write_text(text)

    status = 0
    corners = ",".join(name for name, *_ in CROSSINGS)
    for bench in args.benches:
        result = subprocess.run(["signoff", "sim", str(path.relative_to(ROOT)), bench,
                                 "--corner", corners, "--samples", "0", "-j", str(args.j),
                                 "--out", str((FOLDER / bench).relative_to(ROOT))],
                                cwd=ROOT, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (FOLDER / f"{bench}.log").write_text(log)
        print(log, end="")
        status |= result.returncode
    return status


if __name__ == "__main__":
    sys.exit(main())
