# ------------------------------------------------------------------------------
# loop.py  sampled model of the wave-difference timing loop
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass, replace

import numpy as np

from alotrack import line, measure, stream

BAUD_HZ   = line.BAUD
UI        = line.UI
VCO_HZ    = 2 * BAUD_HZ
HOLD_STEP = 0.01          # releases are held 1% fast and 1% slow
STRETCH   = 180           # symbols read after release
DECIDE_AFTER = 150
REFERENCE_LEAD = 120      # the reference is released this many symbols earlier
STREAM_LENGTH = 22000


@dataclass(frozen=True)
class Loop:
    c1: float = 0.5e-12
    ct: float = 1.0e-12
    cu: float = 0.98e-12          # per channel; the series transfer passes cu/2
    ccen: float = 16e-12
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

    def k(self, kd):
        return self.transfer_gain * kd * self.kvco / BAUD_HZ

    def with_k_over_kc(self, ratio, kd):
        return replace(self, kvco=ratio * self.kc * BAUD_HZ / (self.transfer_gain * kd))

    def frequency(self, control):
        """VCO law, exponential about the 20 MHz point."""
        return VCO_HZ * math.exp(self.kvco / VCO_HZ * (control - self.vco_centre))

    def control(self, frequency):
        return self.vco_centre + VCO_HZ / self.kvco * math.log(frequency / VCO_HZ)


class Line:
    """Received stream, fast scalar evaluation of the sum of isolated pulses."""

    def __init__(self, symbols, first_launch, pulse=None):
        self.pulse = pulse or line.ReceivedPulse()
        self.step = self.pulse.t[1] - self.pulse.t[0]
        self.table = self.pulse.v
        self.symbols = symbols
        self.first_launch = first_launch
        self.threshold = self.pulse.peak / 2

    def __call__(self, t):
        rel = (t - self.first_launch) / UI
        newest = math.floor(rel)
        total = 0.0
        for lag in range(self.pulse.span):
            index = newest - lag
            if index < 0:
                break
            if index >= len(self.symbols):
                continue
            symbol = self.symbols[index]
            if symbol:
                position = (t - self.first_launch - index * UI) / self.step
                cell = int(position)
                if cell + 1 < len(self.table):
                    frac = position - cell
                    total += symbol * (self.table[cell] * (1 - frac) + self.table[cell + 1] * frac)
        return total


@dataclass
class Run:
    centres: np.ndarray        # frame centre times
    controls: np.ndarray       # control voltage after each frame's update
    updates: np.ndarray        # time of each frame's update
    decisions: np.ndarray      # slicer decision of each frame
    start_control: float


def run_loop(loop, received, first_centre, frames, start_frequency, centre_control=None):
    """Frames of the loop from release: hold preset, then update on marks only."""
    vref = 0.4
    control = loop.control(start_frequency)
    term = control                      # CT preset with the control
    centre = control if centre_control is None else centre_control
    centres = np.empty(frames)
    controls = np.empty(frames)
    updates = np.empty(frames)
    decisions = np.zeros(frames, dtype=int)
    c = first_centre
    for frame in range(frames):
        f_old = loop.frequency(control)
        half = 0.5 / f_old
        early = received(c - half)
        late = received(c + half)
        middle = received(c)
        decision = 1 if middle > received.threshold else (-1 if middle < -received.threshold else 0)
        if decision:
            charge = decision * loop.cu / 2 * (late - early) + (loop.c1 + loop.ct) * loop.offset
            control = (loop.c1 * (control - vref) + loop.ct * (term - vref) - charge) \
                / (loop.c1 + loop.ct) + vref
            centre = (loop.ct * control + loop.ccen * centre) / (loop.ct + loop.ccen)
            term = centre
        f_new = loop.frequency(control)
        centres[frame] = c
        controls[frame] = control
        updates[frame] = c + loop.delay * 2 / f_old
        decisions[frame] = decision
        c += loop.delay * 2 / f_old + (1 - loop.delay) * 2 / f_new
    return Run(centres, controls, updates, decisions, loop.control(start_frequency))


# ------------------------------------------------------------------------------
# Readings, as in the lock bench
# ------------------------------------------------------------------------------

def per_symbol(run, origin, symbols):
    """Sampling phase and control of each symbol 0 .. symbols-1 of the stretch."""
    index, phase = measure.symbol_phase(run.centres, origin)
    phases = measure.per_symbol(index, phase, symbols)
    times = origin + np.arange(symbols) * UI
    position = np.searchsorted(run.updates, times, side="right") - 1
    controls = np.where(position >= 0, run.controls[np.maximum(position, 0)], run.start_control)
    return phases, controls, index


