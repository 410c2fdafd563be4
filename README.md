# alotrack

alotrack is a transistor-level timing-recovery macro for the line receiver of a wireline network
chip, in IHP SG13G2 on sg13_lv devices (1.14 V to 1.26 V, 0 C to 85 C). It locks to a 10 MBd
bipolar (AMI) line signal with the wave-difference method. One switched-capacitor integrator is
both the phase detector and the loop filter. It is clocked by its own current-starved ring VCO at
twice the baud rate, so every symbol frame of two VCO cycles takes an early (E) and a late (L)
sample half a symbol apart. On a mark, the charge (Cu/2)(VL - VE) enters the integrator with the
sign of the sliced symbol, and a zero-delay termination capacitor CT is put across C1. On a zero
nothing is switched. Between marks CT shares its charge with a large capacitor Ccen, so the
termination target follows the VCO control slowly and the spread of the VCO's free-running
frequency drops out of the static phase error.

## 1 Block diagram

The blocks are hand-written SPICE subcircuits in `cells/`, one block a file. The integrator
core (samplers, OTA, C1, CT, Ccen and their switches) is one leaf cell, `core`, drawn by a
klayout.db script. Its extraction is judged in the analog configuration. `make extracted` writes
it with each set of parallel fingers merged into one instance with m = k, which costs a
whole-macro run about what the schematic does; the models configuration still simulates the
core's schematic, because the extraction's block benches would not fit in the CI time and its
transfer rows miss.

```
            +------------------- integrator core -------------------------+
 RXIN ----->| samplers: E and L bottom-plate samplers, Cu = 4 x 0.25 pF     |
            |      | series transfer with sign, skipped on zeros          |
            |      v                                                      |
            |  integrator: ota (two-stage Miller), C1, CT, Ccen ----------+--> VCTRL
            +-------------------------------------------------------------+     |
 RXIN, VTHP, VTHN --> slicer (2 x strongarm) --> DPOS, DNEG                      |
                          ^ SLCK at the frame centre                             v
 sequencer: frame divider, sign and skip gating, switch drivers <-- P1, P2 -- vco: regulated V-to-I,
            |                                                        5-stage starved ring,
            +--> CLKREC                                              non-overlap phases
 bias: beta multiplier with start-up, VREF, VREFS --> all blocks TEST, VFORCE --> preset path
```

The drawn core is 175.5 um by 306.7 um (`make layout`, KLayout DRC clean and LVS matched in
the analog sign-off configuration). The unit-capacitor array with its dummy ring is at the top,
Ccen in strips at the right and the OTA rows under the summing line.

![Drawn integrator core](doc/core_layout.png)

The pins are listed in the table below.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.2 V nominal |
| RXIN | input | received line, about 0.6 V common mode |
| VTHP, VTHN | input | slicer thresholds, plus and minus half the received peak |
| TEST | input | high: loop broken, C1, CT and Ccen preset from VFORCE; high after every power-up until the preset is set |
| VFORCE | input | forced VCO control in test mode; the preset control while TEST is high; held at VSS otherwise |
| CLKREC | output | recovered 10 MHz clock |
| DPOS, DNEG | output | sliced symbol, latched once a frame |
| VCO_OUT | output | VCO square wave for the test-mode counter |

The wave-difference loop has no frequency acquisition of its own, so the macro is preset after
every power-up. TEST is held high with VFORCE at the control that sets the VCO within 1% of
20 MHz, found from the two test-mode counts of VCO_OUT (at VFORCE of 0.6 V and 0.7 V, fitted in
ln f). TEST is then released. With TEST held low from power-up the loop does not acquire.

## 2 Results

The loop values are C1 0.25 pF, CT 1.5 pF, Cu 1.0 pF, Ccen 14.25 pF, Cc 0.38 pF and Kvco
12.2 MHz/V at tt (alotrack design notes, section 1). The reference is split: a quiet VREF
with a push-pull follower serves the OTA, the transfer return and the CT and hold switches, and
the samplers' top plates sit on VREFS, fed from VREF through about 300 ohm into 470 pF of their
own.

