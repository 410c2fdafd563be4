# ------------------------------------------------------------------------------
# macro.py  whole-macro transient decks and their readings
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from alotrack import line, measure, raw

ROOT = Path(__file__).resolve().parent.parent
NONLEAF = ["cells/slicer.spice", "cells/alotrack.spice"]

START_US   = 0.6       # supply, bias and preset settle with TEST high
HOLD_US    = 1.0       # hold at the forced control before release
RELEASE    = (START_US + HOLD_US) * 1e-6
TEST_EDGE  = 0.2e-9
COPY_LAUNCH = 0.2e-6   # isolated pulse on the copy of the line

# The copy line carries the load that the running macro presents at RXIN (rxin_load bench,
# 2.41 pF at tt on the schematic), so its null is the one the macro's own line would give.
COPY_LOAD_FARAD = 2.41e-12

# A series supply resistance stalled the time step at the vdd node, so the supply is ideal.
# With a 0.5 ns step limit the solver stepped across the VCO output edges and then stalled,
# reporting the bias core's nodes, under gear and trap alike. A 0.2 ns limit resolves the
# edges; a run that stalls all the same is repeated once with a smaller limit. KLU is taken
# for the wiring capacitors of the merged extraction (make extracted), which thicken the matrix;
# on the core's schematic it saves about 2%.
OPTIONS = "method=trap reltol=1e-3 itl4=100 abstol=1e-10 vntol=1e-5 klu"
STEPS = (0.2e-9, 0.15e-9)

# With OPTIONS alone the truncation-error control places the VCO edges with 39 to 47 ps rms of
# period scatter in a forced run (a numerical jitter of 0.1% of the period), which the locked
# loop turns into 1 to 5 mV of VCTRL difference between two runs of the same stream, against a
# 0.67 mV band. trtol = 1 brings the scatter below 1 ps for 1.6 times the run time. The runs
# read against that band use it; readings that average many symbols keep OPTIONS.
PRECISE = OPTIONS + " trtol=1"

SAVED = ["v(xdut.sae)", "v(xdut.sal)", "v(dpos)", "v(dneg)", "v(xdut.vctrl)",
         "v(vco_out)", "v(copy_rx)", "i(vsupply)"]


class BenchError(RuntimeError):
    """A simulation that failed or gave a reading that cannot be trusted."""


@dataclass
class Corner:
    name: str
    vdd: float
    header: str
    netlist: str
    folder: Path

    @classmethod
    def from_environment(cls):
        try:
            corner = cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                         os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                         Path(os.environ["SIGNOFF_DIR"]))
        except KeyError as missing:
            raise BenchError(f"sign-off environment variable {missing} is not set") from None
        corner.snapshot()
        return corner

    def snapshot(self):
        """Copies the levels above the leaf cells, so every run of the bench sees one netlist."""
        self.levels = []
        for name in NONLEAF:
            copy = self.folder / "levels" / Path(name).name
            copy.parent.mkdir(parents=True, exist_ok=True)
            copy.write_text((ROOT / name).read_text())
            self.levels.append(copy)


@dataclass
class Stream:
    symbols: np.ndarray        # transmitted symbols, the first launched at `shift`
    shift: float               # launch time of symbols[0], s

    def launch(self, index):
        return self.shift + index * line.UI


@dataclass
class Transient:
    label: str
    stop: float
    force: list                # PWL points (time, volts) of VFORCE
    release: float = None      # TEST falls here; None keeps the test mode
    stream: Stream = None
    step: float = STEPS[0]
    options: str = OPTIONS
    saved: list = field(default_factory=lambda: list(SAVED))


def _pwl(points):
    text = " ".join(f"{t:.6e} {v:.6g}" for t, v in points)
    return "PWL(" + text + ")"


