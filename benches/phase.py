#!/usr/bin/env python3
"""phase bench: the clock-phase span with zero errors at 100 uApp (command bench, one corner).

Each edge of the zero-error span is bisected from a passing centre phase towards the centre
-180 deg and +180 deg, 6 halvings a side (2.8 deg), the two sides in parallel (one ngspice
thread each). Prints span_deg, and each run's phase and errors in the log.
"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rxbench  # noqa: E402

IPP = 100e-6
CENTRE = rxbench.centre_phase()   # the prbs bench's clock phase
STEPS = 6


def errors(phase):
    n = rxbench.prbs_errors(os.environ["SIGNOFF_DIR"], f"ph{phase:+08.3f}".replace(".", "p"), IPP, phase)
    print(f"phase {phase:8.3f} deg: {n} errors", flush=True)
    return n


def edge(sign):
    """The last passing phase from the centre towards centre + sign * 180."""
    good, bad = 0.0, 180.0
    if errors(CENTRE + sign * bad) == 0:
        return bad
    for _ in range(STEPS):
        mid = (good + bad) / 2
        if errors(CENTRE + sign * mid) == 0:
            good = mid
        else:
            bad = mid
    return good


def main():
    if errors(CENTRE) != 0:
        print(f"the centre phase {CENTRE} deg has errors: no span")
        print("span_deg = 0")
        return
    with ThreadPoolExecutor(2) as pool:
        low, high = pool.map(edge, (-1, 1))
    print(f"zero errors from {CENTRE - low:.1f} to {CENTRE + high:.1f} deg")
    print(f"span_deg = {low + high:.2f}")


if __name__ == "__main__":
    main()
