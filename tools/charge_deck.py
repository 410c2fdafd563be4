# ------------------------------------------------------------------------------
# charge_deck.py  per-mark loop charge from the transfer bench's deck
# ------------------------------------------------------------------------------

import argparse
from pathlib import Path

# positive marks at the mean E and L sample of a mark at the null, negative marks mirrored
CASES = ((0.815, 1), (0.385, -1), (0.87, 1), (0.33, -1))

C1   = "0.25p"
CT   = "1.5p"
CCEN = "14.25p"

HEAD = f"""
.control
save v(out) v(vref) v(xcore.vcen) v(xcore.cta) v(xcore.ctb) v(xcore.sum)
let c1 = {C1}
let ct = {CT}
let ccen = {CCEN}
"""

# An ideal transfer and share leave w unchanged, so its change over one marked frame, read
# at rest on either side, is every charge the loop gains on that mark.
CASE = """
alterparam level = {level}
alterparam line = {line}
alterparam mark = {mark}
reset
tran 0.2n 352n
let w = c1*(v(out) - v(xcore.sum)) + ct*(v(xcore.cta) - v(xcore.ctb)) + ccen*(v(xcore.vcen) - v(vref))
let tr = v(out) - v(vref)
let vc = v(xcore.vcen) - v(vref)
meas tran w0 find w at=245n
meas tran w1 find w at=345n
meas tran tr0 find tr at=248n
meas tran tr1 find tr at=348n
meas tran vc0 find vc at=245n
meas tran vc1 find vc at=345n
let delta_mv = 1e3*(w1 - w0)/(c1 + ct)
let step_mv = 1e3*(tr1 - tr0)
let vcen_mv = 1e3*(vc1 - vc0)
echo "level {level} line {line} mark {mark}: step_mv $&step_mv delta_mv $&delta_mv vcen_mv $&vcen_mv"
destroy all
"""


def main():
    parser = argparse.ArgumentParser(description="per-mark loop charge from the transfer bench's deck")
    parser.add_argument("run", type=Path, help="run.sp that signoff wrote for the transfer bench")
    parser.add_argument("level", type=float, help="forced control, V")
    parser.add_argument("out", type=Path, help="deck to write")
    options = parser.parse_args()

    source = options.run.read_text()
    cells = options.run.parent / "cells.spice"
    head = source[:source.index(".control")].replace(".include cells.spice", f".include {cells}")
    body = HEAD + "".join(CASE.format(level=options.level, line=line, mark=mark) for line, mark in CASES)
    options.out.write_text(head + body + ".endc\n.end\n")


if __name__ == "__main__":
    main()
