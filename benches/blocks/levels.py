#!/usr/bin/env python3
"""levels: Vce and Vbc of every npn in a block bench

Every npn13G2 of a block, at its bench's states (command bench).

    python3 benches/blocks/levels.py BLOCK      BLOCK: tia, gain_cell, bias_mirror, retimer_dc, retimer_tran

Each block keeps its bench's stimulus and conditions (its deck head below); the devices come from a walk of
$SIGNOFF_NETLIST (the extracted netlist of a drawn block), so every npn13G2 of the judged instances
is read across its own terminals, whatever the cell holds. Stand-ins and load cells in a head
are not judged. Prints the levels and supply currents of each state, the largest Vce and Vbc per
state and over all states (vce_max_v, vbc_max_v) and where they are; a table of every device goes
to the log. Exits non-zero when a simulation fails or a node or figure is missing.
"""
import math
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
import rxbench  # noqa: E402

# ---- tia: operating point at dark and at 1 mA photocurrent ----
# The mean pair's dark current (~47 uA at tt, a vcs sink, so it follows vref) is sunk from ref;
# a unit npn at vref/2.4k with its 300 ohm rppd stands in for bias_mirror; Vamm reads the cell's
# own supply (the stand-in's 0.5 mA and the photocurrent excluded).
TIA = """\
Iph vdd pdj dc 0 ac 0
Cj vdd pdj 100f
Rl vdd pdj 1G
Rs pdj pd 20
Cpad pd 0 50f
Vdd vdd 0 {vdd}
Iu vdd vcs {vref/2400}
XQb vcs vcs eb 0 npn13G2 Nx=1
XRb eb 0 0 rppd w=2e-6 l=2.06e-6
Vamm vdd vddc 0
X1 pd out ref vcs vddc 0 tia
Cl out 0 30f
Clr ref 0 30f
Isink ref 0 {47e-6*vref/1.2}
"""

# ---- gain_cell: one cell, loaded by a second, at input CM 2 Vbe (a diode stand-in of the TIA
# output) and at vdd - 0.75 V, balanced and overdriven. At 2 Vbe the higher input stays at 2 Vbe
# (the TIA output never rises above its dark level); lo_dark / lo_light are cell 1 at 1 mApp
# (out 2 Vbe .. 2 Vbe - 0.55 V with ref at 2 Vbe - 0.275 V). At vdd - 0.75 V, +-0.15 V a side.
GAIN_CELL = """\
Vdd vdd 0 {vdd}
Iu  vdd vcs {vref/2400}
XQb vcs vcs eb 0 npn13G2 Nx=1
XRb eb 0 0 rppd w=2e-6 l=2.1e-6
Id  vdd d2 1e-3
XQd2 d2 d2 d1 0 npn13G2 Nx=1
XQd1 d1 d1 0 0 npn13G2 Nx=1
Voff cm d2 dc 0
Vip ip cm dc 0
Vin in cm dc 0
Vm vdd vddc dc 0
X1 ip in g1p g1n vcs vddc 0 gain_cell
X2 g1p g1n limp limn vcs vdd 0 gain_cell
"""
# (case, input CM, ip, in): CM 'vbe2' is the diode stand-in, 'vddm' is vdd - 0.75 V
GAIN_CASES = [("a0", "vbe2", 0, 0), ("ap", "vbe2", 0.0, -0.3), ("an", "vbe2", -0.3, 0.0),
              ("lo_dark", "vbe2", 0.0, -0.275), ("lo_light", "vbe2", -0.55, -0.275),
              ("b0", "vddm", 0, 0), ("bp", "vddm", 0.15, -0.15), ("bn", "vddm", -0.15, 0.15)]
GAIN_NODES = {"ip": "v(ip)", "xa": "v(x1.xa)", "t1": "v(x1.t1)", "t2": "v(x1.t2)",
              "g1p": "v(g1p)", "rail": "v(x1.rail)", "fa": "v(x1.fa)"}

