#!/usr/bin/env python3
"""phase: clock-phase span with zero errors

The span at 100 uApp (command bench, one corner).

The clock phase is scanned over the whole period in 16 steps of 22.5 deg, four transients at a
time (one ngspice thread each). From the prbs bench's centre phase, the passing run of grid
phases is followed each way to the first failing phase, and each edge is then bisected 4 times
between the last pass and the first fail (1.4 deg). span_deg is the zero-error span between the
two bisected edges. Where no grid phase fails, the failing window (if any) is narrower than a
grid step, and span_deg is printed as its lower bound, 360 - 22.5 deg; the log says so.
"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rxbench  # noqa: E402

IPP = 100e-6
CENTRE = rxbench.centre_phase()
GRID = 16
STEP = 360 / GRID
HALVINGS = 4


def errors(offset):
    phase = CENTRE + offset
    name = f"ph{phase:+09.3f}".replace(".", "p").replace("+", "a").replace("-", "m")
    n = rxbench.prbs_errors(os.environ["SIGNOFF_DIR"], name, IPP, phase)
    print(f"phase {phase:9.3f} deg (centre {offset:+8.3f}): {n} errors", flush=True)
    return n


def bisect(good, bad):
    for _ in range(HALVINGS):
        mid = (good + bad) / 2
        if errors(mid) == 0:
            good = mid
        else:
            bad = mid
    return good


def main():
    offsets = [k * STEP for k in range(GRID)]
    with ThreadPoolExecutor(4) as pool:
        found = dict(zip(offsets, pool.map(errors, offsets)))
    if found[0.0] != 0:
        print(f"the centre phase {CENTRE} deg has errors: no span")
        print("span_deg = 0")
        return
    if not any(found.values()):
        print(f"no grid phase fails: any failing window is narrower than {STEP} deg; span printed as its lower bound")
        print(f"span_deg = {360 - STEP:.2f}")
        return
    up = next(k for k in range(1, GRID) if found[(k * STEP) % 360] != 0)
    down = next(k for k in range(1, GRID) if found[(-k * STEP) % 360] != 0)
    with ThreadPoolExecutor(2) as pool:
        high, low = pool.map(lambda edge: bisect(*edge), [((up - 1) * STEP, up * STEP), (-(down - 1) * STEP, -down * STEP)])
    print(f"zero errors from {CENTRE + low:.1f} to {CENTRE + high:.1f} deg")
    print(f"span_deg = {high - low:.2f}")


if __name__ == "__main__":
    main()
