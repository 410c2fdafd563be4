# ------------------------------------------------------------------------------
# loop.py  sampled model of the wave-difference timing loop
# ------------------------------------------------------------------------------

import argparse
import csv
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from alotrack import line, measure, stream

BAUD_HZ        = line.BAUD
UI             = line.UI
VCO_HZ         = 2 * BAUD_HZ
VREF           = 0.4
HOLD_STEP      = 0.01         # releases are held 1% fast and 1% slow
STRETCH        = 180          # symbols read after release
DECIDE_AFTER   = 150
REFERENCE_LEAD = 140          # the reference is released this many symbols earlier
PERIOD         = 2 ** 20 - 1  # scrambler period, symbols
STREAM_LENGTH  = PERIOD + 400  # every scanned start with its stretch
LOCK_LIMIT     = 150          # the specification's lock row, symbols

NOMINAL_K_OVER_KC = 0.19
SCAN_RATIOS       = (0.15, 0.16, 0.17, 0.18, 0.19, 0.20, 0.21, 0.22, 0.23)
SCAN_DELAYS       = (0.3, 0.4)
SCAN_STEP         = 50        # symbols between scanned starts
BATCH_STARTS      = 400       # starts run as one numpy batch
TASK_STARTS       = 2000      # starts handed to a worker at a time
NORMAL_PHASE      = 0.25      # release phases up to this far from the null count as normal, UI
PHASES            = np.round(np.arange(-0.50, 0.50, 0.05), 2)
LEADS             = tuple(range(80, 201, 10))
LEAD_SHARE        = 0.02      # reference residue allowed, share of the VCTRL band
LEAD_STUDY        = 22000     # symbols of the stream over which the lead is studied
LEAD_STEP         = 10
LOCKED_AFTER      = 600       # symbols after which a long reference counts as fully locked
LOCK_MARGIN       = 120       # the project's margin of 25% under the lock limit, symbols
WORKERS           = 3

# Last K/Kc of each corner from the lock bench's forced points (k_over_kc_forced), used only to
# send each of the worst stretches to the corner nearest the K/Kc that found it
CORNER_RATIOS = {"tt": 0.198, "ss_cold": 0.177, "ff_hot": 0.183}

STRETCH_TABLE = Path(__file__).with_name("stretches.csv")


@dataclass(frozen=True)
class Loop:
    c1: float = 0.25e-12          # one unit of 0.25 pF
    ct: float = 1.5e-12           # 6 units
    cu: float = 1.0e-12           # 4 units a channel; the series transfer passes cu/2
    ccen: float = 14.25e-12       # slow-centre share 1/10.5 a mark
    kvco: float = 15e6            # Hz/V at the 20 MHz point
    vco_centre: float = 0.6       # control for 20 MHz
    delay: float = 0.3            # update after the frame centre, in frames
    offset: float = 0.0           # integrator input offset, V

    # acquisition aids, off by default because the circuit has none
    bound: float = np.inf         # largest |VL - VE| passed on the first bound_marks marks, V
    bound_marks: int = 0
    bound_skip: bool = False      # a mark over the bound is skipped as a zero, not clipped
    early_ccen: float = 0.0       # part of Ccen that CT shares with on the first early_marks marks
    early_marks: int = 0

    @property
    def transfer_gain(self):
        return (self.cu / 2) / (self.c1 + self.ct)

    @property
    def kc(self):
        return 2 * (2 * self.c1 + self.ct) / (self.c1 + self.ct)

    @property
    def centre_share(self):
        return self.ct / (self.ct + self.ccen)

    def k(self, kd):
        return self.transfer_gain * kd * self.kvco / BAUD_HZ

    def with_k_over_kc(self, ratio, kd):
        return replace(self, kvco=ratio * self.kc * BAUD_HZ / (self.transfer_gain * kd))

    def frequency(self, control):
        """VCO law, exponential about the 20 MHz point."""
        return VCO_HZ * np.exp(self.kvco / VCO_HZ * (np.asarray(control) - self.vco_centre))

    def control(self, frequency):
        return self.vco_centre + VCO_HZ / self.kvco * np.log(np.asarray(frequency) / VCO_HZ)


class Line:
    """Received stream as the sum of isolated pulses, evaluated at arrays of times."""

    def __init__(self, symbols, first_launch=0.0, pulse=None):
        self.pulse = pulse or line.ReceivedPulse()
        self.step = self.pulse.t[1] - self.pulse.t[0]
        self.table = self.pulse.v
        self.symbols = np.asarray(symbols)
        self.first_launch = first_launch
        self.threshold = self.pulse.peak / 2

    def __call__(self, t):
        t = np.asarray(t, dtype=float)
        newest = np.floor((t - self.first_launch) / UI).astype(int)
        last = len(self.symbols) - 1
        total = np.zeros_like(t)
        for lag in range(self.pulse.span):
            index = newest - lag
            present = (index >= 0) & (index <= last)
            symbol = np.where(present, self.symbols[np.clip(index, 0, last)], 0)
            position = (t - self.first_launch - index * UI) / self.step
            whole = position.astype(int)
            cell = np.clip(whole, 0, len(self.table) - 2)
            frac = position - cell
            value = self.table[cell] * (1 - frac) + self.table[cell + 1] * frac
            total += np.where(whole + 1 < len(self.table), symbol * value, 0.0)
        return total


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

