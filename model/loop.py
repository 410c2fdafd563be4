# ------------------------------------------------------------------------------
# loop.py  sampled model of the wave-difference timing loop
# ------------------------------------------------------------------------------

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
STREAM_LENGTH  = 22000

NOMINAL_K_OVER_KC = 0.19
SCAN_RATIOS       = (0.13, 0.15, 0.17, 0.19, 0.21, 0.23, 0.25)
SCAN_DELAYS       = (0.3, 0.4)
SCAN_STEP         = 10        # symbols between scanned starts
PHASES            = np.round(np.arange(-0.50, 0.50, 0.05), 2)
LEADS             = tuple(range(80, 201, 10))
LEAD_SHARE        = 0.02      # reference residue allowed, share of the VCTRL band
LOCKED_AFTER      = 600       # symbols after which the long reference counts as fully locked
LOCK_MARGIN       = 120       # worst scanned reading allowed, symbols
WORKERS           = 2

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

    for frame in range(frames):
        f_old = loop.frequency(control)
        half = 0.5 / f_old
        early, middle, late = received(np.stack((c - half, c, c + half)))
        decision = np.where(middle > received.threshold, 1, np.where(middle < -received.threshold, -1, 0))
        mark = decision != 0

        # transfer with CT across C1, then CT shares with Ccen
        charge = decision * loop.cu / 2 * (late - early) + total * loop.offset
        control = np.where(mark, (loop.c1 * (control - VREF) + loop.ct * (term - VREF) - charge) / total + VREF,
                           control)
        centre = np.where(mark, (loop.ct * control + loop.ccen * centre) / (loop.ct + loop.ccen), centre)
        term = np.where(mark, centre, term)

        f_new = loop.frequency(control)
        centres[..., frame] = c
        controls[..., frame] = control
        updates[..., frame] = c + loop.delay * 2 / f_old
        decisions[..., frame] = decision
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
# Whole-stream scan
# ------------------------------------------------------------------------------

def long_reference(loop, received, null):
    """One reference through the whole stream: jitter, slips and errors of a locked loop."""
    span = received.pulse.span
    frames = STREAM_LENGTH - span - 20
    run = run_loop(loop, received, span * UI + null, frames, VCO_HZ)
    index, phase = measure.symbol_phase(run.centres[0], null)
    locked = index >= LOCKED_AFTER
    counts = np.bincount(index[locked] - LOCKED_AFTER)[:-1]
    errors = np.sum(run.decisions[0][locked] != received.symbols[index[locked]])
    return run, {"jitter": float(np.std(phase[locked])), "locked_slips": int(np.sum(counts != 1)),
                 "locked_errors": int(errors)}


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


