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
klayout.db script. Every bench simulates its extraction, in which each set of parallel fingers is
merged into one instance with m = k (`make extracted`).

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
 bias: beta multiplier with start-up, VREF --> all blocks      TEST, VFORCE --> preset path
```

The drawn core is 175.5 um by 288.7 um (`make layout`, KLayout DRC clean and LVS matched in
the analog sign-off configuration). The unit-capacitor array with its dummy ring is at the top,
Ccen in strips at the right and the OTA rows under the summing line.

![Drawn integrator core](doc/core_layout.png)

The pins are listed in the table below.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.2 V nominal |
| RXIN | input | received line, about 0.6 V common mode |
| VTHP, VTHN | input | slicer thresholds, plus and minus half the received peak |
| TEST | input | high: loop broken, C1, CT and Ccen preset from VFORCE |
| VFORCE | input | forced VCO control in test mode; held at VSS outside it |
| CLKREC | output | recovered 10 MHz clock |
| DPOS, DNEG | output | sliced symbol, latched once a frame |
| VCO_OUT | output | VCO square wave for the test-mode counter |

## 2 Results

The loop values are C1 0.25 pF, CT 1.5 pF, Cu 1.0 pF, Ccen 14.25 pF, Cc 0.38 pF and Kvco
12.2 MHz/V, chosen from the model's scan of the whole stream (alotrack design notes, section 1).
The figures below come from five kinds of run. The "earlier clean-clone run" is `.ci/run` on a
fresh clone of commit 588fcfe on 8 cores, in which the whole-macro benches simulate the core's
schematic; its circuits had Cc of 0.25 pF, and its whole-macro decks did not yet set the start
state of the ring and the frame counter, so its lock releases were not checked against the
release phase set. "This revision" marks `signoff sim` runs of single benches at this revision
on the schematic, and the clean-clone `.ci/run` of commit b919d91, whose circuits are this
revision's (it failed only because the planted OTA fault's patch no longer applied after the Cc
change; the patch is mended). In that run every row of the models configuration was met except
the OTA settling row and loop_gain, which stand in `signoff/pending`; its figures were not kept
apart from the lock readings. "Analog sign-off" is the drawn core's configuration, which
simulates its extraction; "model" is `make model`.

| Row | Limit | tt | ss_cold | ff_hot | Status | Run |
|---|---|---|---|---|---|---|
| Decision errors after symbol 150 | 0 | 0 | 0 | 0 | met | earlier clean-clone run, schematic |
| Lock, VCTRL within 5% (symbols) | at most 150 | 106 | | | met | this revision, `signoff sim`, schematic |
| Lock, sampling phase within 0.05 UI (symbols) | at most 150 | 52 | | | met | this revision, `signoff sim`, schematic |
| Power (mW) | at most 2 | 0.457 | | | met | this revision, `signoff sim`, schematic |
| Static sampling-phase error (UI) | at most 0.04 | 0.0160 | 0.0329 | 0.0236 | met | tt: this revision, `signoff sim`; ss_cold, ff_hot: earlier clean-clone run; schematic |
| Static phase error, eight mismatch samples at tt (UI) | at most 0.04 | 0.0142 to 0.0229 | | | met | earlier clean-clone run, schematic |
| Phase window: decision errors, frame faults | 0, 0 | 0, 0 | 0, 0 | 0, 0 | met | earlier clean-clone run, schematic |
| Phase window: frame rate against 10 MBd (%), corners and samples | at most 0.1 | 0.031, up to 0.054 | 0.028 | 0.026 | met | earlier clean-clone run, schematic |
| Phase window: spread (UI rms), corners and samples | at most 0.1 | 0.012, up to 0.015 | 0.017 | 0.014 | met | earlier clean-clone run, schematic |
| K/Kc from the forced points | 0.13 to 0.19 (scan window) | 0.158 | 0.178 | 0.142 | inside | earlier clean-clone run, schematic |
| OTA settling to 0.2%, worse mark sign (ns) | at most 20 | 27.6 | 35.4 | no value | missed | this revision, `signoff sim`, schematic |
| OTA loop phase margin, worst level (deg) | at least 60 | 66.2 | 69.7 | 61.1 | met | earlier clean-clone run, schematic, Cc 0.25 pF |
| Transfer step with VE = VL, worst of four (mV) | +/- 1.7 | -0.57 to +0.86 | -1.20 to +0.55 | +0.02 to +0.82 | met | tt: earlier clean-clone run; ss_cold, ff_hot: this revision, `signoff sim`; schematic |
| Transfer step, eight mismatch samples (mV) | +/- 1.7 | -1.10 to +1.41 | | | met | earlier clean-clone run, schematic |
| V-to-I loop phase margin (deg) | at least 60 | 66.8 | 71.8 | 61.0 | met | earlier clean-clone run, schematic |
| VREF loop phase margin (deg) | at least 60 | 95.2 | 94.8 | 99.0 | met | earlier clean-clone run, schematic |
| Bias start-up, worst ramp (us) | at most 2 | 1.49 | 1.54 | 1.54 | met | earlier clean-clone run, schematic |
| Bias current (uA) | 5 to 20 | 9.87 | 7.23 | 14.9 | met | earlier clean-clone run, schematic |
| Test-mode count against free-running frequency (%) | at most 1 | 0.52 | 0.32 | 0.44 | met | earlier clean-clone run, schematic |
| VCEN leak with no marks (nA) | at most 0.5 | 0.0023 | 0.0007 | 0.0067, 0.0176 at 1.14 V | met | earlier clean-clone run, schematic |
| RXIN load of the running macro (pF) | 2.0 to 2.8 | 2.41 | 2.56 | 2.25 | met | earlier clean-clone run, schematic |
| Slicer offset, share of the threshold distance (%) | at most 10 | 1.8, samples up to 6.2 | 1.9 | 2.1 | met | earlier clean-clone run, schematic |
| VCO centre and Kvco, eight samples (MHz, MHz/V) | 18 to 22, 10.0 to 14.7 | 18.9 to 20.7, 12.2 to 12.9 | | | met | earlier clean-clone run, schematic |
| Counter bench, reset test, routed flow | 0, 0, 0 | 0, 0, 0 | | | met | earlier clean-clone run |
| Counter slack, slow and fast corners (ns) | at least 0 | 0.52, 0.10 | | | met | earlier clean-clone run |
| Drawn core: KLayout DRC, LVS, Magic DRC | 0, match, 0 | 0, match, 0 | | | met | this revision, clean-clone run |
| OTA settling of the drawn core (ns) | at most 20 | 18.0 | 21.3 | 15.1 | missed | analog sign-off, extracted, this revision |
| OTA loop phase margin of the drawn core, worst level (deg) | at least 60 | 71.3 | 64.2 | 67.2 | met | analog sign-off bench, extracted, this revision (`signoff sim`) |
| Transfer step of the drawn core, ends of the control range (mV) | +/- 1.7 | +1.06 to +3.21 | +2.36 to +4.67 | -1.10 to +0.83 | missed | analog sign-off, extracted, this revision |
| Lock in the clean-clone run of b919d91, worse of VCTRL and phase (symbols) | at most 150 | 106 | 121 | 103 | met | this revision, clean-clone run, schematic |
| Summing-node wiring (fF) | no row; 10 in the plan's static-phase budget | 33.7, of it 13.9 to the VSS shield | | | figure | extraction of the drawn core, this revision |
| Worst scanned lock reading, K/Kc 0.13 to 0.19 (symbols) | at most 120 | 110 to 120 | | | met | model |

At ff_hot the OTA settling bench stops on its own check that the step lies within 5% of
(Cu/2)(VL - VE)/(C1 + CT): the step read inside the held transfer carries the charge of the
closing switches. The same figures at four corner crossings, read with Cc of 0.25 pF, are in the design notes,
section 5.
Every row not met, and every part not built, stands in `signoff/pending` with its reason.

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

`make lock` and `make signoff` draw the core first (`make layout`, into `build/layout/`).

CI runs `.ci/run`, which installs the Python packages, builds the counter, runs the tests and
`signoff run` on every configuration in `signoff/`, and prints the pending list. Other targets
are `make bench BENCH=ota_loop CORNER=ss_cold`, `make model` (the sampled-loop design table),
`make crossings` (each block's shortest bench at four corner crossings, about 40 min on two
cores) and `make signoff`.

The last complete `.ci/run` on a clean clone of this revision's circuits (commit b919d91), on 8
cores with an empty HOME, took 85 minutes (5109 s): SIGNOFF OPEN on the drawn core's
configuration, and on the models configuration SIGNOFF FAIL only because the planted OTA fault's
patch no longer applied after the Cc change (mended since). The run before it (commit 588fcfe)
took 94 minutes; its longest benches were the lock bench (63 to 68 minutes a corner) and the
phase bench (20 to 33 minutes a run, eleven runs), and its ngspice runs add up to about 830
minutes, so on 2 cores the same work would take about seven hours and does not fit the 120
minutes of CI (design notes, section 3). `make model-check` runs the lock bench at tt on the
model's three worst stretches, outside CI (about an hour on 8 cores).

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
| `crossings/` | configuration of the corner crossings that `make crossings` runs outside CI |