@dataclass
class Run:
    centres: np.ndarray        # frame centre times, one row a run
    controls: np.ndarray       # control voltage after each frame's update
    updates: np.ndarray        # time of each frame's update
    decisions: np.ndarray      # slicer decision of each frame
    start_control: np.ndarray  # control during the hold, one a run


def run_loop(loop, received, first_centre, frames, start_frequency, centre_control=None):
    """Frames of a batch of runs from release: hold preset, then updates on marks only."""
    first_centre, start_frequency = np.broadcast_arrays(np.atleast_1d(np.asarray(first_centre, float)),
                                                        np.asarray(start_frequency, float))
    control = loop.control(start_frequency)
    start_control = control.copy()
    term = control.copy()
    centre = control.copy() if centre_control is None else np.broadcast_to(centre_control, control.shape).copy()
    batch = control.shape
    centres = np.empty(batch + (frames,))
    controls = np.empty(batch + (frames,))
    updates = np.empty(batch + (frames,))
    decisions = np.zeros(batch + (frames,), dtype=np.int8)
    total = loop.c1 + loop.ct
    c = first_centre.copy()

    # Ccen in two sections: CT shares with early_ccen alone on the first early_marks marks,
    # while the rest holds its preset and joins on the last of them
    rest = loop.ccen - loop.early_ccen
    held = centre.copy()
    marks = np.zeros(batch, dtype=int)

    for frame in range(frames):
        f_old = loop.frequency(control)
        half = 0.5 / f_old
        early, middle, late = received(np.stack((c - half, c, c + half)))
        sliced = np.where(middle > received.threshold, 1, np.where(middle < -received.threshold, -1, 0))
        bounded = (marks < loop.bound_marks) & (sliced != 0)
        marks = marks + (sliced != 0)
        skipped = bounded & (np.abs(late - early) > loop.bound) if loop.bound_skip else False
        decision = np.where(skipped, 0, sliced)
        mark = decision != 0

        # transfer with CT across C1
        difference = np.where(bounded, np.clip(late - early, -loop.bound, loop.bound), late - early)
        charge = decision * loop.cu / 2 * difference + total * loop.offset
        control = np.where(mark, (loop.c1 * (control - VREF) + loop.ct * (term - VREF) - charge) / total + VREF,
                           control)

        # CT shares with Ccen
        joined = np.where(marks >= loop.early_marks, rest, 0.0)
        shared = (loop.ct * control + loop.early_ccen * centre + joined * held) / (loop.ct + loop.early_ccen + joined)
        centre = np.where(mark, shared, centre)
        held = np.where(mark & (joined > 0), shared, held)
        term = np.where(mark, centre, term)

        f_new = loop.frequency(control)
        centres[..., frame] = c
        controls[..., frame] = control
        updates[..., frame] = c + loop.delay * 2 / f_old
        decisions[..., frame] = sliced
        c = c + loop.delay * 2 / f_old + (1 - loop.delay) * 2 / f_new
    return Run(centres, controls, updates, decisions, start_control)


# ------------------------------------------------------------------------------
# Readings, as in the lock bench
# ------------------------------------------------------------------------------

def per_symbol(index, values, count):
    """measure.per_symbol over a batch: first frame of each symbol, gaps repeat the symbol before."""
    rows = np.arange(index.shape[0])
    out = np.full((index.shape[0], count), np.nan)
    for frame in reversed(range(index.shape[1])):
        symbol = index[:, frame]
        inside = (symbol >= 0) & (symbol < count)
        out[rows[inside], symbol[inside]] = values[inside, frame]
    if np.any(np.isnan(out[:, 0]) & np.isnan(out[:, 1])):
        raise measure.MeasureError("no frame maps to the first symbols of the stretch")
    out[:, 0] = np.where(np.isnan(out[:, 0]), out[:, 1], out[:, 0])
    for symbol in range(1, count):
        out[:, symbol] = np.where(np.isnan(out[:, symbol]), out[:, symbol - 1], out[:, symbol])
    return out


def frame_counts(index, count):
    """Frames that map to each symbol -1 .. count-1 (column 0 is symbol -1)."""
    rows = np.repeat(np.arange(index.shape[0]), index.shape[1])
    symbol = index.ravel()
    inside = (symbol >= -1) & (symbol < count)
    counts = np.zeros((index.shape[0], count + 1), dtype=int)
    np.add.at(counts, (rows[inside], symbol[inside] + 1), 1)
    return counts


