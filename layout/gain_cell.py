#!/usr/bin/env python3
"""gain_cell layout: the Cherry-Hooper PFT cell in four rows

Draws build/gds/gain_cell.gds from cells/gain_cell.sp (layout/rows.py places and wires).
Rows from the bottom. Pairs sit mirrored about their axis between dummies (design review DR13);
T is a substrate tie, D:REF a dummy sized as REF.

X nodes (xa, xb) in the channel the TAS row shares with the TIS row: the TAS collector, the X
loads' X ends (beside the TAS pair, the row hung from its top; the X rail's common-mode pair
XRC1/XRC2 beside them, one each side) and the TIS base and neutralisation capacitor (on the axis,
so each reaches its far output shortly) on one short track; the TAS emitters and every dummy tie elsewhere. The outputs lie in the channel the TIS row
shares with the PFT row. fa, fb and vdd rise outside both clusters.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rows import draw  # noqa: E402

ROWS = [
    ["T", "XQS", "XRE", "XQR", "XRR", "T", "XQT", "XRET", "T", "XCNR", "T"],
    ["^T", "XRF1", "^XRC1", "XRX1", "_D:XQ1", "_XQ1", "~_XQ2", "~_D:XQ1", "~XRX2", "~^XRC2", "~XRF2", "^T"],
    ["T", "^D:XQ5", "XQ3", "^XCN1", "~^XCN2", "~XQ4", "~^D:XQ5", "T"],
    ["T", "XRCM", "^XRP1", "D:XQ5", "XQ5", "^XRL1", "~^XRL2", "~XQ6", "~D:XQ5", "~^XRP2", "~D:XRCM", "T"],
]

if __name__ == "__main__":
    draw("gain_cell", rows=ROWS, shared=(1, 2), top=(1,), apart={"XCN1": 3.0}, outside=("fa", "fb", "vdd"),
         labels=["fa", "fb", "xa", "xb"], critical=["ip", "in", "xa", "xb", "op", "on", "fa", "fb"])
