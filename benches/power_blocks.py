#!/usr/bin/env python3
"""power_blocks: the channel's supply power by block (command bench, no row reads it).

The power bench's conditions (100 uApp PRBS7, the clock running, the photodiode biased apart,
40 fF a side, the average over 0.5 to 2 ns), with each block's vdd pin of rx_open moved onto a net
of its own behind a 0 V ammeter. The blocks and their supply pins come from one walk of
cells/rx_channel.sp and the cells' port lists. Prints p_BLOCK_mw for each instance and p_mw,
their sum, which the power row's p_mw must equal (the wire capacitors draw no average current).
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rxbench  # noqa: E402

T_FROM, T_TO = 500e-12, 2000e-12


def split_supply(channel, netlist):
    """rx_open's text with each block's vdd port on vdd_INST, and the instance names."""
    cells = rxbench.subckts(netlist + "\n" + channel)
    out, insts, inside = [], [], False
    for raw in channel.splitlines():
        words = re.sub(r"\s+[;$].*", "", raw).split()
        if words[:2] == [".subckt", "rx_open"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0][0].lower() == "x":
            model = words[-1].lower()
            ports = [p.lower() for p in cells[model][0]]
            conns = words[1:-1]
            if len(conns) != len(ports) or conns[ports.index("vdd")] != "vdd":
                raise SystemExit(f"rx_open: {words[0]} does not take vdd on its vdd port")
            name = words[0][1:].lower()
            conns[ports.index("vdd")] = f"vdd_{name}"
            raw = " ".join([words[0]] + conns + [words[-1]])
            insts.append((name, model))
        out.append(raw)
    if not insts:
        raise SystemExit("no block found in rx_open")
    return "\n".join(out), insts


def main():
    env = rxbench.signoff_env()
    root = rxbench.HERE.parent
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    channel, insts = split_supply((root / "cells/rx_channel.sp").read_text(), netlist)
    # each block's ammeter sits inside rx_open: its supply nets become ports of the split copy
    head = re.search(r"(?m)^\.subckt rx_open .*$", channel)
    channel = channel[:head.end()] + "".join(f"\nVi_{n} vdd vdd_{n} 0" for n, _ in insts) + channel[head.end():]
    folder = Path(env["SIGNOFF_DIR"]) / "power_blocks"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "rx_channel_split.sp").write_text(channel)
    meas = [f"meas tran i_{n} avg i(v.xdut.xopen.vi_{n}) from={T_FROM:g} to={T_TO:g}" for n, _ in insts]
    deck = "\n".join([
        "* power by block (command bench)",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        ".include rx_channel_split.sp",
        f".include {rxbench.HERE}/photodiode.inc",
        f".include {rxbench.HERE}/clock.inc",
        f".include {rxbench.HERE}/vref.inc",
        f".include {rxbench.STIM}",
        ".param ipp=100e-6 ckph=0",
        "Vdd vdd 0 {vdd}",
        "Vpdb pdk 0 {vdd}",
        "Bctl ctl 0 V = {ipp} * v(bits)",
        "Xpd pdk pd ctl photodiode",
        rxbench.DUT,
        "Clp doutp 0 40f", "Cln doutn 0 40f",
        ".control",
        "save " + " ".join(f"i(v.xdut.xopen.vi_{n})" for n, _ in insts) + " v(vdd)",
        "tran 1p 2000p 0 2p",
        f"meas tran vdd_v avg v(vdd) from={T_FROM:g} to={T_TO:g}",
        *meas,
        "print vdd_v " + " ".join(f"i_{n}" for n, _ in insts),
        ".endc", ".end", ""])
    log = rxbench.ngspice(deck, folder, "power_blocks")
    got = dict(re.findall(r"(?m)^(\S+)\s*=\s*([-+0-9.eE]+)\s*$", log))
    vdd = float(got["vdd_v"])
    total = 0.0
    for n, model in insts:
        if f"i_{n}" not in got:
            raise SystemExit(f"no supply current measured for {n}")
        p = float(got[f"i_{n}"]) * vdd * 1e3
        total += p
        print(f"{n:6s} {model:12s} {p:8.2f} mW")
        print(f"p_{n}_mw = {p:.3f}")
    print(f"p_mw = {total:.3f}")


if __name__ == "__main__":
    main()