def cycle_slips(index, count=STRETCH):
    """Symbols 0 .. count-1 with no frame centre or with two.

    Symbol 0 without a frame is no slip when the first frame fell on symbol -1, which a release
    at -0.5 UI can do; per_symbol fills it from symbol 1.
    """
    counts = frame_counts(np.atleast_2d(index), count)[:, 1:]
    wrong = counts != 1
    wrong[:, 0] &= ~((counts[:, 0] == 0) & (np.atleast_2d(index)[:, 0] == -1))
    return wrong.sum(axis=1)


def decision_errors(index, decisions, transmitted):
    """measure.decision_errors over a batch, symbols DECIDE_AFTER+1 .. STRETCH-1."""
    counts = frame_counts(index, STRETCH)[:, 1:]
    decided = per_symbol(index, decisions.astype(float), STRETCH)
    window = slice(DECIDE_AFTER + 1, STRETCH)
    wrong = (counts[:, window] != 1) | (decided[:, window] != transmitted[:, window])
    return wrong.sum(axis=1)


def settle(difference, band):
    """measure.settle_symbols (window 1) over a batch; band broadcasts against the rows."""
    # same running-mean arithmetic as the bench, so a reading on the band edge agrees
    sums = np.cumsum(np.concatenate((np.zeros((difference.shape[0], 1)), difference), axis=1), axis=1)
    inside = np.abs(sums[:, 1:] - sums[:, :-1]) <= np.reshape(band, (-1, 1))
    outside = ~inside
    last_outside = difference.shape[1] - 1 - np.argmax(outside[:, ::-1], axis=1)
    reading = np.where(outside.any(axis=1), last_outside + 1, 0)
    return np.where(inside[:, -1], reading, difference.shape[1] + 1)


def controls_at(run, times):
    """Control of each run at its own times (last update at or before each time)."""
    rows = np.arange(run.controls.shape[0])
    frames = run.controls.shape[1]
    position = np.full(len(rows), -1)
    out = np.empty(times.shape)
    for column in range(times.shape[1]):
        while True:
            following = np.minimum(position + 1, frames - 1)
            ahead = (position + 1 < frames) & (run.updates[rows, following] <= times[:, column])
            if not ahead.any():
                break
            position = position + ahead
        out[:, column] = np.where(position >= 0, run.controls[rows, np.maximum(position, 0)], run.start_control)
    return out


def symbols_of(run, origin, count=STRETCH):
    """Per-symbol phase and control of a batch of runs, each against its own stretch origin."""
    origin = np.reshape(origin, (-1, 1))
    index, phase = measure.symbol_phase(run.centres, origin)
    phases = per_symbol(index, phase, count)
    controls = controls_at(run, origin + np.arange(count) * UI)
    return phases, controls, index


def bands(loop):
    """VCTRL band of the fast and the slow release, as the bench takes it from forced points."""
    reference = loop.control(VCO_HZ)
    return np.array([measure.control_band(loop.control(VCO_HZ * (1 + sign * HOLD_STEP)), reference)
                     for sign in (1, -1)])


def read_releases(loop, received, null, starts, phases, lead=REFERENCE_LEAD):
    """Lock readings of every start and release phase, each against its own locked reference.

    Returns arrays over (start, phase): lock, and over (start, phase, release) with the fast
    release first: vctrl, phase, slips; errors counts both releases.
    """
    starts = np.asarray(starts, dtype=int)
    phases = np.asarray(phases, dtype=float)
    origin = starts * UI + null

    # reference at its own lock phase and 20.00 MHz
    reference = run_loop(loop, received, origin - lead * UI, lead + STRETCH + 4, VCO_HZ)
    ref_phase, ref_control, _ = symbols_of(reference, origin)

    # releases over (start, phase, fast/slow)
    shape = (len(starts), len(phases), 2)
    release_origin = np.broadcast_to(origin[:, None, None], shape).ravel()
    first = release_origin + np.broadcast_to(phases[None, :, None], shape).ravel() * UI
    hold = np.broadcast_to(VCO_HZ * np.array([1 + HOLD_STEP, 1 - HOLD_STEP]), shape).ravel()
    releases = run_loop(loop, received, first, STRETCH + 4, hold)
    phase, control, index = symbols_of(releases, release_origin)

    reference_row = np.broadcast_to(np.arange(len(starts))[:, None, None], shape).ravel()
    band = np.broadcast_to(bands(loop), shape).ravel()
    vctrl = settle(control - ref_control[reference_row], band)
    phase_reading = settle(measure.wrap_ui(phase - ref_phase[reference_row]), 0.05)
    transmitted = received.symbols[np.repeat(starts, shape[1] * 2)[:, None] + np.arange(STRETCH)]
    errors = decision_errors(index, releases.decisions, transmitted)

    vctrl, phase_reading = vctrl.reshape(shape), phase_reading.reshape(shape)
    return {
        "lock": np.maximum(vctrl, phase_reading).max(axis=2),
        "vctrl": vctrl,
        "phase": phase_reading,
        "slips": cycle_slips(index).reshape(shape),
        "errors": errors.reshape(shape).sum(axis=2),
    }


