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
klayout.db script. Its extraction is judged in the analog configuration; the whole-macro benches
still simulate its schematic, because with the extraction they no longer fit the CI time.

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

The loop values changed in this revision (C1 0.25 pF, CT 1.5 pF, Cu 1.0 pF, Ccen 14.25 pF, Kvco
12.2 MHz/V), chosen from the model's scan of the whole stream (alotrack design notes, section 1).
The figures below come from three runs. The "clean-clone run" is `.ci/run` on a fresh clone of
this revision's circuits with the core simulated extracted (capacitance only); the "block runs"
are `signoff sim` runs of single benches on the schematic, with C1 still of two units; "model"
is `make model`. The lock bench has not yet been read on these circuits: the figures of the first
landing (75, 68 and 75 symbols) were read on other capacitors and on an easier stretch, and no
longer stand.

| Row | Limit | tt | ss_cold | ff_hot | Status | Run |
|---|---|---|---|---|---|---|
| Static sampling-phase error (UI) | at most 0.04 | 0.0104 | 0.0199 | 0.0203 | met | clean-clone run, extracted |
| Static sampling-phase error, core schematic as now configured (UI) | at most 0.04 | 0.0208 | | | met | phase bench at tt through `signoff sim`, schematic |
| Static phase error, mismatch samples 1 and 2 at tt (UI) | at most 0.04 | 0.0127, 0.0181 | | | met | clean-clone run, extracted |
| Phase window: decision errors, frame faults | 0, 0 | 0, 0 | 0, 0 | 0, 0 | met | clean-clone run, extracted |
| Phase window: frame rate against 10 MBd (%) | at most 0.1 | 0.027 | 0.017 | 0.034 | met | clean-clone run, extracted |
| Phase window: spread (UI rms) | at most 0.1 | 0.013 | 0.013 | 0.013 | met | clean-clone run, extracted |
| K/Kc from the forced points | 0.13 to 0.19 (scan window) | 0.158 | 0.178 | 0.142 | inside | clean-clone run, extracted |
| Lock, decision errors, power | see limits | | | | not read | |
| OTA settling to 0.2%, worse mark sign (ns) | at most 20 | 23.3 | 30.1 | 27.5 | missed | block runs, schematic |
| OTA settling, analog configuration (ns) | at most 20 | 9.7 | 22.0 | | missed | analog sign-off, extracted |
| OTA loop phase margin, worst level (deg) | at least 60 | 66.2 | 71.1 | 60.3 | met | block runs, schematic |
| Worst transfer step with VE = VL (mV) | +/- 1.7 | -4.6 | -4.1 | -5.3 | missed | block runs, schematic |
| V-to-I loop phase margin (deg) | at least 60 | 66.8 | 71.8 | 61.0 | met | block runs, schematic |
| Summing-node wiring (fF) | 10 budgeted | 33.6 | | | over | extraction of the drawn core |
| Drawn core: KLayout DRC, LVS, Magic DRC | 0, match, 0 | 0, match, 0 | | | met | analog sign-off and Magic DRC bench |
| Worst scanned lock reading, K/Kc 0.13 to 0.19 (symbols) | at most 120 | 110 to 120 | | | met | model |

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

The last complete `.ci/run` on 8 cores took 69 minutes (first landing, schematic core, the
longer lock runs of then). A clean-clone run of this revision with the extracted core in every
whole-macro bench needed 44 to 49 minutes for each phase run and was stopped unfinished, about
115 minutes from its end by projection; the schematic core, as now configured, has not been timed
on the whole run. On 2 cores the whole sign-off (about 450 core-minutes) does not fit the
120 minutes of CI.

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
