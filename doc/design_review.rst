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