class Stretch:
    """A stretch of the stream from stream symbol `start`, on a line launched from symbol 0 at t = 0."""

    def __init__(self, stream_symbols, start, received=None):
        self.start = int(start)
        self.received = received or Line(stream_symbols)
        self.transmitted = np.asarray(stream_symbols)[self.start:self.start + STRETCH]


def lock_reading(loop, stretch, null, phase0):
    """Lock figures of the two releases of one stretch read against the locked reference."""
    found = read_releases(loop, stretch.received, null, [stretch.start], [phase0])
    return {
        "lock": int(found["lock"][0, 0]),
        "vctrl": [int(value) for value in found["vctrl"][0, 0]],
        "phase": [int(value) for value in found["phase"][0, 0]],
        "slips": [int(value) for value in found["slips"][0, 0]],
        "errors": int(found["errors"][0, 0]),
    }


def worst_phase(loop, stretch, null, phases=PHASES):
    """Release phase with the longest lock reading, and that reading."""
    found = read_releases(loop, stretch.received, null, [stretch.start], phases)
    worst = int(np.argmax(found["lock"][0]))
    return float(phases[worst]), lock_reading(loop, stretch, null, float(phases[worst]))


# ------------------------------------------------------------------------------
# Line, stream and nominal loop
# ------------------------------------------------------------------------------

def characteristic_slope(received, null, span=4000, delta=0.02):
    """Kd: slope of the data-averaged wave-difference characteristic at the null, V/UI."""
    marks = np.arange(20, span)
    marks = marks[received.symbols[marks] != 0]
    symbol = received.symbols[marks]

    def mean_difference(shift):
        c = received.first_launch + (marks + shift) * UI + null
        return np.mean(symbol * (received(c + UI / 4) - received(c - UI / 4)))

    return float((mean_difference(-delta) - mean_difference(delta)) / (2 * delta))


_SETTING = {}


def setting():
    """Pulse, null, stream, received line and Kd shared by every run of the model."""
    if not _SETTING:
        pulse = line.ReceivedPulse()
        null = measure.wave_difference_null(pulse.t, pulse.v)
        symbols = stream.symbols(STREAM_LENGTH)
        received = Line(symbols, 0.0, pulse)
        _SETTING.update(pulse=pulse, null=null, symbols=symbols, received=received,
                        kd=characteristic_slope(received, null))
    return _SETTING


def stretch_table(path=STRETCH_TABLE):
    with open(path, newline="") as handle:
        rows = [row for row in csv.DictReader(line for line in handle if not line.startswith("#"))]
    return [{"k_over_kc": float(row["k_over_kc"]), "rank": int(row["rank"]), "start": int(row["start"]),
             "phase": float(row["phase_ui"]), "delay": float(row["delay"]), "lock": int(row["lock_symbols"]),
             "slips": int(row["slips"])} for row in rows]


def bench_stretch(k_over_kc, path=STRETCH_TABLE):
    """(start, phase) for a bench at this K/Kc: the worse of the two table rows around it.

    Outside the scanned range the nearest row is taken.
    """
    rows = sorted((row for row in stretch_table(path) if row["rank"] == 1), key=lambda row: row["k_over_kc"])
    ratios = np.array([row["k_over_kc"] for row in rows])
    upper = int(np.clip(np.searchsorted(ratios, k_over_kc - 1e-9), 0, len(rows) - 1))
    exact = abs(ratios[upper] - k_over_kc) < 1e-9
    lower = upper if exact or k_over_kc < ratios[0] or k_over_kc > ratios[-1] else upper - 1
    chosen = max((rows[lower], rows[upper]), key=lambda row: row["lock"])
    return chosen["start"], chosen["phase"]


def nominal(k_over_kc=NOMINAL_K_OVER_KC):
    """Nominal loop, stretch and null shared by the model table and the lock bench."""
    shared = setting()
    loop = Loop().with_k_over_kc(k_over_kc, shared["kd"])
    start, _ = bench_stretch(k_over_kc)
    return loop, Stretch(shared["symbols"], start, shared["received"]), shared["null"], shared["kd"], \
        shared["symbols"]

# ------------------------------------------------------------------------------
# Acquisition aids
# ------------------------------------------------------------------------------

# Each aid acts on the first marks after every release, the reference's included. The bound
# clips the wave difference that a mark transfers; the skip treats a mark whose difference
# passes the bound as a zero; the early share lets CT share with a small section of Ccen while
# the rest holds its preset. None of them is in the circuit yet.
AIDS = {
    "none":   {},
    "bound":  {"bound": 0.07, "bound_marks": 3},
    "skip":   {"bound": 0.20, "bound_marks": 5, "bound_skip": True},
    "centre": {"early_ccen": 3.0e-12, "early_marks": 6},
}


def scan_loop(ratio, delay, aid, kd):
    return replace(Loop().with_k_over_kc(ratio, kd), delay=delay, **AIDS[aid])


