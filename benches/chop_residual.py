#!/usr/bin/env python3
# ============================================================================
# chop_residual.py : chopped residual offset on the worst mismatch samples
# ============================================================================

import argparse
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from dapwatt import bitstream, measure, spice  # noqa: E402
from dapwatt import grid as multiplier_grid  # noqa: E402

BENCHES = spice.ROOT / "benches"
CHOSEN = spice.ROOT / "build" / "chop-residual" / "chosen.txt"

WORST_SAMPLES = 5
# first clock and count of the plain and the chopped window of
# chop_residual_tran.sp, two chop periods
WINDOWS = (20, 40, 61, 512)
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


# ----------------------------------------------------------------------------
# Choice of samples
# ----------------------------------------------------------------------------

def sample_figures(folder, bench):
    """{seed: {figure: value}} of every sample folder of one bench."""
    found = {}
    for path in sorted(pathlib.Path(folder).glob(f"spec/{bench}/tt_sample_*/*.log")):
        seed = int(path.parent.name.rsplit("_", 1)[1])
        values = {name: float(value) for name, value in FIGURE.findall(path.read_text())}
        found.setdefault(seed, {}).update(values)
    return found


def choose(folder):
    """The seeds of the samples with the largest |offset_pct| in mult_dc."""
    offsets = {seed: values["offset_pct"] for seed, values in sample_figures(folder, "mult_dc").items()
               if "offset_pct" in values}
    if len(offsets) < WORST_SAMPLES:
        raise measure.MeasureError(f"{folder}: {len(offsets)} samples with an offset, "
                                   f"fewer than {WORST_SAMPLES}")
    worst = sorted(offsets, key=lambda seed: (-abs(offsets[seed]), seed))[:WORST_SAMPLES]
    return {seed: offsets[seed] for seed in worst}


def read_chosen(path=CHOSEN):
    chosen = {}
    for line in pathlib.Path(path).read_text().splitlines():
        seed, offset = line.split()
        chosen[int(seed)] = float(offset)
    return chosen


# ----------------------------------------------------------------------------
# One sample
# ----------------------------------------------------------------------------

def figures():
    seed = int(spice.environment("SIGNOFF_SEED"))
    chosen = read_chosen()
    if seed not in chosen:
        return {"chosen": 0}

    dvdd = float(spice.environment("SIGNOFF_DVDD"))
    grid_figures = multiplier_grid.figures(spice.run_grid())
    if abs(grid_figures["offset_pct"] - chosen[seed]) > 1e-4:
        raise measure.MeasureError(f"sample {seed} gives a plain offset of {grid_figures['offset_pct']:.6g}% FS, "
                                   f"not the {chosen[seed]:.6g}% FS it was chosen for")
    gain = grid_figures["k_ua_per_v2"] * 1e-6
    i_dac, _ = spice.dac_current()
    c1 = spice.corner_c1()

    record = spice.chopped_record(BENCHES / "chop_residual_tran.sp", 0.0, 0.0, WINDOWS)
    loop = bitstream.chopped_figures(record["time"], record["v(bit)"], spice.c1_voltage(record),
                                     record["v(chop)"], WINDOWS, (0.0, 0.0), gain, i_dac, c1, dvdd)
    return {
        "chosen": 1,
        "multiplier_offset_pct": grid_figures["offset_pct"],
        "loop_plain_offset_pct": loop["plain_error_pct"],
        "residual_pct": loop["chopped_error_pct"],
        "residual_raw_pct": measure.error_pct(loop["chopped_mean"], 0.0, loop["fs_mean"]),
        "fs_mean": loop["fs_mean"],
    }


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def table(root):
    """The record's table from the runs under root: plain, the mult_dc and
    mult_chop samples, and chopped, the residual runs of the chosen ones."""
    root = pathlib.Path(root)
    chosen = read_chosen()
    static = sample_figures(root / "plain", "mult_chop")
    runs = sample_figures(root / "chopped", "residual")
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Sample", "     - Multiplier offset, plain", "     - Loop offset, plain window",
             "     - Static chopped offset", "     - Chopped residual"]
    for seed in sorted(chosen, key=lambda seed: -abs(chosen[seed])):
        values = dict(runs.get(seed, {}))
        if "chopped_offset_pct" not in static.get(seed, {}):
            raise measure.MeasureError(f"sample {seed} has no static chopped offset in {root / 'plain'}")
        values["chopped_static_offset_pct"] = static[seed]["chopped_offset_pct"]
        names = ("multiplier_offset_pct", "loop_plain_offset_pct", "chopped_static_offset_pct",
                 "residual_pct")
        if values.get("chosen") != 1 or any(name not in values for name in names):
            raise measure.MeasureError(f"sample {seed} gave no residual: see its command.log")
        lines += [f"   * - {seed}"] + [f"     - {values[name]:+.4f}% FS" for name in names]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--choose", metavar="FOLDER", help="write the chosen seeds from a mult_dc run")
    parser.add_argument("--table", metavar="FOLDER", help="print the record's table from the runs under FOLDER")
    arguments = parser.parse_args()
    if arguments.choose:
        chosen = spice.guarded("chop_residual", lambda: choose(arguments.choose))
        CHOSEN.parent.mkdir(parents=True, exist_ok=True)
        CHOSEN.write_text("".join(f"{seed} {offset:.8g}\n" for seed, offset in chosen.items()))
        print(CHOSEN.read_text(), end="")
    elif arguments.table:
        print(spice.guarded("chop_residual", lambda: table(arguments.table)))
    else:
        spice.report("residual", figures)


if __name__ == "__main__":
    main()
