#!/usr/bin/env python3
"""Crossings table: key figures of each bench run at the process crossings of benches/crossings.toml.

    python3 docs/crossings.py [OUT_PREFIX]

Reads run.log of each `signoff sim benches/crossings.toml BENCH --corner ... --out OUT_PREFIX_BENCH`
(default prefix build/x_) and prints one markdown table a bench. A run that is missing, or a figure
that a log does not hold, prints 'missing', and a crossing with no run 'not run': never a blank or
a zero.
"""
import re
import sys
from pathlib import Path

CORNERS = ["xa_fast_hot", "xb_hbtw_rcb_2375", "xb_hbtw_rcb_2625", "xc_hbtb_rcw_2375", "xc_hbtb_rcw_2625"]

# bench: [(column, figure name or regular expression over names, 'max' or 'min' or 'one')]
PICK = {
    "blk_bias_mirror_dc": [("i_u_err_pct", "i_u_err_pct", "one"), ("vcs_v", "vcs_v", "one"),
                           ("largest Vce", "vce_max_v", "one"), ("largest Vbc", "vbc_max_v", "one")],
    "blk_tia_dc": [("idd_ma", "idd_ma", "one"), ("ref_minus_out_mv", "ref_minus_out_mv", "one"),
                   ("largest Vce", "vce_max_v", "one"), ("largest Vbc", "vbc_max_v", "one")],
    "blk_tia_ac": [("zt_dbohm", "zt_dbohm", "one"), ("f3db_ghz", "f3db_ghz", "one"), ("peaking_db", "peaking_db", "one")],
    "blk_tia_step": [("out_swing_v", "out_swing_v", "one"), ("vce_max_v", "vce_max_v", "one"), ("vbc_max_v", "vbc_max_v", "one")],
    "blk_tia_noise": [("irms_ua", "irms_ua", "one"), ("zt_1g_ohm", "zt_1g_ohm", "one")],
    "blk_gain_cell_dc": [("vce_max_v", "vce_max_v", "one"), ("vbc_max_v", "vbc_max_v", "one")],
    "blk_gain_cell_ac": [("gain_db_2vbe", "gain_db_2vbe", "one"), ("f3db_ghz_2vbe", "f3db_ghz_2vbe", "one"),
                         ("peaking_db_2vbe", "peaking_db_2vbe", "one"), ("cascade_f3db_ghz_2vbe", "cascade_f3db_ghz_2vbe", "one")],
    "blk_gain_cell_tran": [("lim_swing_per_side_20mvpp_v", "lim_swing_per_side_20mvpp_v", "one"),
                           ("lim_rise_ps_20mvpp", "lim_rise_ps_20mvpp", "one"),
                           ("lim_swing_per_side_600mvpp_v", "lim_swing_per_side_600mvpp_v", "one")],
    "blk_offset_lpf_ac": [("pole_khz", "pole_khz", "one"), ("dc_gain_db", "dc_gain_db", "one"),
                          ("v_base_minus_2vbe_v", "v_base_minus_2vbe_v", "one"), ("cin_ff", "cin_ff", "one")],
    "blk_loop_dc": [("largest |lim_mv|", "lim_mv", "absmax"), ("largest dref_mv", "dref_mv", "absmax"),
                    ("largest Vbc", r"vbc\d", "max"), ("largest Vce", r"vce\d", "max")],
    "blk_retimer_dc": [("vce_max_v", "vce_max_v", "one"), ("vbc_max_v", "vbc_max_v", "one")],
    "blk_retimer_tran": [("errors", "errors", "one"), ("eye_a01_v", "eye_a01_v", "one"),
                         ("vce_tran_max", r"vce_tran_max_\w+", "max"), ("vbc_tran_max", r"vbc_tran_max_\w+", "max")],
    "ac": [("zt_dbohm", "zt_dbohm", "one"), ("f3db_ghz", "f3db_ghz", "one"), ("peaking_db", "peaking_db", "one")],
    "prbs": [("errors", "errors", "one"), ("eye_d_mv", "eye_d_mv", "one"), ("eye_d_ps", "eye_d_ps", "one")],
    "vce": [("vce_max_v", "vce_max_v", "one"), ("vbc_max_v", "vbc_max_v", "one")],
}


def figures(log):
    """Every 'name = number' of a run log, each name with all its values."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", log.read_text()):
        try:
            found.setdefault(name, []).append(float(value))
        except ValueError:
            pass
    return found


def pick(found, pattern, how):
    values = [v for name, vals in found.items() if re.fullmatch(pattern, name) for v in vals]
    if not values:
        return "missing"
    if how == "max":
        return f"{max(values):.4g}"
    if how == "absmax":
        return f"{max(values, key=abs):.4g}"
    return f"{values[-1]:.4g}"


def main():
    prefix = sys.argv[1] if len(sys.argv) > 1 else "build/x_"
    for bench, cols in PICK.items():
        print(f"\n**{bench}**\n")
        print("| crossing | " + " | ".join(c[0] for c in cols) + " |")
        print("|---" * (len(cols) + 1) + "|")
        for corner in CORNERS:
            runs = sorted(Path(f"{prefix}{bench}/spec/{bench}").glob(f"{corner}*"))
            logs = [r / "run.log" if (r / "run.log").exists() else r / "command.log" for r in runs]
            if not logs:
                print(f"| {corner} | " + " | ".join("not run" for _ in cols) + " |")
                continue
            for log in logs:
                if not log.exists():
                    print(f"| {log.parent.name} | " + " | ".join("missing" for _ in cols) + " |")
                    continue
                found = figures(log)
                post = log.parent / "post.log"
                if post.exists():
                    found.update(figures(post))
                print(f"| {log.parent.name} | " + " | ".join(pick(found, c[1], c[2]) for c in cols) + " |")


if __name__ == "__main__":
    main()