def stream_points(stream, stop):
    """Transmitter PWL: marks of +/- MARK_VOLTS about the common mode, EDGE between levels."""
    points = [(0.0, line.COMMON_MODE)]
    level = 0.0
    for index, symbol in enumerate(stream.symbols):
        start = stream.launch(index)
        if start > stop:
            break
        if symbol != level and start >= 0:
            points.append((start, line.COMMON_MODE + level * line.MARK_VOLTS))
            points.append((start + line.EDGE, line.COMMON_MODE + symbol * line.MARK_VOLTS))
        level = symbol
    return points


def deck(corner, run):
    vdd = corner.vdd
    threshold = line.ReceivedPulse().peak / 2
    lines = [f"* alotrack macro run {run.label}",
             f".include {corner.header}",
             f".include {corner.netlist}"]
    lines += [f".include {level}" for level in corner.levels]
    lines += [f".options {run.options}",
              "",
              f"Vsupply vdd 0 {vdd}",
              "",
              "Xdut vdd 0 rxin vthp vthn test vforce clkrec dpos dneg vco_out alotrack",
              "",
              "* The ring and the frame counter start from one state in every run, so that a",
              "* final run frames the same VCO cycles as its hold pass. Left to the operating",
              "* point, the slow releases of three lock runs at tt came up one VCO cycle off",
              "* their hold pass and were let go 0.52 UI from the phase set.",
              f".ic v(xdut.xvco.r1)=0 v(xdut.xseq.q1)=0 v(xdut.xseq.q1b)={vdd:.6g} "
              f"v(xdut.xseq.q2)=0 v(xdut.xseq.q2b)={vdd:.6g}",
              "",
              "* line from the transmitter"]
    if run.stream is not None:
        lines.append(f"Vtx tx 0 {_pwl(stream_points(run.stream, run.stop))}")
    else:
        lines.append(f"Vtx tx 0 {line.COMMON_MODE}")
    lines += line.spice_ladder("line", "tx", "rxin")
    lines += ["", "* copy of the line with one isolated mark, for the ideal null",
              f"Vcopy copy_tx 0 PWL(0 {line.COMMON_MODE} {COPY_LAUNCH:.6e} {line.COMMON_MODE} "
              f"{COPY_LAUNCH + line.EDGE:.6e} {line.COMMON_MODE + line.MARK_VOLTS} "
              f"{COPY_LAUNCH + line.UI:.6e} {line.COMMON_MODE + line.MARK_VOLTS} "
              f"{COPY_LAUNCH + line.UI + line.EDGE:.6e} {line.COMMON_MODE})"]
    lines += line.spice_ladder("copy", "copy_tx", "copy_rx", receiver=COPY_LOAD_FARAD)
    test_points = [(0.0, vdd)]
    if run.release is not None:
        test_points += [(run.release, vdd), (run.release + TEST_EDGE, 0.0)]
    lines += ["",
              "* slicer thresholds at half the received peak",
              f"Vthp vthp_src 0 {line.COMMON_MODE + threshold:.6g}",
              "Rthp vthp_src vthp 1k",
              "Cthp vthp 0 1p",
              f"Vthn vthn_src 0 {line.COMMON_MODE - threshold:.6g}",
              "Rthn vthn_src vthn 1k",
              "Cthn vthn 0 1p",
              "",
              "* test pin and forced control",
              f"Vtest test_src 0 {_pwl(test_points)}",
              "Rtest test_src test 100",
              f"Vforce force_src 0 {_pwl(run.force)}",
              "Rforce force_src vforce 1k",
              "",
              "* next-stage loads of the outputs",
              "Cclkrec clkrec 0 20f",
              "Cdpos dpos 0 20f",
              "Cdneg dneg 0 20f",
              "Cvco vco_out 0 20f",
              "",
              ".save " + " ".join(run.saved),
              f".tran {run.step:.3e} {run.stop:.6e}",
              ".control",
              "set filetype=binary",
              "run",
              "write out.raw " + " ".join(run.saved),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def spiceinit():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    names = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
    missing = [name for name in names if not (kit / name).exists()]
    if missing:
        raise BenchError(f"kit device models missing: {', '.join(missing)}")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {kit / name}" for name in names]
    return "\n".join(lines) + "\n"


def simulate(corner, run):
    """Runs one transient in its own folder and returns its vectors."""
    folder = corner.folder / run.label
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    for step in STEPS:
        run.step = step
        (folder / "run.sp").write_text(deck(corner, run))
        result = folder / "out.raw"
        if result.exists():
            result.unlink()
        with open(folder / "run.log", "w") as log:
            status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT).returncode
        text = (folder / "run.log").read_text(errors="replace")
        if "imestep too small" not in text:
            break
        print(f"{run.label}: time step stalled with a {step * 1e9:.1f} ns limit", file=sys.stderr)
    for bad in ("Error", "error:", "imestep too small", "doAnalyses"):
        if bad in text:
            raise BenchError(f"{run.label}: ngspice reported '{bad}', see {folder / 'run.log'}")
    if status != 0 or not result.exists():
        raise BenchError(f"{run.label}: ngspice failed with status {status}, see {folder / 'run.log'}")
    vectors = raw.read(result)
    if vectors["time"][-1] < run.stop * 0.999:
        raise BenchError(f"{run.label}: transient stopped at {vectors['time'][-1]:.3e} s")
    return vectors


