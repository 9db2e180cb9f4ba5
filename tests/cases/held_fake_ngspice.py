#!/usr/bin/env python3
"""Stands in for ngspice -b on a kaoina.held deck and writes the files that the deck would.

The transient's file is a copy of $FAKE_SETTLE and the operating point's of $FAKE_OP. The loop
runs are copied from the folder $FAKE_LOOP when it is set, as the deck writes them only in phase 2.
"""

import os
import re
import sys
from pathlib import Path

deck = Path("run.sp").read_text()
print("Circuit: * kaoina loop gains of a1 and a2 with the clock stopped in phase 2")
if os.environ.get("FAKE_LINE"):
    print(os.environ["FAKE_LINE"])

if re.search(r"(?m)^let settle_only = 1$", deck):
    Path("settle.raw").write_text(Path(os.environ["FAKE_SETTLE"]).read_text())
else:
    Path("held_op.raw").write_text(Path(os.environ["FAKE_OP"]).read_text())
    if os.environ.get("FAKE_LOOP"):
        for name in ("loop_voltage.raw", "loop_current.raw"):
            Path(name).write_text((Path(os.environ["FAKE_LOOP"]) / name).read_text())
sys.exit(int(os.environ.get("FAKE_CODE", "0")))