The figures below name their run. "Clean-clone run of 7cbefd1" is `.ci/run` on a fresh clone
of that commit, whose circuits are this revision's; "this revision" marks `signoff sim` runs of
single benches on this revision's circuits; "model" is `make model`.

| Row | Specification's limit | tt | ss_cold | ff_hot | Status | Run |
|---|---|---|---|---|---|---|
| K/Kc from the forced points | 0.15 to 0.5 (loop_gain, model fed by block runs) | 0.198 | 0.177 | 0.183 | inside the limit; no model figure yet | clean-clone run of 7cbefd1, schematic core |
| Static sampling-phase error (UI) | at most 0.04 | 0.0141; 0.0065 to 0.0272 over eight mismatch samples | 0.0194 | 0.0136 | met | clean-clone run of 7cbefd1, schematic core, phase bench released at the null |
| Phase window: decisions, frames, frame rate (%), spread (UI rms) | 0, 0, 0.1, 0.1 | 0, 0, 0.061, 0.013 | 0, 0, 0.100, 0.033 | 0, 0, 0.058, 0.026 | met | clean-clone run of 7cbefd1, schematic core |
| Lock, worst stretch of the whole period (symbols) | at most 150 | 181 | 181 | 181 | missed: the slow release slips 18, 13 and 14 times; the fast release settles in 47, 82 and 60 | clean-clone run of 7cbefd1, schematic core |
| OTA settling to 0.2%, extracted (ns) | at most 20 | 21.6 | 24.2 | 23.8 | missed; the bench stops on its 5% step check (5.7, 6.3 and 7.0%) | this revision, ota_settle, drawn core's configuration |
| OTA settling to 0.2%, schematic (ns) | at most 20 | 22.5 | 27.0 | 25.0 | missed | this revision, ota_settle, schematic core |
| OUT alone settling, extracted (ns) | no row | 45.1 | 53.1 | 54.2 | figure | this revision, ota_settle, drawn core's configuration |
| OTA loop phase margin, extracted, worst switch state and level (deg) | at least 60 | 73.4; hold 92.2 | 72.4; hold 90.9 | 74.0; hold 94.1 | met | this revision, ota_loop, drawn core's configuration |
| OTA loop phase margin, schematic, worst switch state and level (deg) | at least 60 | 79.6 | 78.5 | 80.4 | met | this revision, ota_loop, schematic core |
| Transfer step with VE = VL, extracted, ends of the control range (mV) | +/- 1.7 | -0.33 to +2.60 | +2.33 to +4.25 | -3.55 to +0.21 | missed | this revision, transfer, drawn core's configuration |
| Transfer step with VE = VL, schematic (mV) | +/- 1.7 | -0.77 to +0.42 | -1.25 to +0.39 | -0.44 to -0.32 | met on the schematic | clean-clone run of 7cbefd1, transfer, schematic core |
| Transfer step with VE = VL, eight mismatch samples at tt, schematic (mV) | +/- 1.7 | -2.03 to +2.07 | | | missed at two of 32 values (samples 5 and 3) | clean-clone run of 7cbefd1, transfer, schematic core |
| V-to-I loop phase margin (deg) | at least 60 | 69.5 | 73.5 | 64.3 | met | this revision, vco_vi_loop, schematic VCO |
| VREF loop phase margin (deg) | at least 60 | 98.7 | 97.7 | 109.9 | met | this revision, vref_loop, schematic |
| Bias start-up, worst ramp, IB_OTA, IB_VCO, VREF and VREFS in the check (us) | at most 2 | 1.26 | 1.33 | 1.31 | met; 1.53 or less at every crossing | this revision, startup, schematic |
| Bias current, IB_OTA (uA) | 5 to 20 | 10.07 | 7.64 | 15.41 | met | this revision, startup, schematic |
| Test-mode count against free-running frequency (%) | at most 1 | 0.29 | 0.43 | 0.36 | met | clean-clone run of 7cbefd1, schematic core |
| VCO centre and Kvco, eight samples (MHz, MHz/V) | 18 to 22; 11.43 to 16.0 (project window: 11.43 MHz/V is K/Kc 0.15, the specification's floor) | 19.83 to 21.19, 13.69 to 14.47 | | | met | clean-clone run of 7cbefd1, vco_gain at tt, eight samples, schematic |
| VCEN leak with no marks (nA) | at most 0.5 (project row) | 0.0023 | 0.0007 | 0.0067; 0.0178 at 1.14 V | met | clean-clone run of 7cbefd1, schematic core |
| RXIN load of the running macro (pF) | 2.0 to 2.8 (project row) | 2.42 | 2.57 | 2.23 | met | clean-clone run of 7cbefd1, schematic core |
| Power (mW) | at most 2 | 0.593 | | | met | clean-clone run of 7cbefd1, schematic core |
| Drawn core: KLayout DRC, LVS, Magic DRC | 0, match, 0 | 0, match, 0 | | | met | this revision |

The re-centred VCO is described, with its figures at the corners and six crossings, in the
design notes, section 1.1. The integrator loop's margin in each switch state at every crossing is
in section 5.2, the bias start-up at every crossing in section 5.5, and the other crossings of
an earlier revision in section 5. Every row not met,
and every part not built, stands in `signoff/pending` with its reason.

## 3 Sign-off

The project needs the `signoff` command, which judges every figure against the specification's
limits (its configuration is `signoff/alotrack.toml`, which includes the locked limits
`signoff/alotrack.limits.toml`). Only a run whose last line reads SIGNOFF PASS is signed off. A
run that ends with SIGNOFF OPEN has failed only items that stand in `signoff/pending`, which lists
every limit not met yet and every part of the specification not built yet, each with its reason.

## 4 Set-up and use

The two commands below do all set-up on a fresh machine with the tools of the `chip` image
(ngspice 45, Icarus Verilog, OpenROAD-flow-scripts and the IHP SG13G2 kit in `$PDK_ROOT`). The
first runs the lock bench of the whole macro at the typical corner; the second runs the
measurement and model tests.

```
make lock
make test
```

`make lock` and `make signoff` draw and extract the core first (`make extracted`, into `build/`).

CI runs `.ci/run`, which installs the Python packages, builds the counter, runs the tests and
`signoff run` on every configuration in `signoff/`, and prints the pending list. Other targets
are `make bench BENCH=ota_loop CORNER=ss_cold`, `make model` (the sampled-loop design table),
`make crossings` (the block benches at six corner crossings, outside CI) and `make signoff`.

A clean-clone `.ci/run` of commit 7cbefd1 took 109 minutes on 8 cores: 96 for the models
configuration, whose lock bench (80 to 82 minutes a corner) is the longest path, and 12 for the
drawn core's. A second run, of commit 2d9ba73 with the same circuits, took 120 minutes (109 for
the models configuration), so the time varies by a tenth between runs and reaches the 120 minutes
of CI. The run of bc11da3 used about 700 core-minutes, so a 2-core machine would need about six hours,
past the 120 minutes of CI. `make extracted` writes the merged netlist, and `make model-check`
runs the lock bench on the model's three worst stretches, each at its corner, outside CI (about
an hour on 8 cores).

| Folder | Contents |
|---|---|
| `cells/` | SPICE subcircuits of the blocks and the top level |
| `layout/` | klayout.db script of the drawn core and the script of its picture |
| `benches/` | ngspice decks, and the lock and phase command benches |
| `alotrack/` | line model, test stream and the benches' measurement code (Python) |
| `model/` | sampled model of the loop |
| `rtl/`, `flow/` | test-mode counter, its benches and its OpenROAD flow |
| `tests/` | measurement and model tests; `tests/cases/` holds their inputs |
| `doc/` | design notes and the architecture review table |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tools/` | scripts behind the static phase breakdown in the design notes |
| `crossings/` | configuration of the corner crossings that `make crossings` runs outside CI |
