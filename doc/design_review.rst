.. ------------------------------------------------------------------------------
.. design_review.rst  architecture review findings and their cover
.. ------------------------------------------------------------------------------

=====================================
alotrack architecture review findings
=====================================

1 Findings
==========

The architecture was read against the specification by reviewers who had no part in it, in three
rounds, and once more in a second review of the plan (S1 and S2). Each finding was worked by hand
or with sampled-loop models; none came from a circuit simulation. The table gives each finding, its
severity, the fix and the test or run that covers it. Where the cover is not built yet, the table
says so and the item is listed in the sign-off pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - The update lands in H3, about 0.3 symbol after the phase is read, and marks come 1 to 15 or
       more symbols apart. With a small termination capacitor and K near 0.4 Kc the pole product
       exceeds one for long gaps and the loop never locks.
     - serious
     - CT/C1 = 2 and K/Kc = 0.19, chosen in the sampled model that runs the real mark sequence,
       the line pulse and the H3 delay.
     - Sampled-loop design table (model); lock bench at tt over a stretch with a run of 10 zeros
       before symbol 150.
   * - R2
     - The VCO centre frequency moves by -17% to +24% over corners, which a fixed termination
       target turns into 0.024 to 0.031 UI of static phase error.
     - serious
     - CT shares its charge with Ccen on every mark, so the termination target follows VCTRL
       slowly. C1, CT and Ccen are preset from VFORCE.
     - Phase bench at ss_cold and ff_hot (schematic: 0.0108 and 0.0093 UI against 0.04).
   * - R3
     - Each mark carries about 46 mV rms of data-pattern scatter, against a 0.67 mV band on VCTRL.
     - serious
     - Scatter is in the model and the budget; lock figures are read against a locked reference.
     - Lock bench prints single-run and reference readings; model table.
   * - R4
     - The first feedback factor of 0.30 gave 22 to 25 ns of settling at ss_cold.
     - moderate
     - Capacitors changed for a feedback factor near 0.7; crossover of 85 MHz with 65 degrees at
       ss_cold.
     - ota_settle and ota_loop benches (schematic; the extracted core is not drawn yet).
   * - R5
     - Counter windows inside every lock run made it 52 us long, past the run limit.
     - serious
     - Forced points are measured from VCO edges over about 20 periods; the hold lasts 1 us.
     - Timed lock run at tt, recorded in the design notes.
   * - R6
     - The 1% hold was not 1%: counter resolution, a straight-line law and the OTA offset.
     - serious
     - Force interpolated in ln f from edge timing, held frequency checked at 20.20 +/- 0.02 MHz.
     - Lock bench prints and checks the held frequencies.
   * - R7
     - Only the flipped capacitor carries its top-plate node into the summing node, so its
       parasitic adds a mean charge per mark.
     - moderate
     - The term is budgeted and the top-plate node kept under 10 fF.
     - Transfer bench with VE = VL at 0.87 V and 0.33 V (project check, schematic).
   * - R8
     - The free-running frequency was defined at an internal node that no pin shows.
     - moderate
     - Defined at VFORCE = 0.6 V, Kvco from a second count at 0.7 V fitted in ln f.
     - testmode bench with the counter through d_cosim.
   * - R9
     - A single run's VCTRL never settles into its band within 150 symbols at any K, because of
       the pattern jitter.
     - serious
     - Each release is read symbol by symbol against a locked reference; the worse release gives
       the figure.
     - Lock bench; model readings with the same code.
   * - R10
     - With CT/C1 = 1 and K/Kc = 0.3 the loop slips cycles in 20,000 symbols.
     - serious
     - CT/C1 = 2, K/Kc = 0.19 nominal.
     - Model: 20,000 symbols at K/Kc 0.25 with delays of 0.3 and 0.4 symbol.
   * - R11
     - The static budget left out the wander of the final mean.
     - moderate
     - Wander budgeted at its 99th percentile (0.010 UI).
     - Model final windows (not built yet, listed as pending with the model bench).
   * - R12
     - CT was not preset in test mode, so the first mark after release could move VCTRL by 0.1 V.
     - moderate
     - CT is preset from VFORCE with C1 and Ccen.
     - Lock bench releases from the preset state.
   * - R13
     - The half-difference of the two releases cancels what they share and can pass a loop that
       fails.
     - serious
     - A third run, released 200 symbols earlier at 20.00 MHz, is the reference.
     - Lock bench; the half-difference is printed for the record only.
   * - R14
     - The release phase was neither set nor printed, and one stretch reads 24 to 88 symbols by
       release phase alone.
     - serious
     - A first pass records the VCO edges in the hold and the stream is shifted to the model's
       worst phase; the achieved phase is printed.
     - Lock bench prints release_phase_set_ui and release_phase_ui.
   * - R15
     - The slow centre is not settled in a window over symbols 70 to 150.
     - moderate
     - The window moves to symbols 100 to 180.
     - Phase bench.
   * - S1
     - The VCTRL band was 5% of each release's initial difference from the reference, which
       carries the reference's own pattern error of 15 to 47 mV, so the band, and the verdict,
       moved with the start of the stretch.
     - serious
     - The band is 5% of the difference between the forced control of the release frequency and
       that of 20.00 MHz, both from the forced-point measurements. The symbol-by-symbol
       comparison with the reference stays.
     - Lock bench (band from the forced controls); measurement tests.
   * - S2
     - A beta multiplier stuck in its zero-current state settles at once to its own leakage, so a
       start-up reading against the end of the ramp run passes.
     - serious
     - The start-up bench reads against the working current of a separately established
       operating point at the same corner, checked against its design range.
     - startup bench and the project's bias_current row at every corner and ramp.

