# ------------------------------------------------------------------------------
# phase.py  static sampling-phase bench, one release 1% fast
# ------------------------------------------------------------------------------

from alotrack import line, macro, measure
from alotrack.macro import Transient

import release

SYMBOLS = 180
WINDOW = (100, 180)
TARGETS = {"fast": release.VCO_HZ * 1.01}


def main():
    corner = macro.Corner.from_environment()
    prep = release.prepare(corner, TARGETS)
    run_stream, before = release.aligned_stream(prep.symbols, prep.start, prep.firsts["fast"],
                                                prep.null, prep.phase)
    stop = prep.firsts["fast"] + (SYMBOLS + 2) * line.UI
    run = Transient("final_fast", stop, [(0.0, prep.settings["fast"])], macro.RELEASE, run_stream)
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
        "held_fast_mhz": prep.held["fast"] / 1e6,
        "k_over_kc_forced": prep.ratio,
        "stream_start": prep.start,
        "release_phase_set_ui": prep.phase,
        "null_ui": null / line.UI,
        "copy_load_pf": macro.COPY_LOAD_FARAD * 1e12,
    }
    macro.print_figures(figures)


if __name__ == "__main__":
    macro.bench_main(main, "phase")
