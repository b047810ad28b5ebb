#!/usr/bin/env python3
# ============================================================================
# decimator_flow.py : routed decimator, slack and violations
# ============================================================================

import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "decimator_flow"
RESULTS = WORK / "results" / "ihp-sg13g2" / "decimator" / "base"
REPORTS = WORK / "reports" / "ihp-sg13g2" / "decimator" / "base"

CORNERS = ["slow", "fast"]
TIMING_FIGURES = ["setup_slack_ns", "hold_slack_ns", "slew_violations",
                  "capacitance_violations", "fanout_violations"]
CHECK_FIGURES = ["antenna_nets", "final_drc"]
THREADS = "2"

# The platform deck's global density rules, and its coverage rules over
# 800 um by 800 um windows, judge a filled chip. The block is smaller than one
# window and carries no fill, so these are printed apart and not counted.
CHIP_DENSITY = re.compile(r"global\b.*\bdensity|chip area", re.I)


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------------

def run(command, log, env=None):
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, env=os.environ | (env or {}))
    if done.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"{command[0]} exited with {done.returncode}, see {log}:\n" + "\n".join(tail))
    return log.read_text(errors="replace")


def openroad(script, log, env):
    return run(["openroad", "-no_init", "-no_splash", "-threads", THREADS, "-exit", str(script)], log, env)


def read_figures(text, names, prefix=""):
    found = {}
    for name, value in re.findall(rf"(?m)^figure {prefix}(\w+) (\S+)$", text):
        found[name] = float(value)
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise FlowError(f"no figure {', '.join(missing)} in the {prefix or 'check'} report")
    return found


# ----------------------------------------------------------------------------
# Reports of the flow
# ----------------------------------------------------------------------------

def route_violations(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return len(re.findall(r"(?m)^\s*violation type:", path.read_text()))


def deck_violations(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    try:
        database = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise FlowError(f"{path} can't be read: {error}") from None
    categories, items = database.find("categories"), database.find("items")
    if categories is None or items is None:
        raise FlowError(f"{path} has no categories or items")

    described = {}
    for category in categories.iter("category"):
        described[category.findtext("name", "")] = category.findtext("description", "")
    if not described:
        raise FlowError(f"{path} lists no rules")

    counted = chip = 0
    for item in items.findall("item"):
        name = item.findtext("category", "").strip("'")
        if name not in described:
            raise FlowError(f"{path} has an item of the unknown rule {name}")
        if CHIP_DENSITY.search(described[name]):
            chip += 1
        else:
            counted += 1
    return counted, chip


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    for tool in ("openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on the PATH")

    # fresh run
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    run(["sh", str(FLOW / "decimator.sh"), str(WORK)], WORK / "flow.log")

    # timing, one corner a session
    timing = {}
    for corner in CORNERS:
        text = openroad(FLOW / "decimator" / "final_timing.tcl", WORK / f"timing_{corner}.log",
                        {"TIMING_CORNER": corner, "TIMING_RESULTS": str(RESULTS)})
        timing[corner] = read_figures(text, TIMING_FIGURES, f"{corner} ")

    # final layout
    text = openroad(FLOW / "decimator" / "final_checks.tcl", WORK / "final_checks.log",
                    {"CHECK_RESULTS": str(RESULTS)})
    checks = read_figures(text, CHECK_FIGURES)
    route = route_violations(REPORTS / "5_route_drc.rpt")
    deck, chip = deck_violations(REPORTS / "6_drc.lyrdb")

    electrical = sum(timing[corner][name] for corner in CORNERS
                     for name in ("slew_violations", "capacitance_violations", "fanout_violations"))
    counts = {
        "route_drc_violations": route,
        "final_drc_violations": int(checks["final_drc"]),
        "antenna_violations": int(checks["antenna_nets"]),
        "deck_drc_violations": deck,
        "electrical_violations": int(electrical),
    }

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {timing[corner]['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {timing[corner]['hold_slack_ns']:.4f}")
    for name, count in counts.items():
        print(f"{name} = {count}")
    print(f"chip_density_rules_open = {chip}")
    print(f"setup_slack_ns = {min(timing[corner]['setup_slack_ns'] for corner in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(timing[corner]['hold_slack_ns'] for corner in CORNERS):.4f}")
    print(f"violations = {sum(counts.values())}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"decimator_flow: {error}", file=sys.stderr)
        sys.exit(1)