2 Review of the first landing
=============================

The first landed design was read as a whole against the specification: every cell, bench,
measurement and sign-off file, with concrete cases worked by hand, with the sampled-loop model and
with short block simulations. A second reading checked the fixes for faults that they introduce or
leave (D13 to D17). The table gives each case in the same form as section 1. The last column says
what covers the case now; where the cover is not built, the item stands in the sign-off pending
list under the name given.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - D1
     - The lock bench's stretch was an easy one. Scanned over the whole stream at release phases
       near plus and minus 0.5 UI, the landed values (Ccen 16 pF, CT/C1 = 2) read over 150
       symbols on a few stretches at every K/Kc from 0.15 to 0.25, where the 1% slow release
       slips cycles during acquisition and the slow centre then removes the residue slowly.
       Transistor runs on two such stretches did not slip and read 57 and 66 symbols, so whether
       a release slips is a knife-edge.
     - serious
     - The design model scans every tenth start of the stream, all 20 release phases and update
       delays of 0.3 and 0.4 frame, and the loop values are chosen from it: C1 0.25 pF, CT 1.5 pF,
       Cu 1.0 pF and Ccen 14.25 pF keep the worst reading at 120 symbols or less from K/Kc 0.13 to
       0.19. The lock bench runs on the worst stretch and phase of the scan at its own corner's
       K/Kc and prints each release's cycle slips.
     - ``make model`` (scan table); lock bench at every corner; ``make model-check`` at tt on
       the three worst stretches (design notes, section 4): the lock figures agree within 3, 18
       and 0%, two slow releases read 41 and 40 symbols against the model's 69 and 49, and the
       slow releases were let go 0.52 UI off, which the start state of the ring and counter now
       prevents (the lock bench fails on it).
   * - D2
     - The phase bench never showed lock. Its figure was the absolute mean of the wrapped phase,
       so a VCO that never pulls in, or a loop locked half a UI off, read near zero, and only
       the phase bench ran at the mismatch samples.
     - serious
     - The phase is unwrapped inside the window only and its mean folded into one UI. The bench
       prints its decision errors, the symbols with no frame or two, the frame rate against
       10 MBd and the phase spread, and project rows hold them at 0, 0, 0.1% and 0.1 UI rms.
     - phase bench at every corner; the rate and spread rows at the eight mismatch samples, the
       counts at the corners only (pending: phase_counts_mismatch); measurement tests of a
       drifting trace, a half-UI lock and a slip before symbol 20.
   * - D3
     - The OTA settling was read 22.5 ns into the transfer with ideal switch edges and one mark
       sign, so a long tail was hidden and the step size was never checked.
     - serious
     - ota_settle holds the transfer 225 ns for its final value, fails when the step is more than
       5% from (Cu/2)(VL - VE)/(C1 + CT), runs both signs and is driven by the sequencer cell.
     - ota_settle at every corner. The row is missed on this bench (23.2 ns at tt, 29.6 ns at
       ss_cold), and at ff_hot the bench stops on its step check (pending: ota_settling).
       Three attempts are in the design notes, section 2.
   * - D4
     - The OTA benches held the output near 0.6 V, while the 20 MHz control lies from about
       0.26 V to 0.73 V over corners and crossings, where the loop gain falls to 38 dB.
     - moderate
     - ota_loop, ota_settle and transfer run at every level from 0.25 V to 0.95 V in 0.1 V steps,
       which holds each corner's control with 0.1 V either side, and print the worst. The
       cascode headroom at the low end is not mended (38 dB at ff_hot and 0.25 V), and the
       forced points of the release benches still start at 0.35 V, so at ff_hot, where the
       20 MHz control now lies near 0.3 V, the hold pass extrapolates and takes a second try.
     - The three benches at every corner (schematic and extracted).
   * - D5
     - The testmode bench counted the VCO alone behind an ideal resistor, so the macro's test
       mode never ran, and a force switch with its gate at a rail leaked onto VCEN.
     - serious
     - VCEN is now forced from OUT, so its switch sees only millivolts outside test mode, and
       VFORCE is held at VSS outside test mode. The testmode bench counts VCO_OUT of the whole
       macro in test mode through d_cosim at 0.6 V and 0.7 V, with 50 ohm tester drivers and
       2 pF on TEST and VFORCE, against the frequency after release onto a quiet line, and
       checks that the force path holds VCTRL at 0.25 V and 0.95 V. The window is 150 cycles
       of a 20 MHz reference (7.5 us), half the tester's, to keep a corner near 15 min.
     - testmode at every corner (0.52, 0.32 and 0.44% at tt, ss_cold and ff_hot, block runs);
       vcen_leak rows at every corner and at ff_hot with 1.14 V (0.0023 to 0.018 nA against
       0.5 nA, block runs). The short window stands in pending (testmode_window).
   * - D6
     - The bottom-plate join opened before the summing-node switches, and the benches opened
       every switch at one instant, so about -6 fC per negative mark reached C1 unseen.
     - serious
     - Local delays in the core open the join about 0.4 ns and the VREF and FB sides two gates
       after the SUM side, the SUM-side transfer switches have half-size dummies, and the
       transfer bench is driven by the sequencer. The CT summing-side dummy is cut to 0.7 um,
       which removed a step of the same sign on both marks.
     - transfer at every corner, both signs: -1.19 to +0.97 mV over the three corners
       (schematic).
   * - D7
     - The Ccen switches opened together while CT floated and left about 3 fC per mark on VCEN,
       of opposite sign at the two extreme corners.
     - moderate
     - Switches of half the size, with half-size dummies on the VCEN side.
     - The 50-mark run of VCTRL - VCEN is not built; phase bench at every corner.
   * - D8
     - Kvco followed the V-to-I resistor and VDD, so K/Kc spread from about 0.15 to 0.25 over
       the crossings, into the hang-ups of D1.
     - serious
     - Kvco is centred at 12.2 MHz/V (K/Kc 0.16). Forced VCO runs read 0.13 to 0.17 at the three
       corners and at two crossings. The VDD term itself is not removed.
     - Forced VCO runs (schematic); vco_gain rows over eight mismatch samples (Kvco 12.2 to
       12.9 MHz/V). The model bench at every corner is not built (pending: loop_gain), and at
       the ff, wcs crossing the test-mode count gives 9.7 MHz/V (design notes, section 5).
   * - D9
     - The VREF flipped follower is a feedback loop on 470 pF with no stability bench.
     - moderate
     - A vref_loop bench cuts the loop at the transconductance of the sink device, with the
       decoupling and an estimate of the samplers, CT and OTA on VREF, and a phase-margin row.
     - vref_loop at every corner: 95.2, 94.8 and 99.0 degrees (block runs, schematic).
   * - D10
     - The whole sign-off ran out of time on another machine of the same kind: fourteen
       ngspice processes shared eight cores and the lock corners hit their 90 minutes.
     - serious
     - The reference is released at the null at 20.00 MHz 140 symbols ahead of the stretch (at
       most 0.018 of the band from a fully locked reference, model), the stretch is 180
       symbols, and a command bench starts a third of the machine's cores as workers (two on
       eight cores). The final runs keep trtol = 1 with a 0.2 ns step limit, the cheapest
       measured setting whose numerical period scatter stays well inside the band.
     - .ci/run on a clean clone; wall time in the design notes.
   * - D11
     - The copy line that gives the ideal null is loaded with 0.5 pF while the samplers alone
       present about 1 pF, about 0.002 UI.
     - minor
     - The copy line takes the RXIN capacitance of the running macro, 2.41 pF at tt, which the
       rxin_load bench measures at 2 MHz with the samplers switching.
     - rxin_load at every corner with a project row (2.0 to 2.8 pF); the phase bench prints the
       copy line's load.
   * - D12
     - The Cu unit and the C1 and CT unit differed, so they could not share one array; bench
       loads in the VCO comments were too large.
     - minor
     - One 0.25 pF unit (12.86 um) for Cu, C1 and CT in one array with a dummy ring.
     - LVS of the drawn core.
   * - D13
     - A shorter slow centre alone does not bring the worst lock under 110 symbols: one stretch
       slips four times in its first 52 symbols at K/Kc 0.19 to 0.25.
     - serious
     - As D1: CT/C1, the slow-centre share and the K/Kc window are chosen together from the
       whole scan, and the VCO is held inside that window (D8).
     - ``make model``; lock bench on the worst stretch.
   * - D14
     - Shortening the runs alone cannot meet the first cost targets, because the reference
       needs a lead of 120 to 150 symbols when released at the worst phase.
     - serious
     - As D10: the reference is released at the null, and the target is a CI time.
     - .ci/run time.
   * - D15
     - A mean over an unwrapped phase fails a third of good runs, since releases near plus or
       minus 0.5 UI often slip once early and lock on the next null.
     - serious
     - As D2: unwrapped inside the window only, mean folded.
     - Measurement test with one slip before symbol 20.
   * - D16
     - A T-switch with its middle node tied low still leaves 0.26 to 0.39 V across the VCEN-side
       switch.
     - moderate
     - As D5: VCEN is forced from OUT.
     - vcen_leak rows at every corner and at ff_hot with 1.14 V (block runs, schematic).
   * - D17
     - The 99th percentile of the static mean reaches 0.015 UI at K/Kc 0.25, over its 0.010
       budget.
     - moderate
     - The K/Kc window now ends at 0.19 (D8).
     - phase bench at every corner.