# ---- bias_mirror: vcs, a unit test sink of the contract (collector at 1.5 V), an R_set replica
# (vref / R_set is the current the contract asks for), without and with a 0.1 mA base-current
# load on vcs (the chain's sinks draw about that).
BIAS_MIRROR = """\
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
X1 vref vcs vdd 0 bias_mirror
Vtc tc 0 1.5
XQu tc vcs tu 0 npn13G2 Nx=1
XRu tu 0 0 rppd w=2e-6 l=2.06e-6
Vrs rs 0 {vref}
XRrs rs 0 0 rppd w=1e-6 l=9.06e-6
Iload vcs 0 dc 0
"""
BIAS_NODES = ["k1", "k2", "g", "ec", "et", "b", "t2"]

# ---- retimer: bias_mirror, data_buf, ecl_latch M and S, clk_buf and cml_out wired as in the
# chain, one ammeter a block. Data at the lim level (vdd - 0.75 V, 0.15 V a side), clock at the
# ckin level (vdd - 0.8 V, 0.075 V a side).
SUPPLIES = ["bm", "db", "lm", "ls", "cb", "co"]   # one supply net a block, vdd_<block>
RETIMER_BLOCKS = """\
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
X1 vref vcs vdd_bm 0 bias_mirror
X2 limp limn dp dn vcs vdd_db 0 data_buf
X3 dp dn ckp ckn mp mn vcs vdd_lm 0 ecl_latch
X4 mp mn ckn ckp sp sn vcs vdd_ls 0 ecl_latch
X5 ckinp ckinn ckp ckn vcs vdd_cb 0 clk_buf
X6 sp sn doutp doutn vcs vdd_co 0 cml_out
Cdp doutp 0 40f
Cdn doutn 0 40f
"""

# retimer_dc: a slow transient steps through six static states (0.5 ns each, 20 ps edges), so each
# latch's hold state is defined (an .op alone lands a holding latch on its metastable point); each
# state is read at the end of its phase.
RETIMER_DC = RETIMER_BLOCKS + "".join(f"Vi{b} vdd vdd_{b} 0\n" for b in SUPPLIES) + """\
Vlcm lcm 0 {vdd-0.75}
Vlp limp lcm pwl(0 0.15 1.0n 0.15 1.02n -0.15 2.5n -0.15 2.52n 0.15)
Vln limn lcm pwl(0 -0.15 1.0n -0.15 1.02n 0.15 2.5n 0.15 2.52n -0.15)
Vccm ccm 0 {vdd-0.8}
Vcp ckinp ccm pwl(0 0.075 0.5n 0.075 0.52n -0.075 1.5n -0.075 1.52n 0.075 2.0n 0.075 2.02n -0.075 3.0n -0.075 3.02n 0.075)
Vcn ckinn ccm pwl(0 -0.075 0.5n -0.075 0.52n 0.075 1.5n 0.075 1.52n -0.075 2.0n -0.075 2.02n 0.075 3.0n 0.075 3.02n -0.075)
"""
RETIMER_STATES = [  # (state, read at, what it is)
    ("s1", 0.95e-9, "d=1 ck=0: S transparent, q=1"),
    ("s2", 1.45e-9, "d=0 ck=0: M holds 1 against d=0"),
    ("s3", 1.95e-9, "d=0 ck=1: M=0, S holds 1 against m=0"),
    ("s4", 2.45e-9, "d=0 ck=0: S transparent, q=0"),
    ("s5", 2.95e-9, "d=1 ck=0: M holds 0 against d=1"),
    ("s6", 3.45e-9, "d=1 ck=1: M=1, S holds 0 against m=1")]
RETIMER_LEVELS = {  # per state, in ngspice terms
    "d_v": "v(dp) - v(dn)", "m_v": "v(mp) - v(mn)", "s_v": "v(sp) - v(sn)",
    "dout_v": "v(doutp) - v(doutn)",
    "dcm_vddrel": "(v(dp) + v(dn))/2 - v(vdd)", "ckcm_vddrel": "(v(ckp) + v(ckn))/2 - v(vdd)",
    "doutcm_vddrel": "(v(doutp) + v(doutn))/2 - v(vdd)", "vcs_v": "v(vcs)"}