# ------------------------------------------------------------------------------
# Whole-period scan
# ------------------------------------------------------------------------------

def long_reference(loop, received, null, segment=LEAD_STUDY):
    """Locked references through the whole stream: jitter, slips and errors of a locked loop.

    The stream is cut into segments run as one batch, each released at the null at 20.00 MHz
    and read from LOCKED_AFTER symbols on. The first segment also serves the lead study.
    """
    span = received.pulse.span
    frames = segment - span - 20
    last = len(received.symbols) - frames - 20
    releases = np.unique(np.append(np.arange(span, last, frames - LOCKED_AFTER), last))
    run = run_loop(loop, received, releases * UI + null, frames, VCO_HZ)
    index, phase = measure.symbol_phase(run.centres, null)
    locked = index >= releases[:, None] + LOCKED_AFTER
    slips = 0
    for row, release in enumerate(releases):
        counts = np.bincount(index[row][locked[row]] - release - LOCKED_AFTER)[:-1]
        slips += int(np.sum(counts != 1))
    errors = np.sum(run.decisions[locked] != received.symbols[index[locked]])
    return run, {"jitter": float(np.std(phase[locked])), "locked_slips": slips, "locked_errors": int(errors),
                 "locked_symbols": int(np.sum(locked))}


def lead_residue(loop, received, null, long_run, starts, leads=LEADS):
    """Largest |VCTRL| of each lead's reference from the fully locked one over the stretch, in bands."""
    times = np.asarray(starts)[:, None] * UI + null + np.arange(STRETCH) * UI
    position = np.searchsorted(long_run.updates[0], times, side="right") - 1
    locked = long_run.controls[0][position]
    band = bands(loop).min()
    shares = []
    for lead in leads:
        origin = np.asarray(starts) * UI + null
        run = run_loop(loop, received, origin - lead * UI, lead + STRETCH + 4, VCO_HZ)
        shares.append(float(np.max(np.abs(controls_at(run, times) - locked)) / band))
    return shares


def reference_case(case):
    """Long locked references and the lead study of one K/Kc and delay (runs in a worker)."""
    ratio, delay, aid = case
    shared = setting()
    received, null = shared["received"], shared["null"]
    loop = scan_loop(ratio, delay, aid, shared["kd"])
    began = time.process_time()
    run, locked = long_reference(loop, received, null)
    study_starts = np.arange(LOCKED_AFTER, LEAD_STUDY - STRETCH - 20, LEAD_STEP)
    shares = lead_residue(loop, received, null, run, study_starts)
    return {"shares": shares, "cpu": time.process_time() - began, **locked}


def scan_part(part):
    """Lock readings of one K/Kc, delay and aid over some of the starts (runs in a worker)."""
    ratio, delay, aid, starts = part
    shared = setting()
    loop = scan_loop(ratio, delay, aid, shared["kd"])
    began = time.process_time()
    found = {key: [] for key in ("lock", "slips", "errors")}
    for batch in np.array_split(starts, int(np.ceil(len(starts) / BATCH_STARTS))):
        readings = read_releases(loop, shared["received"], shared["null"], batch, PHASES)
        for key in found:
            found[key].append(readings[key])
    return {key: np.concatenate(value) for key, value in found.items()}, time.process_time() - began


def scan_starts(step=SCAN_STEP, offset=0):
    """Starts over exactly one scrambler period, the first one with room for the reference's lead."""
    first = REFERENCE_LEAD + line.ReceivedPulse().span
    return np.arange(first + offset, first + PERIOD, step)


def scan(ratios, delays, aid, starts, workers=WORKERS, study=True):
    """Readings of every (K/Kc, delay) case over the starts, on `workers` processes."""
    cases = [(ratio, delay) for ratio in ratios for delay in delays]
    pieces = np.array_split(starts, int(np.ceil(len(starts) / TASK_STARTS)))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        studies = [pool.submit(reference_case, (ratio, delay, aid)) if study else None for ratio, delay in cases]
        parts = [[pool.submit(scan_part, (ratio, delay, aid, piece)) for piece in pieces] for ratio, delay in cases]
        results = []
        for (ratio, delay), future, case_parts in zip(cases, studies, parts):
            found = [part.result() for part in case_parts]
            case = {key: np.concatenate([readings[key] for readings, _ in found]) for key in ("lock", "slips", "errors")}
            case.update(ratio=ratio, delay=delay, aid=aid, starts=starts, cpu=sum(cpu for _, cpu in found))
            if future is not None:
                reference = future.result()
                case["cpu"] += reference.pop("cpu")
                case.update(reference)
            results.append(case)
    return results