3 Review of the drawn core
==========================

The drawn core, the crossings, the mismatch rows and this table were read as a design review,
with the extraction that the drawn core's LVS leaves and with the design model run over parts of
the scrambler period that the design scan had not covered. A second reading of the fixes
amended them (E10 to E14). The table gives each case in the same form as section 1.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - E1
     - K/Kc fell under the specification's 0.15 at the fast corner: 0.142 at ff_hot from the
       forced points, about 0.144 at the fast, hot, low-supply crossing and about 0.127 at ff
       with wcs passives. The project's own window of 0.13 to 0.19 ran below the floor, and the
       VCO gain rows accepted 10.0 MHz/V (K/Kc 0.131).
     - serious
     - The VCO is re-centred: its fixed current comes from an rppd of the V-to-I resistor's kind
       and the V-to-I resistor is 68 kohm. vco_gain reads K/Kc 0.197, 0.177 and 0.183 at tt,
       ss_cold and ff_hot and 0.163 to 0.209 at the six crossings (the crossings before the
       reference split). The block benches that hold the ring start their operating point from
       the held state, which the VCO needed at ss_cold. The VDD term and the resistor's spread
       were not removed. loop_gain stays open until the model bench gives its figure.
     - K/Kc from the forced points at every corner (lock and phase benches) and at the
       crossings (vco_gain, ``make crossings``); loop_gain waits for the model bench.
   * - E2
     - The drawn core's settling bench drove every switch from ideal pulses, ran one positive
       mark at one level and read its final value inside a window that ended before the switches
       opened, so no reading could exceed 22.5 ns.
     - serious
     - core_settle is gone. The drawn core's configuration runs the sequencer-driven ota_settle deck
       on the extraction, both signs, eight levels, the transfer held 225 ns and the 5% step check
       read after the switches open, with OUT alone printed beside OUT - VREF. On the extraction
       the bench now stops on that check (5.7 to 6.2%), and the row stays open.
     - ota_settle on the extraction in the drawn core's configuration at every corner.
   * - E3
     - The settling tail was VREF. The sampler's top plates, the transfer return and the OTA's
       + input shared one reference that sourced only 20 uA, so OUT followed every VREF
       excursion, and an ideal VREF settled the worst ss_cold case in 16 ns.
     - serious
     - VREF is split. The quiet VREF (OTA + input, transfer return, CT and hold switches) has a
       push-pull follower idling at 100 uA; the samplers' top plates sit on VREFS, fed from VREF
       through about 300 ohm into 470 pF of their own. Extracted settling fell from 29.5 to 35.4 ns
       to 23.2 to 27.4 ns, OUT alone from about 150 ns to about 50 ns. The OTA was not scaled and Cc
       stays at 0.38 pF, since a 4/3 scaling left 51 deg of extracted margin.
     - ota_settling and ota_stability on the extraction; vref_loop for each buffer; startup.
   * - E4
     - The binding static-phase row was judged on the core's schematic. The extraction adds
       about 34 fF on SUM and 100 to 120 fF on the plate lines, and the mirrored channels did not
       match (TE to BL 18.2 fF against TL to BE 6.9 fF), because the plate lines ran side by side
       over the whole array. The extracted transfer step (+1.45 to +4.67 mV with equal samples)
       could take the ss_cold static phase past 0.04 UI.
     - serious
     - Open. A mirrored, shielded drawing of the plate lines matched the couplings (TE to BL 1.0 fF
       against TL to BE 0.6 fF) but added about 35 fF from each top plate to VSS, which raised the
       common equal-sample step to +4.4 to +6.5 mV at ss_cold, so it was backed out. The static
       phase bench with the merged extraction read 0.0083 UI at tt with the earlier VCO and
       0.0159 UI at ss_cold with the re-centred one, both before the reference split (phase,
       ``signoff sim``); the sign-off still judges it on the schematic (E7).
     - phase_static and phase_static_mismatch with the extracted core; the transfer rows on the
       extraction.
   * - E5
     - The pending row that said signoff refuses the phase bench's counts at the mismatch
       samples was not true: the bench prints analog figures beside them.
     - moderate
     - The decision and frame counts are held at the eight samples (phase_decisions_mismatch,
       phase_frames_mismatch) and the row is gone.
     - phase rows at the eight mismatch samples.
   * - E6
     - The lock scan covered about 2% of the scrambler period. Over the rest the model read over
       150 symbols on a few starts at every K/Kc of the corners, where the 1% slow release takes
       a large first update near a symbol edge and a run of seven or more zeros lets it drift
       and slip. Transistors confirmed one stretch at ss_cold (181 symbols, 13 slips, 4 decision
       errors after symbol 150) and one at ff_hot (152).
     - serious
     - ``make model`` scans exactly one period (every 50th start, 20 phases, both delays, K/Kc 0.15
       to 0.23) and the lock bench runs the worst stretch at its corner's K/Kc. The plain loop
       reads 159 to 181 somewhere at every K/Kc; five in six of those cases lie before the
       scrambler's all-ones state and do not slip. The lock rows stand in the pending list.
     - ``make model`` over the whole period; ``make model-check``; lock bench on the worst
       stretch at every corner.
   * - E7
     - The extracted core cost 1.83 times the schematic's in a whole-macro run, so the
       whole-macro benches kept the schematic core and the binding static-phase row was not
       judged extracted.
     - serious
     - ``make extracted`` writes a netlist from signoff's own extraction, every set of parallel
       fingers merged into one instance with m = k and every capacitor kept (268 fingers into 124
       devices), and the whole-macro decks use KLU and save only the vectors they read. A phase
       run with it took about what the schematic's did. It is not yet in the models
       configuration: the block benches now converge on it, but it would add about 80
       process-minutes, and its transfer rows miss. The phase bench is released at the null and
       reads symbols 60 to 140, 40 symbols shorter; a clean-clone run of bc11da3 took 104 min on
       8 cores, against the 80 min target. Open (pending: layout_in_loop, ci_time).
     - Every row of the models configuration with the extracted core; CI time.
   * - E8
     - The ends of the control range were not covered: 20 MHz lay near 0.20 V at the fast,
       hot, low-supply crossing and near 0.87 V at ff with wcs, and the forced points did not
       bracket the control at ss_cold and ff_hot.
     - moderate
     - Open with E1. The backed-out VCO put the 20 MHz control between 0.43 and 0.78 V at every
       corner and crossing, bracketed by forced points at 0.32, 0.60 and 0.90 V.
     - Forced points at every corner; OTA and V-to-I benches over 0.25 to 0.95 V.
   * - E9
     - On test-mode entry VCEN was joined to OUT before OUT was forced, and on release SUM stayed
       clamped two long-inverter delays after the late bottom-plate switch was freed.
     - minor
     - The force and the output disable follow TEST at once; SUM and VCEN are joined only after
       eight long delays on entry and freed first on release, with the sequencer's transfers.
       testmode at tt reads 0.52% (schematic).
     - testmode and lock benches.
   * - E10
     - Cutting the VDD term alone did not bring K/Kc inside a window: ff with wcs and ss with
       bcs at 1.20 V and 27 C differ by 1.46 in Kvco, from the V-to-I resistor against the
       ring's charge per cycle.
     - serious
     - As E1.
     - K/Kc at every corner and at the six crossings, the two combined extremes included.
   * - E11
     - A lower mark threshold for the phase detector made acquisition worse in the model (worst
       reading 112 to 157 symbols at K/Kc 0.155).
     - serious
     - Not used.
     - Whole-period scan of any acquisition aid.
   * - E12
     - A bound on every update slows normal lock (worst 130 symbols at normal release phases);
       a bound on the first three updates alone removed every reading over 150 on 600 held-out
       starts at K/Kc 0.155.
     - serious
     - A bound on the first three updates read worse over the whole period (worst 162 to 181), and
       so did a small early section of Ccen. Skipping a mark whose wave difference passes 200 mV
       on the first five marks halves the slip cases (worst 155 to 160 outside the all-ones
       region) but is not built, and no aid reaches the all-ones region.
     - Whole-period scan; lock bench on the transistor-confirmed worst stretch.
   * - E13
     - Two references that differ by D at DC put a charge of one sign on both marks, about
       0.0005 UI per mV.
     - serious
     - VREFS is derived from VREF through a resistor, so the two differ only by leakage: 0.03 mV
       at tt and -0.14 mV at ff_hot. Both are in the start-up check (1.07 to 1.21 us).
     - startup, transfer and phase rows.
   * - E14
     - Merging parallel fingers into m = k keeps the threshold and mobility mismatch of the
       fingers, since the kit divides them by sqrt(m l w), but widens the dw and dl draws.
     - serious
     - Every parallel finger is merged; the mismatch rows on the extraction therefore overstate
       the dw and dl terms of merged devices.
     - .ci/run time; mismatch rows with the extracted core.
   * - E15
     - Hold loads OUT with C1 alone, and the Rz-Cc zero sat below that pole: 32.8 deg
       extracted at ss, 1.26 V, 85 C.
     - serious
     - Rz 3.1 kohm, 20 segments; cascode 32 um.
     - ota_loop in three switch states; hot crossings.
   * - E16
     - On a 100 us ramp the bias took 3.5 us after 1.14 V at ss, 1.26 V, 0 C, rising 8%
       with VDD.
     - serious
     - NMOS cascodes on core and output copies.
     - startup with IB_VCO; crossings at 1.26 V.
