# ============================================================================
# test_dac.py : DAC current figures of dac_op
# ============================================================================

import pytest

from dapwatt import dac
from dapwatt.measure import MeasureError

# ioutp and ioutn in A, as Voutp and Voutn take them
KNOWN = {
    "bit1": (5.0e-6, -4.9e-6),
    "bit0": (-4.9e-6, 5.0e-6),
    "high": (-4.899e-6, 4.999e-6),
}

# the operating points of dac_op at tt, nominal
DECK_TT = {
    "bit1": (5.0351674488e-06, -5.0335725354e-06),
    "bit0": (-5.0335725354e-06, 5.0351674488e-06),
    "high": (-5.0348119738e-06, 5.0342371518e-06),
}


def write_run(folder, states):
    for state, (ioutp, ioutn) in states.items():
        lines = [" avdd              ioutp             ioutn",
                 f" 3.3000000000e+00 {ioutp: .10e} {ioutn: .10e}"]
        (folder / dac.FILES[state]).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_known_currents(tmp_path):
    write_run(tmp_path, KNOWN)
    figures = dac.figures(tmp_path)
    assert figures == pytest.approx({
        "i_p_into_outp_bit1_ua": 5.0,
        "i_n_from_outn_bit1_ua": 4.9,
        "i_dac_bit1_ua":         9.9,
        "i_p_into_outn_bit0_ua": 5.0,
        "i_n_from_outp_bit0_ua": 4.9,
        "i_dac_bit0_ua":         -9.9,
        "i_dac_ua":              9.9,
        "i_dac_high_drop_pct":   0.2 / 9.9,
    }, rel=1e-9)
    assert list(figures) == ["i_p_into_outp_bit1_ua", "i_n_from_outn_bit1_ua", "i_dac_bit1_ua",
                             "i_p_into_outn_bit0_ua", "i_n_from_outp_bit0_ua", "i_dac_bit0_ua",
                             "i_dac_ua", "i_dac_high_drop_pct"]


def test_drop_keeps_magnitude_either_way():
    # a source that gains current with the outputs high reads as a loss too
    states = dict(KNOWN, high=(-4.901e-6, 5.001e-6))
    assert dac.currents(states)["i_dac_high_drop_pct"] == pytest.approx(0.2 / 9.9, rel=1e-9)


def test_deck_output_at_tt(tmp_path):
    # figures as printed, to six digits
    write_run(tmp_path, DECK_TT)
    printed = {name: f"{value:.6g}" for name, value in dac.figures(tmp_path).items()}
    assert printed == {
        "i_p_into_outp_bit1_ua": "5.03517",
        "i_n_from_outn_bit1_ua": "5.03357",
        "i_dac_bit1_ua":         "10.0687",
        "i_p_into_outn_bit0_ua": "5.03517",
        "i_n_from_outp_bit0_ua": "5.03357",
        "i_dac_bit0_ua":         "-10.0687",
        "i_dac_ua":              "10.0687",
        "i_dac_high_drop_pct":   "0.00307031",
    }


# ----------------------------------------------------------------------------
# Reversed currents
# ----------------------------------------------------------------------------

def test_swapped_bits_raise(tmp_path):
    write_run(tmp_path, dict(KNOWN, bit1=KNOWN["bit0"], bit0=KNOWN["bit1"]))
    with pytest.raises(MeasureError):
        dac.figures(tmp_path)


@pytest.mark.parametrize("state, currents", [
    ("bit1", (5.0e-6, 4.9e-6)),
    ("bit1", (-5.0e-6, -4.9e-6)),
    ("bit0", (4.9e-6, 5.0e-6)),
    ("bit0", (-4.9e-6, -5.0e-6)),
])
def test_one_reversed_half_raises(state, currents):
    with pytest.raises(MeasureError):
        dac.currents(dict(KNOWN, **{state: currents}))


# ----------------------------------------------------------------------------
# Missing and garbled files
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("state", list(dac.FILES))
def test_missing_file_raises(tmp_path, state):
    write_run(tmp_path, KNOWN)
    (tmp_path / dac.FILES[state]).unlink()
    with pytest.raises(MeasureError):
        dac.figures(tmp_path)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("ioutn", "iout"),
    lambda text: text.replace("e-06", "e-0x", 1),
    lambda text: text.replace("5.0000000000e-06", "nan"),
    lambda text: text + text.splitlines()[1] + "\n",
    lambda text: text.splitlines()[0] + "\n",
    lambda text: "",
])
def test_garbled_file_raises(tmp_path, damage):
    write_run(tmp_path, KNOWN)
    path = tmp_path / dac.FILES["bit1"]
    path.write_text(damage(path.read_text()))
    with pytest.raises(MeasureError):
        dac.figures(tmp_path)


def test_clear_removes_earlier_files(tmp_path):
    write_run(tmp_path, KNOWN)
    dac.clear(tmp_path)
    assert not list(tmp_path.glob("dac_op_*.dat"))
    with pytest.raises(MeasureError):
        dac.figures(tmp_path)