def scan_summary(lock, starts, delays, phases=PHASES, limit=LOCK_LIMIT):
    """Median, 99th percentile, worst with its place and count over the limit of readings over
    (delay, start, phase)."""
    lock = np.asarray(lock)
    worst = np.unravel_index(np.argmax(lock), lock.shape)
    return {
        "median": float(np.median(lock)),
        "p99": float(np.percentile(lock, 99)),
        "worst": int(lock[worst]),
        "delay": float(delays[worst[0]]),
        "start": int(starts[worst[1]]),
        "phase": float(phases[worst[2]]),
        "over": int(np.sum(lock > limit)),
        "starts_over": int(np.sum(np.any(lock > limit, axis=(0, 2)))),
        "over_margin": int(np.sum(lock > LOCK_MARGIN)),
    }


def ratio_summary(cases, ratio):
    """scan_summary of one K/Kc over both delays, and over the normal release phases alone."""
    chosen = [case for case in cases if case["ratio"] == ratio]
    lock = np.stack([case["lock"] for case in chosen])
    delays = [case["delay"] for case in chosen]
    normal = np.abs(PHASES) <= NORMAL_PHASE + 1e-9
    found = scan_summary(lock, chosen[0]["starts"], delays)
    inner = scan_summary(lock[:, :, normal], chosen[0]["starts"], delays, PHASES[normal])
    found.update(normal_median=inner["median"], normal_worst=inner["worst"])
    return found


def case_row(case):
    """Per-delay details of one case: slips and decision errors of the releases."""
    lock = case["lock"]
    worst = np.unravel_index(np.argmax(lock), lock.shape)
    slipped = case["slips"].sum(axis=2)
    return {
        "median": float(np.median(lock)),
        "p99": float(np.percentile(lock, 99)),
        "worst": int(lock[worst]),
        "start": int(case["starts"][worst[0]]),
        "phase": float(PHASES[worst[1]]),
        "slips_there": int(slipped[worst]),
        "over120": int(np.sum(lock > LOCK_MARGIN)),
        "over150": int(np.sum(lock > LOCK_LIMIT)),
        "slipping": int(np.sum(slipped > 0)),
        "slips": int(slipped.sum()),
        "errors": int(case["errors"].sum()),
        "erring": int(np.sum(case["errors"] > 0)),
    }


def worst_stretches(cases, count=3):
    """Worst readings over both delays at one K/Kc, one a start."""
    best = {}
    for case in cases:
        per_start = case["lock"].max(axis=1)
        for row in np.nonzero(per_start >= np.sort(per_start)[-count])[0]:
            start = int(case["starts"][row])
            column = int(np.argmax(case["lock"][row]))
            entry = (int(per_start[row]), start, float(PHASES[column]), case["delay"],
                     int(case["slips"][row, column].sum()))
            if entry[0] > best.get(start, (-1,))[0]:
                best[start] = entry
    return sorted(best.values(), key=lambda entry: (-entry[0], entry[1]))[:count]


def write_stretches(cases, step, path=STRETCH_TABLE):
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by make model from model/loop.py; worst readings of the plain loop, every "
                     f"{step}th start over the whole scrambler period\n")
        writer = csv.writer(handle)
        writer.writerow(["k_over_kc", "rank", "start", "phase_ui", "delay", "lock_symbols", "slips"])
        for ratio in sorted({case["ratio"] for case in cases}):
            found = worst_stretches([case for case in cases if case["ratio"] == ratio])
            for rank, (lock, start, phase, delay, slips) in enumerate(found, start=1):
                writer.writerow([f"{ratio:.2f}", rank, start, f"{phase:+.2f}", f"{delay:.1f}", lock, slips])


# ------------------------------------------------------------------------------
# Design table
# ------------------------------------------------------------------------------

