# ------------------------------------------------------------------------------
# phase.py  static sampling-phase bench, released at its lock point
# ------------------------------------------------------------------------------

from alotrack import line, macro, measure
from alotrack.macro import Transient

import release

# Released at the null at 20.00 MHz, the loop only has to move to its own static phase.
# Over 300 starts of the stream the model leaves at most 0.0014 UI of that move in a window from
# symbol 60 (K/Kc 0.15 to 0.21, 10 mV of integrator offset either way), inside the 0.002 UI
# that the static budget gives the release tail.
SYMBOLS = 140
WINDOW = (60, 140)
TARGETS = {"centre": release.VCO_HZ}


def main():
    corner = macro.Corner.from_environment()
    prep = release.prepare(corner, TARGETS)
    run_stream, before = release.aligned_stream(prep.symbols, prep.start, prep.firsts["centre"],
                                                prep.null, 0.0)
    stop = prep.firsts["centre"] + (SYMBOLS + 2) * line.UI
    run = Transient("final_centre", stop, [(0.0, prep.settings["centre"])], macro.RELEASE, run_stream)
    vectors = macro.simulate(corner, run)

    # the null comes from the copy of the line in this same run
    null = macro.null_time(vectors)
    origin = run_stream.launch(before) + null
    centres, late = macro.centres(vectors, corner.vdd, macro.RELEASE)
    window = measure.window_phase(centres, origin, *WINDOW)

    index, _ = measure.symbol_phase(centres, origin)
    errors = measure.decision_errors(index, macro.decisions(vectors, corner.vdd, late),
                                     prep.symbols[prep.start:], WINDOW[0] - 1, WINDOW[1] - 1)

    figures = {
        "static_phase_error_ui": abs(window["mean_ui"]),
        "mean_phase_ui": window["mean_ui"],
        "phase_rms_ui": window["spread_ui"],
        "decision_errors": errors,
        "frame_faults": window["frame_faults"],
        "frequency_error_pct": abs(window["frequency_error_pct"]),
        "held_mhz": prep.held["centre"] / 1e6,
        "k_over_kc_forced": prep.ratio,
        "stream_start": prep.start,
        "null_ui": null / line.UI,
        "copy_load_pf": macro.COPY_LOAD_FARAD * 1e12,
    }
    macro.print_figures(figures)


if __name__ == "__main__":
    macro.bench_main(main, "phase")