# retimer_tran: PRBS7 at the lim level, 0.1 Vppd then 0.6 Vppd, 25 Gb/s with 10 ps edges; an ideal
# 25 GHz differential sine clock at vdd - 0.8 V, 0.075 V a side, falling (M latches, S opens) at
# n*40 ps + 25 ps, the middle of data bit n. Wiring on the clock lines, the deserializer on dout.
UI = 40e-12
LEAD, TAIL = 8, 4          # bits before (the period's last 8) and after the 127 judged
RETIMER_TRAN = re.sub(r"\bvdd_\w+", "vdd", RETIMER_BLOCKS) + """\
Vamp amp 0 dc 0.1
BITS
Blp limp 0 V = {vdd} - 0.75 + v(amp)/4*(2*v(bit) - 1)
Bln limn 0 V = {vdd} - 0.75 - v(amp)/4*(2*v(bit) - 1)
Vckp ckinp 0 sin({vdd-0.8} 0.075 25e9 0 0 -45)
Vckn ckinn 0 sin({vdd-0.8} 0.075 25e9 0 0 135)
Cwp ckp 0 20f
Cwn ckn 0 20f
"""
AMPLITUDES = [("a01", 0.1), ("a06", 0.6)]
STEP = 0.5e-12


def prbs7_new_bit():
    """The chain's PRBS7 (rxbench.prbs7, x^7 + x^6 + 1) as its register's new bits: 7 bits later."""
    bits = rxbench.prbs7()
    return bits[7:] + bits[:7]


def bit_source(seq, edge=10e-12):
    """Vbit: 0/1, each change a linear edge of `edge` from the bit's start."""
    points, level = [(0.0, seq[0])], seq[0]
    for n, bit in enumerate(seq):
        if bit != level:
            points += [(n * UI, level), (n * UI + edge, bit)]
            level = bit
    points.append((len(seq) * UI, level))
    rows = [" ".join(f"{t * 1e12:.1f}p {v}" for t, v in points[k:k + 8]) for k in range(0, len(points), 8)]
    return "Vbit bit 0 pwl(\n" + "\n".join("+ " + r for r in rows) + ")"


# ---- the walk, the decks, the tables ----

def judged(netlist, head, walk):
    """(path, c, b, e) of every npn13G2 below the head's instances named in walk."""
    devices = []
    for line in head.splitlines():
        words = line.split()
        if words and words[0].lower() in walk:
            args = [w for w in words[1:] if "=" not in w]
            devices += rxbench.npn_terminals(netlist, args[-1], words[0].lower(), args[:-1])
    if not devices:
        raise SystemExit(f"no npn13G2 found below {walk}")
    return devices


LET = "lv_"   # the bench's own vectors: a name of their own, or `let dp = ...` would hide node dp


def vec(node):
    return f"v({node})"


def read_rows(path, names):
    """wrdata with wr_vecnames: a scale column, then one column a requested vector, by position."""
    path = Path(path)
    if not path.exists():
        raise SystemExit(f"{path} was not written")
    lines = [ln for ln in path.read_text().split("\n") if ln.strip()]
    header = lines[0].split()
    rows = [[float(x) for x in ln.split()] for ln in lines[1:]]
    if not rows or len(header) != len(names) + 1 or any(len(r) != len(header) for r in rows):
        raise SystemExit(f"{path}: {len(rows)} rows, header {header[:4]}..., expected {len(names)} vectors")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SystemExit(f"{path}: a value is not a number")
    return data[:, 0], {name: data[:, k + 1] for k, name in enumerate(names)}


def deck(head, control):
    env = rxbench.signoff_env()
    return "\n".join(["* block levels (command bench)", f".include {env['SIGNOFF_HEADER']}",
                      f".include {env['SIGNOFF_NETLIST']}", head, ".control", "set noaskquit",
                      "set wr_vecnames", "set wr_singlescale", control, ".endc", ".end", ""])


def run(name, head, control):
    folder = Path(rxbench.signoff_env()["SIGNOFF_DIR"]) / name
    rxbench.ngspice(deck(head, control), folder, name)
    return folder


def terminal_vectors(devices):
    return sorted({vec(n) for d in devices for n in d[1:] if n != "0"})


