# ------------------------------------------------------------------------------
# line.py  lumped line model and its received pulse
# ------------------------------------------------------------------------------

import numpy as np
from scipy.linalg import expm

# ------------------------------------------------------------------------------
# Line and transmitter
# ------------------------------------------------------------------------------

BAUD          = 10e6        # symbols per second
UI            = 1.0 / BAUD  # symbol time, s
SOURCE_OHM    = 50.0
SOURCE_VPP    = 0.8         # open-circuit swing, plus and minus one mark
COMMON_MODE   = 0.6
SECTIONS      = 4
LINE_OHM      = 400.0       # total series resistance
LINE_FARAD    = 211e-12     # total shunt capacitance, 6.0 dB at 5 MHz with the source
RECEIVER_FARAD = 0.5e-12    # slicer and sampler inputs at the far end
EDGE          = 2e-9        # transmitter 0-100% edge

MARK_VOLTS = SOURCE_VPP / 2


def ladder_matrices():
    """State-space of the source resistor and the RC ladder, states are node voltages."""
    r = LINE_OHM / SECTIONS
    caps = np.full(SECTIONS, LINE_FARAD / SECTIONS)
    caps[-1] += RECEIVER_FARAD
    a = np.zeros((SECTIONS, SECTIONS))
    b = np.zeros(SECTIONS)
    for node in range(SECTIONS):
        left = SOURCE_OHM + r if node == 0 else r
        a[node, node] -= 1.0 / left
        if node > 0:
            a[node, node - 1] += 1.0 / left
        if node < SECTIONS - 1:
            a[node, node] -= 1.0 / r
            a[node, node + 1] += 1.0 / r
    b[0] = 1.0 / (SOURCE_OHM + r)
    return a / caps[:, None], b / caps


def gain_db(frequency):
    """Loss of the line from the open-circuit source to the far end."""
    a, b = ladder_matrices()
    s = 2j * np.pi * frequency
    x = np.linalg.solve(s * np.eye(SECTIONS) - a, b)
    return 20 * np.log10(abs(x[-1]))


def symbol_wave(t, edge=EDGE):
    """Transmitted shape of one symbol launched at t = 0, 1 at the top."""
    rise = np.clip(t / edge, 0.0, 1.0)
    fall = np.clip((t - UI) / edge, 0.0, 1.0)
    return rise - fall


def pulse_response(step=0.05e-9, span=10):
    """Received isolated mark of MARK_VOLTS, on a grid of `step` from launch for `span` symbols."""
    a, b = ladder_matrices()
    phi = expm(a * step)
    gamma = np.linalg.solve(a, (phi - np.eye(SECTIONS)) @ b)
    t = np.arange(int(round(span * UI / step))) * step
    drive = MARK_VOLTS * symbol_wave(t + step / 2)
    state = np.zeros(SECTIONS)
    out = np.empty_like(t)
    for index, value in enumerate(drive):
        out[index] = state[-1]
        state = phi @ state + gamma * value
    return t, out


class ReceivedPulse:
    """Isolated received mark as a function of time from its launch."""

    def __init__(self, step=0.05e-9, span=10):
        self.t, self.v = pulse_response(step, span)
        self.span = span

    def __call__(self, t):
        return np.interp(t, self.t, self.v, left=0.0, right=0.0)

    @property
    def peak(self):
        return float(self.v.max())


def received(symbols, times, pulse, first_launch=0.0):
    """Line voltage about the common mode at `times` for `symbols` launched from first_launch."""
    times = np.atleast_1d(np.asarray(times, dtype=float))
    rel = (times - first_launch) / UI
    out = np.zeros_like(times)
    for lag in range(pulse.span):
        index = np.floor(rel).astype(int) - lag
        ok = (index >= 0) & (index < len(symbols))
        launch = first_launch + index * UI
        out[ok] += symbols[index[ok]] * pulse(times[ok] - launch[ok])
    return out


def spice_ladder(name, source, far, vss="0", receiver=None):
    """SPICE lines of the line from a source node through 50 ohm to `far`, receiver load in F optional."""
    r = LINE_OHM / SECTIONS
    c = LINE_FARAD / SECTIONS
    nodes = [f"{name}_n{k}" for k in range(SECTIONS)]
    nodes[-1] = far
    lines = [f"R{name}_src {source} {name}_a {SOURCE_OHM:g}"]
    left = f"{name}_a"
    for k, node in enumerate(nodes):
        lines.append(f"R{name}_{k} {left} {node} {r:g}")
        lines.append(f"C{name}_{k} {node} {vss} {c:.6g}")
        left = node
    if receiver:
        lines.append(f"C{name}_rx {far} {vss} {receiver:.6g}")
    return lines