def simulate_all(corner, runs, workers):
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        return list(pool.map(lambda run: simulate(corner, run), runs))


def workers():
    """ngspice processes for one command bench. signoff already runs one bench per core, so a
    bench's own workers come on top: a third of the cores keeps a whole run of three lock
    corners beside the other benches near one process per core."""
    cores = len(os.sched_getaffinity(0))
    return max(1, min(3, cores // 3))


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def bench_main(main, label):
    """Runs a command bench; a failed simulation or reading exits non-zero with its reason."""
    try:
        main()
    except (BenchError, measure.MeasureError, raw.RawError, OSError, ValueError) as error:
        print(f"{label} bench failed: {error}", file=sys.stderr)
        sys.exit(1)


# ------------------------------------------------------------------------------
# Readings
# ------------------------------------------------------------------------------

def vector(vectors, name):
    key = name.lower()
    if key not in vectors:
        raise BenchError(f"vector {name} was not saved")
    return vectors[key]


def edges(vectors, name, vdd, direction, start=0.0, stop=np.inf):
    times = measure.crossings(vectors["time"], vector(vectors, name), vdd / 2, direction)
    return times[(times >= start) & (times <= stop)]


def vco_frequency(vectors, vdd, start, stop):
    return measure.frequency(edges(vectors, "v(vco_out)", vdd, 1, start, stop))


def centres(vectors, vdd, start=0.0):
    early = edges(vectors, "v(xdut.sae)", vdd, -1, start)
    late = edges(vectors, "v(xdut.sal)", vdd, -1, start)
    return measure.sampling_centres(early, late)


def null_time(vectors):
    """Null of the copy line's isolated pulse, as a delay from launch."""
    t = vectors["time"]
    pulse = vector(vectors, "v(copy_rx)") - line.COMMON_MODE
    window = (t >= COPY_LAUNCH - 1e-9) & (t <= COPY_LAUNCH + 6 * line.UI)
    if np.count_nonzero(window) < 50:
        raise BenchError("copy line pulse not recorded")
    return measure.wave_difference_null(t[window] - COPY_LAUNCH, pulse[window])


def decisions(vectors, vdd, late_edges):
    dpos = measure.sample_at(vectors["time"], vector(vectors, "v(dpos)"), late_edges) > vdd / 2
    dneg = measure.sample_at(vectors["time"], vector(vectors, "v(dneg)"), late_edges) > vdd / 2
    return measure.decision_values(dpos, dneg)


def power_mw(vectors, vdd, start, stop):
    t = vectors["time"]
    current = -vector(vectors, "i(vsupply)")
    window = (t >= start) & (t <= stop)
    if np.count_nonzero(window) < 10:
        raise BenchError("power window holds no points")
    energy = np.trapezoid(current[window] * vdd, t[window])
    return energy / (t[window][-1] - t[window][0]) * 1e3
