# ------------------------------------------------------------------------------
# lock.py  lock bench: two releases against a locked reference
# ------------------------------------------------------------------------------

import numpy as np

from alotrack import line, macro, measure
from alotrack.macro import Transient
from model import loop as model

import release

STRETCH = model.STRETCH
LEAD = model.REFERENCE_LEAD
DECIDE_AFTER = model.DECIDE_AFTER

TARGETS = {"ref": release.VCO_HZ, "fast": release.VCO_HZ * 1.01, "slow": release.VCO_HZ * 0.99}
PHASE_TOLERANCE = 0.1      # UI between the release phase set and the one the run shows


def main():
    corner = macro.Corner.from_environment()
    prep = release.prepare(corner, TARGETS, macro.workers())

    # The reference is let go at its own lock phase, the null, so that a short lead leaves it
    # locked; the releases keep the model's worst phase.
    release_symbol = {"ref": prep.start - LEAD, "fast": prep.start, "slow": prep.start}
    release_phase = {"ref": 0.0, "fast": prep.phase, "slow": prep.phase}
    length = {"ref": STRETCH + LEAD, "fast": STRETCH, "slow": STRETCH}
    runs, offsets = [], {}
    for name in TARGETS:
        run_stream, before = release.aligned_stream(prep.symbols, release_symbol[name], prep.firsts[name],
                                                    prep.null, release_phase[name])
        offsets[name] = (run_stream, before)
        stop = prep.firsts[name] + (length[name] + 2) * line.UI
        runs.append(Transient(f"final_{name}", stop, [(0.0, prep.settings[name])], macro.RELEASE,
                              run_stream, options=macro.PRECISE))
    results = dict(zip(TARGETS, macro.simulate_all(corner, runs, macro.workers())))

    readings = {}
    for name, vectors in results.items():
        run_stream, before = offsets[name]
        origin = run_stream.launch(before) + prep.null
        centres, late = macro.centres(vectors, corner.vdd, macro.RELEASE)
        index, phase = measure.symbol_phase(centres, origin)
        skip = LEAD if name == "ref" else 0
        times = origin + (skip + np.arange(STRETCH)) * line.UI
        readings[name] = {
            "release_phase": phase[0] + index[0],
            "phase": measure.per_symbol(index - skip, phase, STRETCH),
            "control": measure.sample_at(vectors["time"], macro.vector(vectors, "v(xdut.vctrl)"), times),
            "index": index - skip,
            "decisions": macro.decisions(vectors, corner.vdd, late),
        }

    # a release let go elsewhere than the phase set is not the case the model chose
    for name in ("fast", "slow"):
        missed = measure.wrap_ui(readings[name]["release_phase"] - prep.phase)
        if abs(missed) > PHASE_TOLERANCE:
            raise macro.BenchError(f"{name} release let go at {readings[name]['release_phase']:+.3f} UI "
                                   f"against {prep.phase:+.2f} UI set")

    reference = readings["ref"]
    transmitted = prep.symbols[prep.start:]
    vctrl, phase, slips, errors, single, single_mean = [], [], [], 0, [], []
    for name in ("fast", "slow"):
        band = measure.control_band(prep.settings[name], prep.settings["ref"])
        run = readings[name]
        vctrl_reading, phase_reading = measure.against_reference(
            run["control"], run["phase"], reference["control"], reference["phase"], band)
        vctrl.append(vctrl_reading)
        phase.append(phase_reading)
        slips.append(measure.slips(run["index"], 0, STRETCH))
        errors += measure.decision_errors(run["index"], run["decisions"], transmitted,
                                          DECIDE_AFTER, STRETCH - 1)
        final = np.mean(run["control"][-32:])
        single.append(measure.settle_symbols(run["control"] - final, band))
        single_mean.append(measure.settle_symbols(run["control"] - final, band, window=32))
    half_band = measure.control_band(prep.settings["fast"], prep.settings["slow"]) / 2
    half_control = (readings["fast"]["control"] - readings["slow"]["control"]) / 2
    half_phase = measure.wrap_ui(readings["fast"]["phase"] - readings["slow"]["phase"]) / 2

    ref_vectors = results["ref"]
    stop = ref_vectors["time"][-1]
    figures = {
        "decision_errors": errors,
        "vctrl_settle_symbols": measure.worse(*vctrl),
        "phase_settle_symbols": measure.worse(*phase),
        "lock_symbols": measure.worse(*vctrl, *phase),
        "power_mw": macro.power_mw(ref_vectors, corner.vdd, stop - 100 * line.UI, stop),
        "k_over_kc_forced": prep.ratio,
        "stream_start": prep.start,
        "release_phase_set_ui": prep.phase,
        "release_phase_ui": readings["fast"]["release_phase"],
        "release_phase_slow_ui": readings["slow"]["release_phase"],
        "release_phase_ref_ui": readings["ref"]["release_phase"],
        "slips_fast": slips[0],
        "slips_slow": slips[1],
        "slips_ref": measure.slips(reference["index"], 0, STRETCH),
        "held_fast_mhz": prep.held["fast"] / 1e6,
        "held_slow_mhz": prep.held["slow"] / 1e6,
        "held_ref_mhz": prep.held["ref"] / 1e6,
        "force_fast_v": prep.settings["fast"],
        "force_slow_v": prep.settings["slow"],
        "force_ref_v": prep.settings["ref"],
        "vctrl_settle_fast_symbols": vctrl[0],
        "vctrl_settle_slow_symbols": vctrl[1],
        "phase_settle_fast_symbols": phase[0],
        "phase_settle_slow_symbols": phase[1],
        "single_vctrl_fast_symbols": single[0],
        "single_vctrl_slow_symbols": single[1],
        "single_mean32_fast_symbols": single_mean[0],
        "single_mean32_slow_symbols": single_mean[1],
        "halfdiff_vctrl_symbols": measure.settle_symbols(half_control, half_band),
        "halfdiff_phase_symbols": measure.settle_symbols(half_phase, 0.05),
        "null_ui": prep.null / line.UI,
    }
    macro.print_figures(figures)


if __name__ == "__main__":
    macro.bench_main(main, "lock")
