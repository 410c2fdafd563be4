.. ------------------------------------------------------------------------------
.. crossings.rst  block benches at the corner crossings
.. ------------------------------------------------------------------------------

=========================
alotrack corner crossings
=========================

1 Crossings
===========

The three sign-off corners move transistors, supply, temperature and passives together. The
specification's ranges also allow combinations that none of them covers, so each block's shortest
bench is run once more at four crossings, outside CI, with ``make crossings``. The target reads
``crossings/crossings.toml``, which lists the library and the block benches of
``signoff/alotrack.toml`` and one corner per crossing. It lies outside ``signoff/``, so that
``make signoff`` does not run it. The crossings are given in the table below, with the typical
corner as reference.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - VDD (V)
     - Temperature (C)
     - Resistors, MIM, HBT
   * - tt (reference)
     - tt
     - 1.20
     - 27
     - typ
   * - ss_cold_low
     - ss
     - 1.14
     - 0
     - typ
   * - ff_hot_low
     - ff
     - 1.14
     - 85
     - bcs
   * - ss_bcs
     - ss
     - 1.20
     - 27
     - bcs
   * - ff_wcs
     - ff
     - 1.20
     - 27
     - wcs

Every bench converged and measured every case at every crossing, and no block stopped working.
The rows that miss at the crossings (ota_settling and the four transfer_step rows) also miss at
tt in the reference runs, in the same way, and stand in ``signoff/pending``. Every other row
holds at every crossing.

2 Results
=========

The crossing figures come from the run "make crossings, schematic, 2026-12-23". The tt figures
come from ``signoff sim crossings/crossings.toml BENCH --corner tt`` on the same revision
("tt reference, schematic, 2026-12-23"). The core is simulated from its schematic, as in the
models configuration.

2.1 OTA settling
----------------

The ota_settle bench steps OUT by a full-scale transfer at eight forced levels and both mark
signs, and reads settling to 0.2% of the step against VREF. The ota_settling row allows at most
20 ns. The table gives the worse sign, each sign apart, and the worst step error against the
gain of 0.286.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settling (ns)
     - Positive marks (ns)
     - Negative marks (ns)
     - Step error (%)
     - VREF movement (mV)
     - ota_settling
   * - tt
     - 23.4
     - 14.4
     - 23.4
     - 3.3
     - 1.40
     - missed
   * - ss_cold_low
     - 28.3
     - 20.1
     - 28.3
     - 2.7
     - 1.40
     - missed
   * - ff_hot_low
     - 25.8
     - 19.8
     - 25.8
     - 4.0
     - 1.04
     - missed
   * - ss_bcs
     - 23.2
     - 12.9
     - 23.2
     - 3.2
     - 1.29
     - missed
   * - ff_wcs
     - 25.8
     - 16.7
     - 25.8
     - 3.4
     - 1.48
     - missed

Negative marks set the figure everywhere. At ss_cold_low the positive marks also reach 20.1 ns
(level 0.75 V), the only crossing where both signs are over the limit. Read on OUT alone, without
the VREF correction, the tail lasts 132 to 141 ns at every crossing.

2.2 OTA loop
------------

The ota_loop bench reads the integrator loop gain in the transfer phase at eight OUT levels from
0.25 V to 0.95 V. The ota_stability row asks for at least 60 degrees of phase margin at the
worst level.

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin (deg)
     - Lowest loop gain (dB)
     - Crossover (MHz)
     - ota_stability
   * - tt
     - 66.2
     - 49.8
     - 119 to 136
     - met
   * - ss_cold_low
     - 66.4
     - 47.7
     - 87 to 95
     - met
   * - ff_hot_low
     - 64.1
     - 34.7
     - 113 to 165
     - met
   * - ss_bcs
     - 64.3
     - 49.4
     - 109 to 121
     - met
   * - ff_wcs
     - 67.6
     - 50.2
     - 120 to 141
     - met

At ff_hot_low the loop gain falls from 60.4 dB at 0.55 V to 38.8 dB at 0.25 V and 34.7 dB at
0.95 V. No row bounds the loop gain.

2.3 Transfer step
-----------------

The transfer bench drives the core from the sequencer with equal early and late samples, at
eight forced levels, and reads the output step of each mark sign at line levels of 0.87 V and
0.33 V. The four transfer_step rows allow plus or minus 1.7 mV. The table gives the worst step
over the levels.

.. list-table::
   :header-rows: 1

   * - Corner
     - Positive, 0.87 V (mV)
     - Negative, 0.87 V (mV)
     - Positive, 0.33 V (mV)
     - Negative, 0.33 V (mV)
     - transfer_step_*
   * - tt
     - -7.79
     - -7.79
     - -6.90
     - -6.91
     - missed
   * - ss_cold_low
     - -7.76
     - -7.81
     - -6.26
     - -6.32
     - missed
   * - ff_hot_low
     - -8.28
     - -8.27
     - -7.66
     - -7.65
     - missed
   * - ss_bcs
     - -9.14
     - -9.19
     - -7.84
     - -7.90
     - missed
   * - ff_wcs
     - -6.44
     - -6.45
     - -5.94
     - -5.96
     - missed

