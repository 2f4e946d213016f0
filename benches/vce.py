#!/usr/bin/env python3
"""vce: the largest Vce and Vbc in the channel

The largest collector-emitter voltage of every npn13G2 in the channel
(command bench). A transient at 1 mApp PRBS7 with the clock running, from the operating
point at the mean: the first 60 judged bits (the longest runs of ones and zeros are in them).
The photocurrent is the parameter ipp (A peak-to-peak; `--at ipp=...` sets SIGNOFF_IPP), 1 mApp
when unset, as the vce_max row runs it; the overload search raises it.
Lists each device's largest Vce and Vbc in the log; prints ipp_ua, vce_max_v and vbc_max_v.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rxbench  # noqa: E402

IPP_DEFAULT = 1e-3
BITS = 60


def photocurrent():
    """ipp from SIGNOFF_IPP (signoff's --at ipp=...), else the row's 1 mApp; a bad value stops the run."""
    text = os.environ.get("SIGNOFF_IPP")
    if text is None:
        return IPP_DEFAULT
    try:
        ipp = float(text)
    except ValueError:
        raise SystemExit(f"SIGNOFF_IPP={text!r} is not a number")
    if not 0 < ipp < 20e-3:
        raise SystemExit(f"SIGNOFF_IPP={ipp:g} A is outside 0 .. 20 mApp")
    return ipp


def main():
    ipp = photocurrent()
    env = rxbench.signoff_env()
    text = Path(env["SIGNOFF_NETLIST"]).read_text() + "\n" + (rxbench.HERE.parent / "cells/rx_channel.sp").read_text()
    ports = ["pd", "ckin_p", "ckin_n", "doutp", "doutn", "vref", "vdd", "0"]
    devices = list(rxbench.npn_terminals(text, "rx_channel", "xdut", ports))
    if not devices:
        raise SystemExit("no npn13G2 found in the channel")
    nodes = sorted({n for d in devices for n in d[1:] if n != "0"})
    stop = rxbench.LEAD_T + (rxbench.PRE + BITS) * rxbench.UI
    control = "\n".join([
        "save " + " ".join(f"v({n})" for n in nodes),
        f"tran 1p {stop * 1e12:.0f}p 0 2p",
        "set wr_singlescale", "set wr_vecnames",
        "wrdata vce_wave.txt " + " ".join(f"v({n})" for n in nodes)])
    folder = Path(env["SIGNOFF_DIR"]) / "vce"
    rxbench.ngspice(rxbench.chain_deck("", control, ipp, rxbench.centre_phase()), folder, "vce")
    w = rxbench.read_wave(folder / "vce_wave.txt")
    wave = {k.lower(): v for k, v in w.items()}

    def v(n):
        return np.zeros_like(wave["time"]) if n == "0" else wave[f"v({n})"]

    worst_ce, worst_bc = (None, -9), (None, -9)
    print(f"{'device':40s} {'Vce max':>8s} {'Vbc max':>8s}")
    for name, c, b, e in devices:
        vce, vbc = float(np.max(v(c) - v(e))), float(np.max(v(b) - v(c)))
        print(f"{name:40s} {vce:8.3f} {vbc:8.3f}")
        worst_ce = max(worst_ce, (name, vce), key=lambda x: x[1])
        worst_bc = max(worst_bc, (name, vbc), key=lambda x: x[1])
    print(f"{len(devices)} npn13G2; largest Vce at {worst_ce[0]}, largest Vbc at {worst_bc[0]}")
    print(f"ipp_ua = {ipp * 1e6:.1f}")
    print(f"vce_max_v = {worst_ce[1]:.4f}")
    print(f"vbc_max_v = {worst_bc[1]:.4f}")


if __name__ == "__main__":
    main()