def stress(devices, wave, pick):
    """{device: (Vce, Vbc)} with pick reducing a waveform (or a single point) to one number."""
    def v(n):
        return 0.0 if n == "0" else wave[vec(n)]
    return {name: (float(pick(v(c) - v(e))), float(pick(v(b) - v(c)))) for name, c, b, e in devices}


def report(states, per_state, names):
    """Table of every device at every state, per-state maxima (names[s] = (vce, vbc) figure names
    or None), the maxima over all states and where they are."""
    devices = list(per_state[states[0]])
    print(f"{'device':24s}" + "".join(f" {s + ' Vce':>12s} {s + ' Vbc':>12s}" for s in states))
    for d in devices:
        print(f"{d:24s}" + "".join(f" {per_state[s][d][0]:12.4f} {per_state[s][d][1]:12.4f}" for s in states))
    worst = {"vce": (-math.inf, ""), "vbc": (-math.inf, "")}
    for s in states:
        for k, key in enumerate(("vce", "vbc")):
            dev, value = max(((d, per_state[s][d][k]) for d in devices), key=lambda x: x[1])
            if names.get(s):
                print(f"{names[s][k]} = {value:.6g}")
            if value > worst[key][0]:
                worst[key] = (value, f"{dev} ({s})")
    print(f"{len(devices)} npn13G2; largest Vce at {worst['vce'][1]}, largest Vbc at {worst['vbc'][1]}")
    print(f"vce_max_v = {worst['vce'][0]:.6g}")
    print(f"vbc_max_v = {worst['vbc'][0]:.6g}")


def op_bench(name, head, walk, states, levels):
    """states: [(state, control lines that set it)]; levels: {state: {figure: ngspice expression}}.
    One deck: each state's operating point written with its levels."""
    env = rxbench.signoff_env()
    devices = judged(Path(env["SIGNOFF_NETLIST"]).read_text(), head, walk)
    nodes = terminal_vectors(devices)
    control = []
    for state, setup in states:
        figs = levels.get(state, {})
        control += setup + ["op"] + [f"let {LET}{f} = {e}" for f, e in figs.items()]
        control.append(f"wrdata {state}.txt " + " ".join(nodes + [LET + f for f in figs]))
    folder = run(name, head, "\n".join(control))
    per_state, values = {}, {}
    for state, _ in states:
        figs = list(levels.get(state, {}))
        _, wave = read_rows(folder / f"{state}.txt", nodes + figs)
        for f in figs:
            values[f] = float(wave[f][0])
            print(f"{f} = {values[f]:.6g}")
        per_state[state] = stress(devices, wave, np.max)
    return [s for s, _ in states], per_state, values


def tia():
    states = [("dark", []), ("1ma", ["alter Iph dc = 1e-3"])]
    levels = {"dark": {"idd_ma": "i(vamm)*1e3", "out_v": "v(out)", "ref_v": "v(ref)",
                       "ref_minus_out_mv": "(v(ref)-v(out))*1e3", "pd_v": "v(pd)", "fb_v": "v(x1.fb)",
                       "vcas_v": "v(x1.vcas)", "vb4_v": "v(x1.vb4)", "vcs_v": "v(vcs)"},
              "1ma": {"out_1ma_v": "v(out)", "fb_1ma_v": "v(x1.fb)", "pd_1ma_v": "v(pd)",
                      "idd_1ma_ma": "i(vamm)*1e3"}}
    names, per_state, _ = op_bench("tia", TIA, ["x1"], states, levels)
    report(names, per_state, {s: (f"vce_max_{s}_v", f"vbc_max_{s}_v") for s in names})


