# ------------------------------------------------------------------------------
# phase.py  static sampling-phase bench, one release 1% fast
# ------------------------------------------------------------------------------

import numpy as np

from alotrack import line, macro, measure, release
from alotrack.macro import Transient

SYMBOLS = 180
WINDOW = (100, 180)
TARGETS = {"fast": release.VCO_HZ * 1.01}


def main():
    corner = macro.Corner.from_environment()
    stretch, symbols, set_phase, settings, held, firsts, null = release.prepare(corner, TARGETS)
    run_stream, before = release.aligned_stream(symbols, stretch.start, firsts["fast"], null, set_phase)
    stop = firsts["fast"] + (SYMBOLS + 2) * line.UI
    run = Transient("final_fast", stop, [(0.0, settings["fast"])], macro.RELEASE, run_stream)
    vectors = macro.simulate(corner, run)

    # the null comes from the copy of the line in this same run
    null = macro.null_time(vectors)
    origin = run_stream.launch(before) + null
    centres, _ = macro.centres(vectors, corner.vdd, macro.RELEASE)
    index, phase = measure.symbol_phase(centres, origin)
    per_symbol = measure.per_symbol(index, phase, SYMBOLS)
    window = per_symbol[WINDOW[0]:WINDOW[1]]

    figures = {
        "static_phase_error_ui": abs(float(np.mean(window))),
        "mean_phase_ui": float(np.mean(window)),
        "phase_rms_ui": float(np.std(window)),
        "held_fast_mhz": held["fast"] / 1e6,
        "null_ui": null / line.UI,
    }
    macro.print_figures(figures)


if __name__ == "__main__":
    macro.bench_main(main, "phase")