def lock_reading(loop, stretch, null, phase0, reference_offset=0.0):
    """Lock figures of the two releases read against the locked reference."""
    origin = null
    frames = STRETCH + 4
    received = stretch.received
    fast = run_loop(loop, received, origin + phase0 * UI, frames, VCO_HZ * (1 + HOLD_STEP))
    slow = run_loop(loop, received, origin + phase0 * UI, frames, VCO_HZ * (1 - HOLD_STEP))
    reference = run_loop(loop, received, origin + (phase0 - REFERENCE_LEAD) * UI,
                         frames + REFERENCE_LEAD, VCO_HZ * (1 + reference_offset))
    ref_phase, ref_control, _ = per_symbol(reference, origin, STRETCH)
    band = measure.control_band(loop.control(VCO_HZ * (1 + HOLD_STEP)), loop.control(VCO_HZ))
    result = {"vctrl": [], "phase": [], "errors": 0}
    for release in (fast, slow):
        phase, control, index = per_symbol(release, origin, STRETCH)
        vctrl, phase_reading = measure.against_reference(control, phase, ref_control, ref_phase, band)
        result["vctrl"].append(vctrl)
        result["phase"].append(phase_reading)
        result["errors"] += measure.decision_errors(index, release.decisions, stretch.transmitted,
                                                    DECIDE_AFTER, STRETCH - 1)
    result["lock"] = measure.worse(*result["vctrl"], *result["phase"])
    result["jitter"] = float(np.std(ref_phase[100:]))
    steps = np.diff(reference.controls[-STRETCH:])
    result["scatter"] = float(np.std(steps[steps != 0])) if np.any(steps) else 0.0
    return result


class Stretch:
    """A stretch of the stream with its pre-history, symbol 0 launched at t = 0."""

    def __init__(self, stream_symbols, start, pulse, lead=REFERENCE_LEAD + 20):
        self.start = start
        self.lead = lead
        history = stream_symbols[start - lead:start + STRETCH + 20]
        self.received = Line(history, -lead * UI, pulse)
        self.transmitted = stream_symbols[start:start + STRETCH + 20]


def worst_phase(loop, stretch, null, phases=np.arange(-0.5, 0.5, 0.05)):
    """Release phase with the longest lock reading, and that reading."""
    found, worst = None, None
    for phase in phases:
        reading = lock_reading(loop, stretch, null, float(phase))
        if worst is None or reading["lock"] > worst["lock"]:
            found, worst = float(phase), reading
    return found, worst


def nominal(k_over_kc=0.19):
    """Nominal loop, stretch and null shared by the model table and the lock bench."""
    pulse = line.ReceivedPulse()
    null = measure.wave_difference_null(pulse.t, pulse.v)
    symbols = stream.symbols(STREAM_LENGTH)
    start = stream.find_stretch(symbols, REFERENCE_LEAD + 40, 20, DECIDE_AFTER)
    kd = characteristic_slope(Line(symbols, 0.0, pulse), null)
    loop = Loop().with_k_over_kc(k_over_kc, kd)
    return loop, Stretch(symbols, start, pulse), null, kd, symbols


def characteristic_slope(received, null, span=4000, delta=0.02):
    """Kd: slope of the data-averaged wave-difference characteristic at the null, V/UI."""
    def mean_difference(shift):
        total, count = 0.0, 0
        for k in range(20, span):
            symbol = received.symbols[k]
            if symbol:
                c = received.first_launch + (k + shift) * UI + null
                total += symbol * (received(c + UI / 4) - received(c - UI / 4))
                count += 1
        return total / count
    return (mean_difference(-delta) - mean_difference(delta)) / (2 * delta)


def slips(loop, received, null, frames, start_frequency):
    run = run_loop(loop, received, received.first_launch + 30 * UI + null, frames, start_frequency)
    index, _ = measure.symbol_phase(run.centres, received.first_launch + null)
    steps = np.diff(index)
    errors = 0
    for k, value in enumerate(run.decisions[1:], start=1):
        if value != received.symbols[index[k]]:
            errors += 1
    return int(np.sum(np.abs(steps - 1))), errors


# ------------------------------------------------------------------------------
# Design table
# ------------------------------------------------------------------------------

def design_table(ratios=(0.15, 0.19, 0.25), long=20000):
    loop, stretch, null, kd, symbols = nominal()
    pulse = stretch.received.pulse
    t, v = pulse.t, pulse.v
    shift = 0.01 * UI
    isolated = -(np.interp(null - UI / 4 - shift, t, v) - np.interp(null + UI / 4 - shift, t, v)
                - np.interp(null - UI / 4 + shift, t, v) + np.interp(null + UI / 4 + shift, t, v)) / 0.02
    print(f"received peak {pulse.peak:.3f} V, null {null / UI:.3f} UI after launch")
    print(f"Kd {kd:.3f} V/UI data-averaged, {isolated:.3f} V/UI isolated pulse")
    print(f"stretch starts at stream symbol {stretch.start}")
    print(f"transfer gain {loop.transfer_gain:.3f}, Kc {loop.kc:.3f}")
    long_line = Line(symbols, 0.0, pulse)
    rows = []
    for ratio in ratios:
        loop = Loop().with_k_over_kc(ratio, kd)
        phase, worst = worst_phase(loop, stretch, null)
        slip_counts = [slips(replace(loop, delay=delay), long_line, null, long, VCO_HZ * 1.01)
                       for delay in (0.3, 0.4)]
        rows.append((ratio, loop.kvco, phase, worst, slip_counts))
        print(f"K/Kc {ratio:.2f}  Kvco {loop.kvco / 1e6:5.2f} MHz/V  worst phase {phase:+.2f} UI  "
              f"lock {worst['lock']:3d} (vctrl {worst['vctrl']}, phase {worst['phase']})  "
              f"jitter {worst['jitter']:.4f} UI  scatter {worst['scatter'] * 1e3:.1f} mV  "
              f"errors {worst['errors']}  slips/errors 0.3: {slip_counts[0]} 0.4: {slip_counts[1]}")
    return rows


if __name__ == "__main__":
    design_table()