def gain_cell():
    # first the stand-in alone: Voff that lifts the input CM from 2 Vbe to vdd - 0.75 V
    states, levels = [("cm", [])], {"cm": {"cm_lift_v": "v(vdd) - 0.75 - v(d2)"}}
    for case, cm, vp, vn in GAIN_CASES:
        off = "0" if cm == "vbe2" else "$dvoff"
        setup = [f'set dvoff = "$&{LET}cm_lift_v"'] if len(states) == 1 else []
        states.append((case, setup + [f"alter Voff dc = {off}", f"alter Vip dc = {vp}", f"alter Vin dc = {vn}"]))
        if case.endswith("0"):
            levels[case] = {f"idd_ma_{case}": "i(vm)*1000",
                            **{f"v_{n}_{case}": e for n, e in GAIN_NODES.items()}}
        elif case.endswith("p"):
            levels[case] = {f"vout_diff_{case}": "v(g1p) - v(g1n)"}
    names, per_state, _ = op_bench("gain_cell", GAIN_CELL, ["x1"], states, levels)
    names.remove("cm")   # no case
    report(names, per_state, {})


def bias_mirror():
    states = [("noload", []), ("load", ["alter Iload dc = 0.1m"])]
    levels = {"noload": {"vcs_v": "v(vcs)", "i_u_ma": "-i(vtc)*1e3", "i_set_ma": "-i(vrs)*1e3",
                         "i_u_err_pct": "(i(vtc)/i(vrs) - 1)*100", "idd_ma": "-i(vdd)*1e3", "vy_v": "v(x1.y)",
                         **{f"v{n}": f"v(x1.{n})" for n in BIAS_NODES}},
              "load": {"vcs_load_v": "v(vcs)", "i_u_load_ma": "-i(vtc)*1e3",
                       "i_u_load_err_pct": "(i(vtc)/i(vrs) - 1)*100"}}
    names, per_state, values = op_bench("bias_mirror", BIAS_MIRROR, ["x1"], states, levels)
    print(f"rout_vcs_ohm = {(values['vcs_v'] - values['vcs_load_v']) / 0.1e-3:.6g}")
    report(names, per_state, {s: (f"vce_max_{s}_v", f"vbc_max_{s}_v") for s in names})


def retimer_dc():
    env = rxbench.signoff_env()
    head = RETIMER_DC
    walk = [f"x{k}" for k in range(1, 7)]
    devices = judged(Path(env["SIGNOFF_NETLIST"]).read_text(), head, walk)
    nodes = terminal_vectors(devices)
    levels = dict(RETIMER_LEVELS)
    levels.update({f"idd_{b}_ma": f"i(vi{b})*1e3" for b in SUPPLIES})
    control = ["tran 1p 3.5n"] + [f"let {LET}{f} = {e}" for f, e in levels.items()]
    control.append("wrdata retimer_dc.txt " + " ".join(nodes + [LET + f for f in levels]))
    folder = run("retimer_dc", head, "\n".join(control))
    t, wave = read_rows(folder / "retimer_dc.txt", nodes + list(levels))
    per_state = {}
    for state, at, what in RETIMER_STATES:
        if at > t[-1]:
            raise SystemExit(f"the transient ends at {t[-1]:g} s, before state {state}")
        print(f"{state}: {what}, read at {at * 1e9:g} ns")
        point = {k: np.interp(at, t, w) for k, w in wave.items()}
        for f in RETIMER_LEVELS:
            print(f"{state}_{f} = {point[f]:.6g}")
        blocks = {b: point[f"idd_{b}_ma"] for b in SUPPLIES}
        print(f"{state}_idd_ma = {sum(blocks.values()):.6g}")
        print(f"{state} supply by block (mA): " + " ".join(f"{b} {i:.4f}" for b, i in blocks.items()))
        per_state[state] = stress(devices, point, lambda x: x)
    names = [s for s, _, _ in RETIMER_STATES]
    report(names, per_state, {s: (f"{s}_vce_max_v", f"{s}_vbc_max_v") for s in names})


def crossing(t, v, after, falling_only=False):
    """Time of the first zero crossing of v after `after` (linear between points)."""
    k = np.searchsorted(t, after)
    s = np.sign(v[k:])
    for j in range(1, len(s)):
        if s[j] != s[j - 1] and s[j - 1] != 0 and (not falling_only or s[j] < 0):
            a, b = k + j - 1, k + j
            return t[a] + (t[b] - t[a]) * (0 - v[a]) / (v[b] - v[a])
    raise SystemExit(f"no zero crossing after {after * 1e12:.0f} ps")