Both mark signs step the same way, as at the sign-off corners. The steps are largest at the two
crossings with bcs passives, whose MIM capacitance is 10% low, and smallest at ff_wcs.

2.4 V-to-I loop
---------------

The vco_vi_loop bench reads the loop gain of the regulated V-to-I converter at VCTRL of 0.25 V,
0.6 V and 0.95 V. The vco_vi_stability row asks for at least 60 degrees of phase margin.

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin (deg)
     - Crossover at the worst point (MHz)
     - Loop gain at 1 kHz (dB)
     - vco_vi_stability
   * - tt
     - 66.8
     - 7.9
     - 19.3 to 37.7
     - met
   * - ss_cold_low
     - 70.6
     - 6.7
     - 8.8 to 37.3
     - met
   * - ff_hot_low
     - 63.0
     - 9.5
     - 9.3 to 35.5
     - met
   * - ss_bcs
     - 67.1
     - 8.7
     - 17.4 to 36.9
     - met
   * - ff_wcs
     - 66.0
     - 7.4
     - 22.0 to 38.5
     - met

At both low-supply crossings the loop gain at VCTRL = 0.95 V drops to about 9 dB, so the
converter loses accuracy at the top of the control range. At 0.6 V it is still 34 to 36 dB at
every crossing.

2.5 Bias start-up
-----------------

The startup bench ramps the supply in 1, 10 and 100 us and reads the time from the supply
crossing 1.14 V until the bias current and VREF stay within 5% of their working values. The
bias_startup row allows at most 2 us, and the bias_current row asks for 5 to 20 uA.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bias current (uA)
     - VREF (V)
     - Start-up, 1 us ramp (us)
     - Start-up, 10 us ramp (us)
     - Start-up, 100 us ramp (us)
     - bias_startup, bias_current
   * - tt
     - 9.87
     - 0.411
     - 1.49
     - 0.14
     - 0
     - met
   * - ss_cold_low
     - 8.23
     - 0.447
     - 1.48
     - 0
     - 0
     - met
   * - ff_hot_low
     - 14.10
     - 0.402
     - 1.55
     - 0
     - 0
     - met
   * - ss_bcs
     - 11.02
     - 0.469
     - 1.48
     - 0.14
     - 0
     - met
   * - ff_wcs
     - 8.99
     - 0.357
     - 1.50
     - 0.15
     - 0
     - met

VREF sets the 1 us figures, because its decoupling is charged by its follower. The bias current
alone settles in 0.71 to 0.80 us.

2.6 Test-mode count
-------------------

The testmode bench forces the VCO through 1 kohm at 0.6 V and 0.7 V and counts its output with
the test-mode counter through d_cosim. The testmode_frequency row allows at most 1% between the
counted frequency and the frequency read from the transient edges. Because a run takes 13 to 20
min, the bench is not part of ``make crossings``; its crossing figures come from the run
"signoff sim crossings/crossings.toml testmode -j 2, schematic, 2026-12-23".

.. list-table::
   :header-rows: 1

   * - Corner
     - Count error (%)
     - Counted at 0.6 V (MHz)
     - Counted at 0.7 V (MHz)
     - Kvco from the count (MHz/V)
     - testmode_frequency
   * - tt
     - 0.17
     - 19.87
     - 21.20
     - 12.9
     - met
   * - ss_cold_low
     - 0.17
     - 19.67
     - 21.07
     - 13.5
     - met
   * - ff_hot_low
     - 0.06
     - 25.33
     - 26.67
     - 13.0
     - met
   * - ss_bcs
     - 0.17
     - 22.80
     - 24.27
     - 14.2
     - met
   * - ff_wcs
     - 0.37
     - 17.33
     - 18.33
     - 9.7
     - met

At ff_wcs the gain between 0.6 V and 0.7 V is 25% below its tt value, and 20 MHz lies above
0.7 V. The K/Kc of this crossing has not been read with the forced points of the lock bench, so
whether it stays inside the 0.13 to 0.19 window of the loop model is open.

3 Run times
===========

``make crossings`` runs two simulations at a time on one core each, two benches side by side,
each through its crossings in turn. The table gives the wall time of each run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Each crossing
     - tt reference
   * - transfer
     - 538 to 585 s
     - 606 s
   * - ota_settle
     - 276 to 285 s
     - 284 s
   * - ota_loop
     - 19 to 28 s
     - 20 s
   * - vco_vi_loop
     - 1 to 2 s
     - 2 s
   * - startup, each ramp
     - 1 to 6 s
     - 1 to 6 s
   * - testmode
     - 13.5 to 20.2 min
     - 15.4 min

The whole target took 38 min, and the four testmode runs another 34 min, two at a time.