def design_table(aid="none", step=SCAN_STEP, offset=0, ratios=SCAN_RATIOS, write=True):
    began = time.time()
    shared = setting()
    loop = Loop().with_k_over_kc(NOMINAL_K_OVER_KC, shared["kd"])
    pulse, null = shared["pulse"], shared["null"]
    print(f"received peak {pulse.peak:.3f} V, null {null / UI:.3f} UI after launch, "
          f"Kd {shared['kd']:.3f} V/UI data-averaged")
    print(f"C1 {loop.c1 * 1e12:.2f} pF, CT {loop.ct * 1e12:.2f} pF (CT/C1 {loop.ct / loop.c1:.1f}), "
          f"Cu {loop.cu * 1e12:.2f} pF a channel, Ccen {loop.ccen * 1e12:.1f} pF "
          f"(share {loop.centre_share:.4f} = 1/{1 / loop.centre_share:.1f})")
    print(f"transfer gain (Cu/2)/(C1+CT) = {loop.transfer_gain:.3f}, Kc = 2(2C1+CT)/(C1+CT) = {loop.kc:.3f}")
    aided = replace(loop, **AIDS[aid])
    if aid == "bound":
        print(f"aid 'bound': |VL - VE| clipped to {aided.bound * 1e3:.0f} mV on the first {aided.bound_marks} marks "
              f"after release, a VCTRL step of at most {aided.transfer_gain * aided.bound * 1e3:.1f} mV from the "
              "transfer")
    elif aid == "skip":
        print(f"aid 'skip': a mark with |VL - VE| over {aided.bound * 1e3:.0f} mV is skipped as a zero on the first "
              f"{aided.bound_marks} marks after release")
    elif aid == "centre":
        share = aided.ct / (aided.ct + aided.early_ccen)
        print(f"aid 'centre': CT shares with {aided.early_ccen * 1e12:.2f} pF of Ccen (share 1/{1 / share:.1f}) on "
              f"the first {aided.early_marks} marks after release, the other "
              f"{(aided.ccen - aided.early_ccen) * 1e12:.2f} pF holding its preset and joining on the last of them")
    else:
        print("plain loop, no acquisition aid")

    starts = scan_starts(step, offset)
    results = scan(ratios, SCAN_DELAYS, aid, starts)

    # reference lead
    print()
    print(f"Reference lead: largest |VCTRL| difference over stretch symbols 0 to {STRETCH - 1} between a reference "
          f"released LEAD symbols ahead (at the null, 20.00 MHz) and one locked since symbol {pulse.span}, "
          f"over starts from {LOCKED_AFTER} to {LEAD_STUDY - STRETCH - 20} every {LEAD_STEP}, as a share of the "
          "fast release's band")
    print("band = 0.05 x |VCTRL(20.20 MHz) - VCTRL(20.00 MHz)| = 0.05 x (20 MHz / Kvco) x ln 1.01")
    print("K/Kc  delay  band (mV)  " + "  ".join(f"{lead:>6d}" for lead in LEADS))
    for case in results:
        band = bands(loop.with_k_over_kc(case["ratio"], shared["kd"])).min()
        print(f"{case['ratio']:.2f}  {case['delay']:.1f}    {band * 1e3:7.3f}  "
              + "  ".join(f"{share:6.4f}" for share in case["shares"]))
    worst_share = np.max([case["shares"] for case in results], axis=0)
    chosen = next((lead for lead, share in zip(LEADS, worst_share) if share <= LEAD_SHARE), None)
    print("worst                 " + "  ".join(f"{share:6.4f}" for share in worst_share))
    print(f"shortest lead with every residue at most {LEAD_SHARE} of the band: {chosen}")
    if REFERENCE_LEAD in LEADS:
        share = worst_share[LEADS.index(REFERENCE_LEAD)]
        case = max(results, key=lambda case: case["shares"][LEADS.index(REFERENCE_LEAD)])
        band = bands(loop.with_k_over_kc(case["ratio"], shared["kd"])).min()
        print(f"REFERENCE_LEAD {REFERENCE_LEAD}: worst residue {share * band * 1e6:.2f} uV against a band of "
              f"{band * 1e6:.0f} uV (K/Kc {case['ratio']:.2f}, delay {case['delay']:.1f}), {share:.4f} of the band")
    if chosen != REFERENCE_LEAD:
        print(f"REFERENCE_LEAD {REFERENCE_LEAD} is not the lead found here")

    # whole-period scan
    print()
    print(f"Whole-period scan: {len(starts)} starts from {starts[0]} to {starts[-1]} every {step} "
          f"(period {PERIOD}), phases {PHASES[0]:+.2f} to {PHASES[-1]:+.2f} UI, lead {REFERENCE_LEAD}, "
          f"stretch {STRETCH}")
    print(f"Locked references: {results[0]['locked_symbols']} symbols a case, read from {LOCKED_AFTER} symbols "
          "after each segment's release")
    print("K/Kc  Kvco    delay  median  p99    worst  at start, phase   slips  >120  >150  "
          "slipping  slips  errors  jitter (UI rms)  locked-run slips, errors")
    for case in results:
        row = case_row(case)
        kvco = loop.with_k_over_kc(case["ratio"], shared["kd"]).kvco
        print(f"{case['ratio']:.2f}  {kvco / 1e6:5.2f}  {case['delay']:.1f}    {row['median']:5.1f}  "
              f"{row['p99']:5.1f}  {row['worst']:5d}  {row['start']:7d}, {row['phase']:+.2f}  {row['slips_there']:5d}  "
              f"{row['over120']:4d}  {row['over150']:4d}  {row['slipping']:8d}  {row['slips']:5d}  "
              f"{row['errors']:6d}  {case['jitter']:15.4f}  {case['locked_slips']}, {case['locked_errors']}")

    # each K/Kc over both delays
    print()
    print(f"Each K/Kc over both delays ({2 * len(starts) * len(PHASES)} readings); normal phases are those within "
          f"{NORMAL_PHASE} UI of the null")
    print("K/Kc  median  p99    worst  at start, phase, delay   >150  starts >150  >120  normal median, worst")
    summaries = {}
    for ratio in ratios:
        row = summaries[ratio] = ratio_summary(results, ratio)
        print(f"{ratio:.2f}  {row['median']:6.1f}  {row['p99']:5.1f}  {row['worst']:5d}  {row['start']:7d}, "
              f"{row['phase']:+.2f}, {row['delay']:.1f}   {row['over']:4d}  {row['starts_over']:11d}  "
              f"{row['over_margin']:4d}  {row['normal_median']:6.1f}, {row['normal_worst']:3d}")

    # window
    print()
    for limit, name in ((LOCK_LIMIT, "the lock limit"), (LOCK_MARGIN, "the 25% margin")):
        inside = [ratio for ratio in ratios if summaries[ratio]["worst"] <= limit]
        print(f"K/Kc with the worst reading at most {limit} symbols ({name}) at both delays: "
              + (", ".join(f"{ratio:.2f}" for ratio in inside) or "none"))

    if write:
        write_stretches(results, step)
        print(f"worst stretches written to {STRETCH_TABLE.name}")
    print(f"scan time {time.time() - began:.0f} s on {WORKERS} processes, "
          f"{sum(case['cpu'] for case in results):.0f} s of processor time")
    return results


