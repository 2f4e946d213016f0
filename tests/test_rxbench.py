"""Known-answer cases for the chain benches' own parts: the PRBS7 source, the error counter
and eye, and the netlist walk of the npn13G2 scan."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import rxbench  # noqa: E402


def waveform(bits, delay_bits=3, amplitude=0.3, points_per_bit=20):
    """An ideal retimed output: each bit held a whole UI, delay_bits late."""
    t = np.arange((len(bits) + delay_bits + 2) * points_per_bit) * rxbench.UI / points_per_bit
    index = np.floor((t - rxbench.LEAD_T) / rxbench.UI).astype(int) - delay_bits
    level = np.array([bits[k] if 0 <= k < len(bits) else 0 for k in index])
    return t + 0.0, np.where(level == 1, amplitude, -amplitude)


def test_prbs7_is_maximal():
    bits = rxbench.prbs7()
    assert len(bits) == 127 and sum(bits) == 64
    text = "".join(map(str, bits * 2))
    assert "1" * 7 in text and "1" * 8 not in text
    assert "0" * 6 in text and "0" * 7 not in text


def test_clean_output_has_no_error():
    seq = rxbench.sequence()
    t, v = waveform(seq, delay_bits=3)
    errors, latency, _, margin = rxbench.count_errors(t, v)
    assert (errors, latency) == (0, 3)
    assert margin == pytest.approx(0.3)


def test_flipped_bits_are_counted():
    seq = list(rxbench.sequence())
    for n in (rxbench.PRE + 5, rxbench.PRE + 60, rxbench.PRE + 100):
        seq[n] ^= 1
    t, v = waveform(seq, delay_bits=2)
    assert rxbench.count_errors(t, v)[0] == 3


def test_swapped_polarity_fails():
    t, v = waveform(rxbench.sequence(), delay_bits=4)
    assert rxbench.count_errors(t, -v)[0] >= 50


def test_bits_outside_the_window_do_not_count():
    seq = list(rxbench.sequence())
    seq[rxbench.PRE - 1] ^= 1
    seq[rxbench.PRE + 127] ^= 1
    t, v = waveform(seq, delay_bits=2)
    assert rxbench.count_errors(t, v)[0] == 0


def test_eye_of_a_clean_signal():
    t, v = waveform(rxbench.sequence(), delay_bits=1)
    height, width = rxbench.eye(t, v)
    assert height == pytest.approx(0.6)
    # the test waveform switches in 1/20 UI by linear interpolation, so the open width is
    # a little short of a whole UI
    assert 0.85 * rxbench.UI <= width <= rxbench.UI


def test_short_wave_is_refused():
    t, v = waveform(rxbench.sequence()[:40])
    with pytest.raises(SystemExit):
        rxbench.count_errors(t, v)


def test_netlist_walk_finds_every_npn():
    text = """
.subckt leaf a b vdd gnd
XQ1 a b e1 gnd npn13G2 Nx=2 ; a
XR1 e1 gnd gnd rppd w=1e-6 l=2e-6
.ends leaf
.subckt top in out vdd gnd
X1 in n1 vdd gnd leaf
X2 n1 out vdd gnd leaf
XQ9 vdd in out gnd npn13G2 Nx=1
.ends top
"""
    found = list(rxbench.npn_terminals(text, "top", "xdut", ["pin", "pout", "vdd", "0"]))
    assert found == [
        ("xdut.x1.xq1", "pin", "xdut.n1", "xdut.x1.e1"),
        ("xdut.x2.xq1", "xdut.n1", "pout", "xdut.x2.e1"),
        ("xdut.xq9", "vdd", "pin", "pout"),
    ]
