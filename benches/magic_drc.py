# ------------------------------------------------------------------------------
# magic_drc.py  Magic's full DRC on the drawn core
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
import tempfile

import klayout.db as db

GDS  = "build/layout/core.gds"
CELL = "core"
SPACE = 0.60     # um, MIM.e
SNAP  = 0.02     # um, Magic's grid against the GDS

SCRIPT = """
drc off
gds readonly true
gds read {gds}
if {{[cellname list exists {cell}] eq 0}} {{ error "cell {cell} not read" }}
load {cell}
select top cell
expand
drc style drc(full)
drc euclidean on
drc on
drc check
drc catchup
snap internal
puts "MAGIC_DRC_TOTAL [drc list count total]"
foreach {{why boxes}} [drc listall why] {{
    foreach box $boxes {{ puts "MAGIC_DRC_BOX [lindex [split $why "("] end] $box" }}
}}
puts "MAGIC_DRC_END"
quit -noprompt
"""


def fail(message):
    print("Error: " + message)
    sys.exit(1)


def mim_boxes(path):
    """MIM shapes of the flattened core, in um."""
    layout = db.Layout()
    layout.read(path)
    top = layout.cell(CELL)
    if top is None:
        fail("no cell %s in %s" % (CELL, path))
    index = layout.find_layer(36, 0)
    region = db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.merged().each()]


def kit_ring(box, mims):
    """True for a MIM.e marker along a whole MIM edge, inside it, as on a lone kit cmim."""
    for mim in mims:
        grown = mim.enlarged(SNAP, SNAP)
        inside = grown.contains(box.p1) and grown.contains(box.p2)
        narrow = min(box.width(), box.height()) < SPACE
        along = max(box.width(), box.height()) > min(mim.width(), mim.height()) - 2 * SPACE
        on_edge = min(abs(box.left - mim.left), abs(box.right - mim.right),
                      abs(box.bottom - mim.bottom), abs(box.top - mim.top)) < SNAP
        if inside and narrow and along and on_edge:
            return True
    return False


def main():
    if not os.path.isfile(GDS):
        fail("%s is missing; run make layout" % GDS)
    rc = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc")
    work = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp()
    script = os.path.join(work, "magic_drc.tcl")
    with open(script, "w") as handle:
        handle.write(SCRIPT.format(gds=os.path.abspath(GDS), cell=CELL))

    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, script], cwd=work,
                         capture_output=True, text=True, timeout=1800)
    with open(os.path.join(work, "magic_drc.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        fail("magic exited with %d" % run.returncode)

    # totals and markers
    total = re.search(r"^MAGIC_DRC_TOTAL (\d+)\s*$", run.stdout, re.M)
    if not total or not re.search(r"^MAGIC_DRC_END\s*$", run.stdout, re.M):
        fail("magic's DRC output could not be read")
    markers = [(rule, db.DBox(*map(float, box.split())))
               for rule, box in re.findall(r"^MAGIC_DRC_BOX ([^)\s]+)\)? \{?([-\d. ]+)\}?\s*$", run.stdout, re.M)]
    if (int(total.group(1)) > 0) != bool(markers):
        fail("magic counted %s markers and listed %d" % (total.group(1), len(markers)))

    # The kit's cmim PCell alone raises four MIM.e markers, one along each
    # edge inside the MIM, in Magic's rules and not in the kit's KLayout deck.
    # They are counted apart; every other marker is an error. A real MIM.e
    # is also the KLayout deck's MIM.e, which the drc check holds at zero.
    mims = mim_boxes(GDS)
    ring = [box for rule, box in markers if rule.startswith("MIM.e") and kit_ring(box, mims)]
    print("errors = %d" % (len(markers) - len(ring)))
    print("kit_mim_e = %d" % len(ring))
    print("mim_devices = %d" % len(mims))


if __name__ == "__main__":
    main()
