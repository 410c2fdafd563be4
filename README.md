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
klayout.db script and simulated from its extraction.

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
| VFORCE | input | forced VCO control in test mode; any level from VSS to VDD outside it |
| CLKREC | output | recovered 10 MHz clock |
| DPOS, DNEG | output | sliced symbol, latched once a frame |
| VCO_OUT | output | VCO square wave for the test-mode counter |

## 2 Results

The figures below come from transistor-level schematic simulations in ngspice: no part of the
macro is drawn yet, so no figure is from an extracted layout. Two runs made them, both on the
circuits of this commit. The lock figures are from the lock bench run at each corner through
`signoff sim` once its final runs had the finer time-step control (alotrack design notes, section 2, Design failures); the
run is named "lock bench runs" below. The other figures are from an earlier local run of the
whole sign-off on the same circuits ("local sign-off run"). K/Kc is from the sampled-loop model
at nominal values.

| Row | Limit | tt | ss_cold | ff_hot | Status | Run |
|---|---|---|---|---|---|---|
| Decision errors after symbol 150 (lock) | 0 | 0 | 0 | 0 | met | lock bench runs, schematic |
| VCTRL settling, worse release against the reference (symbols) | at most 150 | 75 | 68 | 75 | met | lock bench runs, schematic |
| Sampling-phase settling (symbols) | at most 150 | 21 | 19 | 22 | met | lock bench runs, schematic |
| Lock time (symbols, worse of VCTRL and phase) | at most 150 | 75 | 68 | 75 | met | lock bench runs, schematic |
| Power after lock (mW) | at most 2 at tt | 0.46 | 0.32 | 0.71 | met | lock bench runs, schematic |
| Release phase, set to -0.50 UI by the model (UI) | within 0.02 | -0.503 | -0.501 | -0.500 | met | lock bench runs, schematic |
| Held frequency of the fast release (MHz) | 20.20 +/- 0.02 | 20.212 | 20.200 | 20.200 | met | lock bench runs, schematic |
| Static sampling-phase error (UI) | at most 0.04 | 0.0057 | 0.0108 | 0.0093 | met | local sign-off run, schematic |
| Static phase error, 8 fixed-seed mismatch samples at tt (UI) | at most 0.04 | 0.0004 to 0.0135 | | | met | local sign-off run, schematic |
| OTA settling to 0.2% (ns) | at most 20 | 12.3 | 17.4 | 10.6 | met | local sign-off run, schematic |
| OTA loop phase margin (deg) | at least 60 | 71.3 | 78.8 | 63.9 | met | local sign-off run, schematic |
| OTA loop crossover (MHz) | at least 85 at ss_cold | 135.8 | 88.4 | 196.8 | met | local sign-off run, schematic |
| V-to-I loop phase margin (deg) | at least 60 | 69.9 | 74.3 | 65.1 | met | local sign-off run, schematic |
| Bias start-up, worst of 1, 10 and 100 us ramps (us) | at most 2 | 1.49 | 1.54 | 1.54 | met | local sign-off run, schematic |
| Bias working current (uA) | 5 to 20 | 9.87 | 7.23 | 14.92 | met | local sign-off run, schematic |
| Test-mode frequency error, counter against transient (%) | at most 1 | 0.097 | 0.033 | 0.065 | met | local sign-off run, schematic |
| Counted frequency at VFORCE = 0.6 V (MHz) | | 20.00 | 18.07 | 23.07 | record | local sign-off run, schematic |
| Kvco from the two counts (MHz/V) | | 14.8 | 14.7 | 14.2 | record | local sign-off run, schematic |
| Worst output step of a transfer with VE = VL (mV) | +/- 1.7 | 0.13 | 0.74 | -0.74 | met | local sign-off run, schematic |
| K/Kc (model, nominal values) | 0.15 to 0.5 | 0.19 | | | open (no model bench) | design model (`make model`) |
| Counter RTL bench failures, reset-test unknown outputs | 0, 0 | 0, 0 | | | met | counter benches and flow, RTL and routed gates |
| Counter flow: route violations, slack slow / fast (ns) | 0, at least 0 | 0, 0.52 / 0.10 | | | met | counter benches and flow, RTL and routed gates |

Each release is read against the locked reference symbol by symbol. The VCTRL difference stays
inside its 0.67 mV band (5% of the 13.3 mV step between the forced controls at tt) from symbol
75 at tt and ff_hot and 68 at ss_cold; the noise-free sampled model gives 75 and 79 symbols for
the two releases at nominal values. Read on a single run, VCTRL never settles into that band,
because the data pattern moves it by 15 to 47 mV from mark to mark (alotrack architecture, section 4, Loop budget).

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
are `make bench BENCH=ota_loop CORNER=ss_cold`, `make model` (the sampled-loop design table) and
`make signoff`.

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
