#!/usr/bin/env python3
"""inj_pair layout: the offset loop's injection pairs in five rows

Draws build/gds/inj_pair.gds from cells/inj_pair.sp (layout/rows.py places and wires).
Rows from the bottom. The lim pair's 4 + 4 units are common-centroid over two rows (ABBA over
BAAB); the mean pair and its emitter resistors sit mirrored about their axis between dummies
(design review DR13); T is a substrate tie, D:REF a dummy sized as REF.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rows import draw  # noqa: E402

ROWS = [
    ["T", "XQ3", "T", "XQ6", "XR6", "T", "XQs1", "XQs2", "T"],
    ["T", "D:XQ1a", "XQ1a", "XQ2a", "XQ2b", "XQ1b", "~D:XQ1a", "T"],
    ["T", "D:XQ1a", "XQ2c", "XQ1c", "XQ1d", "XQ2d", "~D:XQ1a", "T"],
    ["T", "D:XQ4", "XQ4", "~XQ5", "~D:XQ4", "T", "D:XR4", "XR4", "~XR5", "~D:XR4", "XRc", "T"],
    ["T", "D:XRa1", "XRa1", "~XRa2", "XRb2", "~XRb1", "~D:XRb1", "XRs", "XR3", "T", "XCo", "~XCx", "T"],
]

if __name__ == "__main__":
    draw("inj_pair", rows=ROWS, labels=["om", "vx", "stk", "tm", "tl", "crm", "e4", "e5"],
         critical=["cp", "cn", "om", "vx", "sink"])
