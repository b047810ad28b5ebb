# ============================================================================
# test_chopper.py : switch resistance and edge figures of the choppers
# ============================================================================

import numpy as np
import pytest

from dapwatt import chopper, measure

VDD = 3.3
DVDD = 1.2


# ----------------------------------------------------------------------------
# Switch resistance
# ----------------------------------------------------------------------------

def sweep(largest_in=180.0, largest_out=210.0):
    phase = np.repeat([0.0, 1.0], chopper.SWITCH_POINTS)
    ramp = np.linspace(0.8, 1.0, 2 * chopper.SWITCH_POINTS)
    return {"phase": phase, "r_cyp": largest_in * ramp, "r_cyn": 0.9 * largest_in * ramp,
            "r_outp": 0.9 * largest_out * ramp, "r_outn": largest_out * ramp}


def test_switch_figures_take_the_largest_of_each_chopper():
    figures = chopper.switch_figures(sweep())
    assert figures["ron_in_max_ohm"] == pytest.approx(180.0)
    assert figures["ron_out_max_ohm"] == pytest.approx(210.0)
    assert figures["ron_max_ohm"] == pytest.approx(210.0)


def test_switch_figures_follow_one_doubled_switch():
    values = sweep()
    values["r_cyn"][3] = 2 * 180.0
    assert chopper.switch_figures(values)["ron_max_ohm"] == pytest.approx(360.0)


def test_switch_figures_refuse_a_missing_state_or_a_negative_reading():
    values = sweep()
    values["phase"][-1] = 0.0
    with pytest.raises(measure.MeasureError):
        chopper.switch_figures(values)
    values = sweep()
    values["r_outp"][0] = -values["r_outp"][0]
    with pytest.raises(measure.MeasureError):
        chopper.switch_figures(values)


# ----------------------------------------------------------------------------
# Chop edges
# ----------------------------------------------------------------------------

def ramp(time, start, stop, low, high):
    """low before start, high after stop, straight between."""
    return low + (high - low) * np.clip((time - start) / (stop - start), 0.0, 1.0)


def edge_record(make=1e-9, brk=3e-9, pulse_fc=(0.5, 0.3)):
    """chop up at 0.2 us and down at 1.2 us. The closing gate falls from VDD
    to 0 over 2 ns starting make after the chop edge, the opening gate rises
    over 2 ns starting brk after it, and each 2.0 V source takes a pulse of
    charge after each edge on top of the steady -10 uA of its sink."""
    time = np.arange(0.0, 1.8e-6, 0.1e-9)
    chop = ramp(time, 0.2e-6, 0.201e-6, 0.0, DVDD) - ramp(time, 1.2e-6, 1.201e-6, 0.0, DVDD)
    gb = ramp(time, 0.2e-6 + make, 0.2e-6 + make + 2e-9, VDD, 0.0) \
        + ramp(time, 1.2e-6 + brk, 1.2e-6 + brk + 2e-9, 0.0, VDD)
    ga = ramp(time, 0.2e-6 + brk, 0.2e-6 + brk + 2e-9, 0.0, VDD) \
        - ramp(time, 1.2e-6 + make, 1.2e-6 + make + 2e-9, 0.0, VDD)
    currents = []
    for charge_fc in pulse_fc:
        pulse = np.zeros_like(time)
        for edge in (0.2e-6, 1.2e-6):
            pulse[(time >= edge + 10e-9) & (time < edge + 20e-9)] = charge_fc * 1e-15 / 10e-9
        currents.append(pulse - chopper.SINK_A)
    return {"time": time, "v(dvdd)": np.full_like(time, DVDD), "v(chop)": chop,
            "v(ga)": ga, "v(gb)": gb, "i(vvgp)": currents[0], "i(vvgn)": currents[1]}


def test_edge_figures_known_answer():
    figures = chopper.edge_figures(edge_record())
    # gates cross 1.0 V at 1.394 ns and 3.606 ns after the chop edge's midpoint
    # of 0.5 ns; the closing gate at make + 2 ns * (3.3 - 1.0) / 3.3
    closing = 1e-9 + 2e-9 * 2.3 / 3.3
    opening = 3e-9 + 2e-9 * 1.0 / 3.3
    assert figures["overlap_rise_ns"] == pytest.approx((opening - closing) * 1e9, abs=1e-3)
    assert figures["overlap_min_ns"] == pytest.approx((opening - closing) * 1e9, abs=1e-3)
    assert figures["delay_max_ns"] == pytest.approx((opening - 0.5e-9) * 1e9, abs=1e-3)
    assert figures["qdiff_rise_fc"] == pytest.approx(0.2, abs=1e-3)
    assert figures["qdiff_max_fc"] == pytest.approx(0.2, abs=1e-3)
    assert figures["qside_max_fc"] == pytest.approx(0.5, abs=1e-3)


def test_edge_figures_see_a_break_before_make_and_a_swapped_charge():
    figures = chopper.edge_figures(edge_record(make=3e-9, brk=1e-9))
    assert figures["overlap_min_ns"] < 0
    swapped = chopper.edge_figures(edge_record(pulse_fc=(0.3, 0.5)))
    assert swapped["qdiff_rise_fc"] == pytest.approx(-0.2, abs=1e-3)
    doubled = chopper.edge_figures(edge_record(pulse_fc=(1.0, 0.3)))
    assert doubled["qdiff_max_fc"] == pytest.approx(0.7, abs=1e-3)


def test_edge_figures_refuse_a_short_record():
    record = edge_record()
    short = record["time"] < 1.5e-6
    with pytest.raises(measure.MeasureError):
        chopper.edge_figures({name: values[short] for name, values in record.items()})