def window_mean(t, v, t0, t1):
    grid = np.concatenate([[t0], t[(t > t0) & (t < t1)], [t1]])
    return float(np.trapezoid(np.interp(grid, t, v), grid) / (t1 - t0))


def retimer_tran():
    env = rxbench.signoff_env()
    pat = prbs7_new_bit()
    seq = pat[-LEAD:] + pat + pat[:TAIL]
    stop = len(seq) * UI
    head = RETIMER_TRAN.replace("BITS", bit_source(seq))
    devices = judged(Path(env["SIGNOFF_NETLIST"]).read_text(), head, [f"x{k}" for k in range(1, 7)])
    nodes = terminal_vectors(devices)
    extra = {"dod": "v(doutp) - v(doutn)", "ckd": "v(ckinp) - v(ckinn)", "idd": "-i(vdd)",
             "dp": "v(doutp)", "dn": "v(doutn)", "vcsv": "v(vcs)", "vddv": "v(vdd)"}
    control = []
    for amp, value in AMPLITUDES:
        control += [f"alter Vamp dc = {value}", f"tran {STEP * 1e12:g}p {stop * 1e12:.0f}p 0 1p"]
        control += [f"let {LET}{f} = {e}" for f, e in extra.items()]
        control.append(f"wrdata {amp}.txt " + " ".join(nodes + [LET + f for f in extra]))
    folder = run("retimer_tran", head, "\n".join(control))
    # tcq from the 16 data transitions from bit 10 on: dout's crossing after the clock's falling
    # crossing that follows the edge; dout sampled mid output bit, n*40 ps + 25 ps + tcq + 20 ps
    edges = [n * UI + 10e-12 for n in range(10, len(seq)) if seq[n] != seq[n - 1]][:16]
    t0, t1 = 8 * UI, stop - UI
    errors, idd, per_state = 0, [], {}
    for amp, _ in AMPLITUDES:
        t, w = read_rows(folder / f"{amp}.txt", nodes + list(extra))
        vdd0 = float(w["vddv"][0])
        tcq = np.mean([crossing(t, w["dod"], e + 15e-12) - crossing(t, w["ckd"], e, True) for e in edges])
        ts = np.array([n * UI + 25e-12 + tcq + 20e-12 for n in range(LEAD, LEAD + 127)])
        ts = np.floor(ts / STEP + 0.5) * STEP      # the nearest point of the transient's 0.5 ps grid
        dv = np.interp(ts, t, w["dod"])
        want = np.array(pat) * 2 - 1
        margin = dv * want
        late = dv * np.roll(want, 1)          # one more bit of latency
        inside = (t >= t0) & (t <= t1)
        figs = {"tcq_{}_ps": tcq * 1e12,
                "doutp_swing_{}_v": np.ptp(w["dp"][inside]), "doutn_swing_{}_v": np.ptp(w["dn"][inside]),
                "doutp_high_{}_vddrel": np.max(w["dp"][inside]) - vdd0,
                "idd_{}_ma": window_mean(t, w["idd"], t0, t1) * 1e3,
                "vcs_ripple_{}_mv": np.ptp(w["vcsv"][inside]) * 1e3,
                "errors_{}": int(np.sum(margin < 0)), "errl1_{}": int(np.sum(late < 0)),
                "eye_{}_v": float(np.min(margin))}
        for f, value in figs.items():
            print(f"{f.format(amp)} = {value:.6g}")
        errors += figs["errors_{}"]
        idd.append(figs["idd_{}_ma"])
        per_state[amp] = stress(devices, w, np.max)
    names = [a for a, _ in AMPLITUDES]
    report(names, per_state, {a: (f"vce_tran_max_{a}_v", f"vbc_tran_max_{a}_v") for a in names})
    print(f"errors = {errors}")
    print(f"idd_ma = {np.mean(idd):.6g}")


BLOCKS = {"tia": tia, "gain_cell": gain_cell, "bias_mirror": bias_mirror,
          "retimer_dc": retimer_dc, "retimer_tran": retimer_tran}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BLOCKS:
        sys.exit(__doc__)
    BLOCKS[sys.argv[1]]()
