#!/usr/bin/env python3
# ============================================================================
# decimator_bench.py : cocotb checks and reset test of the decimator
# ============================================================================

import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sinc3_decimator.sv"
TB = ROOT / "rtl" / "tb"
TOP = "sinc3_decimator"
TEST_MODULE = "sinc3_decimator_tb"
TESTS = ("sine_words", "full_scale_words", "words_after_reset", "chop_timing", "chop_low",
         "chopped_offset_words")
RESET_TB = TB / "sinc3_reset_tb.sv"
RESET_LINE = re.compile(r"^reset test: (\d+) of (\d+) samples, (\d+) unknown output bits$",
                        re.MULTILINE)


class BenchError(Exception):
    pass


def work_folder():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "decimator_bench").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def require_tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")


# ----------------------------------------------------------------------------
# cocotb bench
# ----------------------------------------------------------------------------

def test_outcomes(results):
    """{test name: passed} from cocotb's xUnit file."""
    if not results.is_file():
        raise BenchError(f"cocotb wrote no results file {results}")
    outcomes = {}
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        failed = any(case.find(tag) is not None for tag in ("failure", "error", "skipped"))
        outcomes[case.get("name")] = not failed
    return outcomes


def cocotb_failures(folder):
    """Failed checks of every test. A failed or missing test counts at least one."""
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed ({error})") from error

    build = folder / "cocotb"
    for stale in build.glob("*.checks.json"):
        stale.unlink()

    # the simulator's Python finds the test module and dapwatt through this path
    sys.path[:0] = [str(TB), str(ROOT)]
    runner = get_runner("icarus")
    try:
        runner.build(sources=[RTL], hdl_toplevel=TOP, build_dir=build, always=True,
                     timescale=("1ns", "1ps"), log_file=folder / "cocotb_build.log")
        results = runner.test(test_module=TEST_MODULE, hdl_toplevel=TOP, build_dir=build,
                              test_dir=build, seed=1, log_file=folder / "cocotb_test.log")
    except (RuntimeError, subprocess.SubprocessError, SystemExit) as error:
        raise BenchError(f"the cocotb run failed ({error}); see {folder}/cocotb_*.log") from error

    outcomes = test_outcomes(results)
    failures = 0
    for name in sorted(set(TESTS) | set(outcomes)):
        counts_file = build / f"{name}.checks.json"
        counts = json.loads(counts_file.read_text()) if counts_file.is_file() else {}
        checks, failed = counts.get("checks", 0), counts.get("failures", 0)
        if outcomes.get(name) and checks > 0:
            failures += failed
        else:
            failures += max(failed, 1)
    return failures


# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------

def run(command, folder, log):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}; see {folder / log}")
    return result.stdout


def reset_unknowns(folder):
    build = folder / "reset"
    build.mkdir(exist_ok=True)
    image = build / "reset.vvp"
    image.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-s", "sinc3_reset_tb", "-o", str(image), str(RTL), str(RESET_TB)],
        build, "iverilog.log")
    text = run(["vvp", "-n", str(image)], build, "vvp.log")

    found = RESET_LINE.findall(text)
    if len(found) != 1:
        raise BenchError("the reset test printed no count")
    samples, expected, unknowns = (int(value) for value in found[0])
    if expected == 0 or samples != expected:
        raise BenchError(f"the reset test read {samples} of {expected} samples")
    return unknowns


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def main():
    try:
        require_tools()
        folder = work_folder()
        figures = {"failures": cocotb_failures(folder), "reset_unknowns": reset_unknowns(folder)}
    except (BenchError, OSError, ValueError) as error:
        print(f"decimator_bench: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