# ------------------------------------------------------------------------------
# Model against transistors
# ------------------------------------------------------------------------------

def check_stretches(corner_ratios=CORNER_RATIOS, count=3, path=STRETCH_TABLE):
    """CORNER START,PHASE K/Kc of the worst stretches of the table, one a line, each sent to the
    corner whose K/Kc is nearest the one that found it.

    Many stretches read 181 (never settled), so equal readings go first to the K/Kc nearest a
    corner, then to the lower start.
    """
    def distance(row):
        return min(abs(ratio - row["k_over_kc"]) for ratio in corner_ratios.values())

    def order(row):
        return -row["lock"], round(distance(row), 6), row["start"]

    best = {}
    for row in stretch_table(path):
        if row["start"] not in best or order(row) < order(best[row["start"]]):
            best[row["start"]] = row
    worst = sorted(best.values(), key=order)[:count]
    if len(worst) < count:
        raise SystemExit(f"fewer than {count} stretches in {path.name}")
    lines = []
    for row in worst:
        corner = min(corner_ratios, key=lambda name: abs(corner_ratios[name] - row["k_over_kc"]))
        lines.append(f"{corner} {row['start']},{row['phase']:+.2f} {row['k_over_kc']:.2f}")
    return lines


def check_readings(k_over_kc, stretches):
    """Model readings of the lock bench's stretches at one K/Kc, each release apart, at both
    update delays, for the comparison with the transistors' lock runs (make model-check)."""
    shared = setting()
    print(f"model at K/Kc {k_over_kc:.3f}: lock, VCTRL and phase readings of the fast and the slow "
          "release, their cycle slips, decision errors")
    for named in stretches:
        start, phase = named.split(",")
        stretch = Stretch(shared["symbols"], int(start))
        for delay in SCAN_DELAYS:
            loop = replace(Loop().with_k_over_kc(k_over_kc, shared["kd"]), delay=delay)
            found = lock_reading(loop, stretch, shared["null"], float(phase))
            print(f"start {int(start):7d}  phase {float(phase):+.2f}  delay {delay:.1f}  lock {found['lock']:3d}  "
                  f"vctrl {found['vctrl'][0]:3d} {found['vctrl'][1]:3d}  phase {found['phase'][0]:3d} "
                  f"{found['phase'][1]:3d}  slips {found['slips'][0]} {found['slips'][1]}  "
                  f"errors {found['errors']}")


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m model.loop", description="sampled-loop design model")
    parser.add_argument("--aid", choices=sorted(AIDS), default="none", help="acquisition aid of the scan")
    parser.add_argument("--step", type=int, default=SCAN_STEP, help="symbols between scanned starts")
    parser.add_argument("--offset", type=int, default=0, help="first scanned start after the earliest one")
    parser.add_argument("--ratios", type=lambda text: tuple(float(value) for value in text.split(",")),
                        default=SCAN_RATIOS, help="K/Kc values, comma-separated")
    parser.add_argument("--check-stretches", nargs="*", metavar="CORNER=K/KC",
                        help="worst stretches with their corners, for make model-check")
    parser.add_argument("--readings", nargs="+", metavar="K/KC START,PHASE",
                        help="model readings at one K/Kc of the lock bench's stretches")
    return parser.parse_args(argv)


def main(argv):
    options = arguments(argv)
    if options.check_stretches is not None:
        ratios = dict(CORNER_RATIOS)
        for named in options.check_stretches:
            corner, ratio = named.split("=")
            ratios[corner] = float(ratio)
        print("\n".join(check_stretches(ratios)))
    elif options.readings is not None:
        if len(options.readings) < 2:
            raise SystemExit("--readings needs a K/Kc and at least one START,PHASE")
        check_readings(float(options.readings[0]), options.readings[1:])
    else:
        default = (options.aid == "none" and options.step == SCAN_STEP and options.offset == 0
                   and options.ratios == SCAN_RATIOS)
        design_table(options.aid, options.step, options.offset, options.ratios, write=default)


if __name__ == "__main__":
    main(sys.argv[1:])