def scan_case(case):
    """Lead study and whole-stream scan of one K/Kc and delay (runs in a worker)."""
    ratio, delay = case
    shared = setting()
    received, null = shared["received"], shared["null"]
    loop = replace(Loop().with_k_over_kc(ratio, shared["kd"]), delay=delay)
    began = time.process_time()

    run, locked = long_reference(loop, received, null)
    study_starts = np.arange(LOCKED_AFTER, STREAM_LENGTH - STRETCH - 20, SCAN_STEP)
    shares = lead_residue(loop, received, null, run, study_starts)

    starts = scan_starts(received)
    found = {key: [] for key in ("lock", "slips", "errors")}
    for chunk in np.array_split(starts, max(1, len(starts) // 200)):
        part = read_releases(loop, received, null, chunk, PHASES)
        found["lock"].append(part["lock"])
        found["slips"].append(part["slips"])
        found["errors"].append(part["errors"])
    found = {key: np.concatenate(value) for key, value in found.items()}
    return {"ratio": ratio, "delay": delay, "kvco": loop.kvco, "starts": starts, "shares": shares,
            "cpu": time.process_time() - began, **locked, **found}


def scan_starts(received):
    first = REFERENCE_LEAD + received.pulse.span
    return np.arange(first, STREAM_LENGTH - STRETCH - 20, SCAN_STEP)


def summary(case):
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
        "over120": int(np.sum(lock > 120)),
        "over150": int(np.sum(lock > 150)),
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
        for row, start in enumerate(case["starts"]):
            column = int(np.argmax(case["lock"][row]))
            entry = (int(per_start[row]), int(start), float(PHASES[column]), case["delay"],
                     int(case["slips"][row, column].sum()))
            if entry[0] > best.get(int(start), (-1,))[0]:
                best[int(start)] = entry
    return sorted(best.values(), key=lambda entry: (-entry[0], entry[1]))[:count]


def write_stretches(cases, path=STRETCH_TABLE):
    with open(path, "w", newline="") as handle:
        handle.write("# generated by make model from model/loop.py; worst readings of the whole-stream scan\n")
        writer = csv.writer(handle)
        writer.writerow(["k_over_kc", "rank", "start", "phase_ui", "delay", "lock_symbols", "slips"])
        for ratio in SCAN_RATIOS:
            found = worst_stretches([case for case in cases if case["ratio"] == ratio])
            for rank, (lock, start, phase, delay, slips) in enumerate(found, start=1):
                writer.writerow([f"{ratio:.2f}", rank, start, f"{phase:+.2f}", f"{delay:.1f}", lock, slips])


# ------------------------------------------------------------------------------
# Design table
# ------------------------------------------------------------------------------

def design_table():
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

    cases = [(ratio, delay) for ratio in SCAN_RATIOS for delay in SCAN_DELAYS]
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(scan_case, cases))

    # reference lead
    print()
    print(f"Reference lead: largest |VCTRL| difference over stretch symbols 0 to {STRETCH - 1} between a reference "
          f"released LEAD symbols ahead (at the null, 20.00 MHz) and one locked since symbol {pulse.span}, "
          f"over starts from {LOCKED_AFTER} every {SCAN_STEP}, as a share of the fast release's band")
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

    # whole-stream scan
    starts = results[0]["starts"]
    print()
    print(f"Whole-stream scan: {len(starts)} starts from {starts[0]} to {starts[-1]} every {SCAN_STEP}, "
          f"phases {PHASES[0]:+.2f} to {PHASES[-1]:+.2f} UI, lead {REFERENCE_LEAD}, stretch {STRETCH}")
    print("K/Kc  Kvco    delay  median  p99    worst  at start, phase  slips  >120  >150  "
          "slipping  slips  errors  jitter (UI rms)  locked-run slips, errors")
    for case in results:
        row = summary(case)
        print(f"{case['ratio']:.2f}  {case['kvco'] / 1e6:5.2f}  {case['delay']:.1f}    {row['median']:5.1f}  "
              f"{row['p99']:5.1f}  {row['worst']:5d}  {row['start']:5d}, {row['phase']:+.2f}   {row['slips_there']:5d}  "
              f"{row['over120']:4d}  {row['over150']:4d}  {row['slipping']:8d}  {row['slips']:5d}  "
              f"{row['errors']:6d}  {case['jitter']:15.4f}  {case['locked_slips']}, {case['locked_errors']}")

    # window
    print()
    inside = [ratio for ratio in SCAN_RATIOS
              if all(summary(case)["worst"] <= LOCK_MARGIN for case in results if case["ratio"] == ratio)]
    print(f"K/Kc with the worst reading at most {LOCK_MARGIN} symbols at both delays: "
          + ", ".join(f"{ratio:.2f}" for ratio in inside))

    write_stretches(results)
    print(f"worst stretches written to {STRETCH_TABLE.name}")
    print(f"scan time {time.time() - began:.0f} s on {WORKERS} processes, "
          f"{sum(case['cpu'] for case in results):.0f} s of processor time")
    return results


def check_stretches(k_over_kc=NOMINAL_K_OVER_KC):
    """START,PHASE of the three worst stretches at this K/Kc, one a line."""
    rows = [row for row in stretch_table() if abs(row["k_over_kc"] - k_over_kc) < 1e-9]
    if not rows:
        raise SystemExit(f"no stretch of K/Kc {k_over_kc} in {STRETCH_TABLE.name}")
    for row in rows:
        print(f"{row['start']},{row['phase']:+.2f}")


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
            print(f"start {int(start):5d}  phase {float(phase):+.2f}  delay {delay:.1f}  lock {found['lock']:3d}  "
                  f"vctrl {found['vctrl'][0]:3d} {found['vctrl'][1]:3d}  phase {found['phase'][0]:3d} "
                  f"{found['phase'][1]:3d}  slips {found['slips'][0]} {found['slips'][1]}  "
                  f"errors {found['errors']}")


if __name__ == "__main__":
    if sys.argv[1:] == ["--check-stretches"]:
        check_stretches()
    elif sys.argv[1:2] == ["--readings"] and len(sys.argv) > 3:
        check_readings(float(sys.argv[2]), sys.argv[3:])
    else:
        design_table()
