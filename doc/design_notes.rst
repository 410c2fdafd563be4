.. ------------------------------------------------------------------------------
.. design_notes.rst  loop values, run times and design failures
.. ------------------------------------------------------------------------------

=====================
alotrack design notes
=====================

1 Loop values
=============

The loop values are chosen with the sampled-loop model (``make model``, which runs
``python3 -m model.loop``). The model runs the x^20 + x^3 + 1 dicode stream through the
isolated-pulse response of the bench's line model (four RC sections, 400 ohm and 211 pF, 6.0 dB
at 5 MHz with the 50 ohm source and 0.5 pF of receiver load), updates only on marks, applies each
VCTRL update 0.3 or 0.4 frame after the frame centre, and carries the slow centre, the 1% hold
and release, and the preset of C1, CT and Ccen. Each release is read against a reference released
at the null at 20.00 MHz 140 symbols earlier, with the reading code of the lock bench. The line
gives a received mark peak of 0.329 V and a data-averaged slope Kd of 1.05 V/UI at the null.

The chosen values are given in the table below.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Reason
   * - C1
     - 0.25 pF, one unit
     - CT/C1 = 6
   * - CT
     - 1.5 pF, six units
     - termination, Kc = 2.29
   * - Cu
     - 1.0 pF per channel, four units
     - series transfer gain (Cu/2)/(C1 + CT) = 0.286
   * - Ccen
     - 14.25 pF
     - slow centre of 1/10.5 per mark
   * - Kvco
     - 12.2 MHz/V at tt (V-to-I resistor 81 kohm)
     - K/Kc 0.16 at tt; 0.142 at ff_hot, under the specification's 0.15 (section 1.1)

The scan covers exactly one period of the stream: every 50th start from 150 to 1,048,700 (20,972
starts), the 20 release phases from -0.50 to +0.45 UI and both update delays, at K/Kc 0.15 to
0.23. The locked references run through the whole period in 48 segments and made no slip and no
error. The table gives the plain loop, which is the circuit as built (model, ``make model``,
1,085 s on three processes beside other simulations).

.. list-table::
   :header-rows: 1

   * - K/Kc
     - Median (symbols)
     - 99th percentile
     - Worst
     - Worst at (start, phase, delay)
     - Readings over 150 (starts)
   * - 0.15
     - 56
     - 91
     - 162
     - 1048450, -0.50, 0.3
     - 52 (6)
   * - 0.16
     - 54
     - 90
     - 160
     - 957950, -0.30, 0.3
     - 54 (7)
   * - 0.17
     - 53
     - 90
     - 159
     - 1048450, -0.50, 0.3
     - 54 (5)
   * - 0.18
     - 52
     - 90
     - 181
     - 735550, -0.25, 0.3
     - 62 (7)
   * - 0.19
     - 52
     - 90
     - 181
     - 540000, -0.50, 0.3
     - 65 (9)
   * - 0.20
     - 52
     - 90
     - 174
     - 540000, -0.50, 0.4
     - 62 (8)
   * - 0.21
     - 52
     - 90
     - 181
     - 957950, -0.35, 0.3
     - 56 (10)
   * - 0.22
     - 52
     - 90
     - 181
     - 240700, -0.40, 0.3
     - 56 (12)
   * - 0.23
     - 53
     - 90
     - 181
     - 240700, -0.40, 0.3
     - 48 (9)

Five in six of the readings over 150 lie within the 11,500 symbols before the scrambler's
all-ones state, where zero runs of 8 to 19 symbols follow each other. Both releases settle there
without a slip, and no acquisition aid changes them. The rest are slips of the 1% slow release:
its first frames fall near a symbol edge and take updates of 60 to 95 mV of either sign, a run of
seven or more zeros then holds that step, and the phase drifts across the edge. The plain loop
makes up to 17 decision errors after symbol 150 in such cases. The lock bench runs the worst
stretch and phase of the scan at its corner's own K/Kc (``model/stretches.csv``).

Three acquisition aids were modelled, each an option of the model that is off by default, and
scanned over the same period.

.. list-table::
   :header-rows: 1

   * - Aid (``make model MODEL_OPTIONS=...``)
     - Worst (symbols)
     - Readings over 150
     - Normal lock
   * - bound of 70 mV of wave difference on the first three marks (``--aid bound``)
     - 162 to 181
     - 52 to 83
     - median 3 to 4 symbols longer
   * - a 3 pF section of Ccen alone on the first six marks (``--aid centre``)
     - 181 at every K/Kc
     - 113 to 142
     - median 55 to 57
   * - a mark over 200 mV of wave difference on the first five marks is taken as a zero
       (``--aid skip``)
     - 159 to 162 (181 at 0.23); outside the all-ones region 155 to 160
     - 44 to 62; outside the all-ones region 2 to 5 a K/Kc, against 2 to 21
     - unchanged, no decision error after symbol 150

The skip aid is the candidate for the circuit. It would need a counter of five sliced marks after
TEST falls, a StrongARM pair that compares the held samples' difference against plus and minus
200 mV, and a decision within about 5 ns between the late sample and the update. It is very
sensitive to its threshold (180 or 220 mV reads four times worse outside the all-ones region),
and no aid reaches the all-ones region, which needs a change of the loop itself. A lower mark
threshold for the phase detector is not used, because it makes slips more frequent. The aid is
not built, so the lock rows stand in ``signoff/pending`` with their figures.

The reference lead was chosen with the same model: compared with a reference run through the
whole stream, a lead of 140 symbols leaves at most 0.018 of the VCTRL band at the stretch (0.013
at K/Kc 0.19), and 130 leaves 0.044.

The lock bench's final runs keep trtol = 1 with a 0.2 ns step limit. A white period scatter added
to the model's VCO, read against the band at K/Kc 0.19 (six seeds), shows what each time-step
setting costs: 0.7 ps rms (trtol 1) leaves a residue of 0.09 of the band and no change of the lock
reading, 3.4 ps (0.4 ns limit, trtol 1) readings up to 18 symbols longer, 10.6 ps (trtol 2)
readings up to 155, and 41.5 ps (the default) readings of 185 to 201, as the transistors showed.

1.1 VCO gain and centre
-----------------------

The earlier VCO read K/Kc 0.158, 0.178 and 0.142 at tt, ss_cold and ff_hot from the lock bench's
forced points (clean-clone run of 588fcfe), so ff_hot lay under the specification's 0.15. The
VCO is now re-centred as described below.

K/Kc is proportional to the VCO gain at the 20 MHz point, which the lock and phase benches take in
ln f from forced points at 0.32, 0.60 and 0.90 V. The fixed part of the VCO current was a mirror
of the beta-multiplier current, which scales as 1/(mu R^2), so the 20 MHz control moved from
0.19 V (ff, 85 C, 1.14 V) to 0.92 V (ff, wcs, 1.26 V). It now comes from an rppd of 70 kohm from
VDD into the summing diode, the same kind of device as a 68 kohm V-to-I resistor. The table
gives the VCO alone at every corner and crossing (vco_gain and vco_vi_loop, schematic VCO with
bias, ``signoff sim``). Block runs read K/Kc about 5% above the whole macro's forced points.

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - 20 MHz control (V)
     - Kvco at 20 MHz (MHz/V)
     - K/Kc
     - V-to-I margin, worst level (deg)
   * - tt
     - 0.570
     - 15.05
     - 0.197
     - 69.5
   * - ss_cold
     - 0.656
     - 13.48
     - 0.177
     - 73.5
   * - ff_hot
     - 0.528
     - 13.94
     - 0.183
     - 64.3
   * - ss_cold_low (ss, 1.14 V, 0 C)
     - 0.543
     - 15.93
     - 0.209
     - 72.1
   * - ff_hot_low (ff, 1.14 V, 85 C, bcs)
     - 0.471
     - 14.83
     - 0.195
     - 65.6
   * - ss_bcs (ss, 1.20 V, 27 C, bcs)
     - 0.437
     - 15.06
     - 0.198
     - 68.6
   * - ff_wcs (ff, 1.20 V, 27 C, wcs)
     - 0.735
     - 12.88
     - 0.169
     - 69.8
   * - ff_wcs_high (ff, 1.26 V, 27 C, wcs)
     - 0.781
     - 12.45
     - 0.163
     - 69.2
   * - ss_bcs_low (ss, 1.14 V, 27 C, bcs)
     - 0.426
     - 15.43
     - 0.203
     - 69.5

The remaining spread is the sheet resistance (plus or minus 10%) and the supply (Kvco about as
1/VDD at ff). The VDD term is not removed: a ring run from a fixed 0.95 V rail (an ideal source,
tried outside the cell) held the gain within 13.0 to 14.3 MHz/V, but its frequency at 0.6 V then
spread from 22.6 to 29.4 MHz, because the ring's charge per cycle follows threshold and
temperature. No on-chip quantity without a stable reference tracks rppd, so Kvco keeps its
resistor spread. At the eight mismatch samples at tt Kvco reads 13.81 to 14.39 MHz/V and the
centre 19.63 to 21.63 MHz (vco_gain, ``signoff sim --samples 8``).

The table is of this revision, with the cascoded bias (``signoff sim`` of vco_gain and vco_vi_loop
at the corners and crossings). The integrator loop and the bias start-up at every crossing are in
sections 5.2 and 5.5. The transfer, ota_settle and testmode benches were not run at the
crossings.

The re-centred VCO was first backed out because the ota_loop bench found no operating point
with it at ss_cold. The cause was numerical. Newton's steps from all nodes at zero ran away in
the phase generator's non-overlap latch (n1, P1, d1, n2, P2, d2) and ended in NaN, which ngspice
reported at the bias node n1; the bias alone and the V-to-I alone converge to one point from
every start tried, and an ideal 77 kohm in place of the rppd fails the same way. The ota_loop,
transfer and ota_settle benches, which hold the ring with a resistor, now start the operating
point from that held state (.nodeset of ring, squaring and phase generator). They also set the
bias core and VREF near their working point and start with gmin stepping (``noopiter``), and
ota_loop sets the test chain's logic levels, because a first plain Newton pass still ran away to
NaN in the bias core at some corners and levels. The ota_loop figures are in section 5.2.


2 Design failures
=================

Each failure met while the first cut was built is listed with its cause and its fix. All were
seen in schematic simulations at the corner named.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Block
     - Failure and cause
     - Fix
   * - ota
     - Open-loop gain of 50 dB against 60 dB, because the NMOS output resistance of this kit is
       low at any length.
     - Cascoded driver and a longer first stage: 62 to 64 dB of loop gain.
   * - ota_loop bench
     - The operating point failed (no solution at ss_cold), because VCEN and the summing node float.
     - A passive DC path in the bench (large inductors) and a double-injection probe at the OUT
       and FB join, which keeps the feedback network's load on OUT.
   * - integrator
     - Equal samples stepped the output by 7 to 9 mV per mark against 1.7 mV, because the joined
       bottom plates float during the transfer and take the charge of their own switches.
     - Half-size dummy switches on the plate side, on SUM and on CT.
   * - integrator
     - A MOS Ccen leaked about 5 nA/pF at ff_hot (gate tunnelling), 50 mV of VCEN drift in 10 us.
     - Ccen built from four 4 pF cap_cmim units.
   * - integrator
     - Transmission gates had a dead zone near 0.6 V at ss_cold from the PMOS body effect.
     - The CT gates have their PMOS wells on FB and VCEN.
   * - integrator
     - Transfer settling had an 18 ns tail at ss_cold, from the XBB gate near threshold at
       mid-rail.
     - XBB widened to 32 um and 64 um, transfer switches to 6 um.
   * - vco
     - The PMOS-input half of the V-to-I amplifier could not pull the pass gate high enough at
       VCTRL = 0.2 V.
     - A second NMOS pair behind PMOS level-shift followers, sharing the load.
   * - vco
     - Separate tails for the two pairs left a false stable state at VCTRL = 0.8 V.
     - One shared tail, and follower loads that clamp near VDD - Vth.
   * - vco
     - 55 degrees of V-to-I phase margin at tt, lost to the follower pole.
     - Smaller pairs and mirrors, longer follower loads: 65 to 74 degrees.
   * - vco
     - P1 was 2 ns narrower than P2 at ss_cold, from a squaring stage off 50% duty.
     - Squaring inverter NMOS widened from 0.5 um to 1 um.
   * - bias
     - VREF from a replica follower spread from 0.31 V to 0.50 V over corners.
     - A diode-connected NMOS fed with twice the core current: 0.40 V to 0.43 V.
   * - strongarm
     - A NAND latch on the comparator outputs loaded them unequally, about 20 mV of hysteresis.
     - Identical output inverters feeding a NOR latch.
   * - strongarm
     - Neither an NMOS nor a PMOS pair alone works over 0.44 V to 0.76 V at ss_cold.
     - A PMOS dynamic preamplifier drives fold devices in parallel with the NMOS pair.
   * - strongarm
     - Kickback of 9 to 22 mV on a 1 kohm, 2 pF threshold source moved the threshold 3 to 4 mV.
     - VTHP and VTHN are decoupled by about 12 pF of MOS capacitance at the top level.
   * - sequencer
     - BTL opening led the transfer by only 0.68 ns at tt.
     - Longer delay inverters: at least 1.27 ns at every corner.
   * - lock bench
     - The whole macro ran at 89 s per simulated microsecond with gear and reltol = 1e-4, so the
       42 us reference run would take an hour.
     - Trapezoidal integration with reltol = 1e-3: about 22 s per microsecond.
   * - lock bench
     - With trapezoidal integration the time step collapsed at the bias core's diode node, and
       with gear too at other instants.
     - Compensation capacitance on the bias core nodes, 100 Newton iterations a step, and looser
       absolute tolerances (vntol = 10 uV, abstol = 100 pA).
   * - bias
     - VREF moved 18.7 mV under the real sampler and transfer charge (54 pF behind 3 kohm).
     - A flipped follower and about 470 pF of MOS decoupling: 1.7 to 1.8 mV.
   * - ota
     - With the real bias (7.2 uA at ss_cold) the loop crossover fell to 74 MHz against 85 MHz.
     - Cc 0.25 pF and Rz about 4.5 kohm: 88 MHz with at least 63.9 degrees.
   * - ota
     - A systematic offset of -7.3 mV at ff_hot put -2.2 mV into every transfer step.
     - Mirror loads resized to the driver's current density: worst step -0.74 mV.
   * - startup bench
     - With VREF in the check, the 1 us ramp settled in 1.93 us at ss_cold (470 pF charged by
       10 uA).
     - The plain follower doubled to 20 uA: 1.0 us, 1.5 us once the core capacitors were added.
   * - sequencer
     - At the real switch loads (210 fF on XBB) the transfer opened only 0.9 ns before H4.
     - The transfer window ends on P1 itself and H4 switches close on a slow P2 edge.
   * - vco_counter
     - The reset test counted 2471 unknown outputs on a clean design, because this Icarus
       returns 1 from $isunknown of any concatenation.
     - COUNT and DONE are tested separately.
   * - counter_flow
     - A second flow run finished in 6 s on the outputs of the first.
     - The flow script empties its work folder first.
   * - lock bench
     - A series supply resistance without decoupling stalled the time step at the supply node.
     - The macro is fed from an ideal supply; its current is read from the source.
   * - lock bench
     - With a 0.5 ns step limit the solver stepped across VCO output edges and stalled; it named
       the bias core's nodes, which were quiet at the time.
     - A 0.2 ns step limit, and one repeat with 0.15 ns for a run that stalls all the same.
   * - lock bench
     - The first sign-off run stopped at every corner on "no frame maps to the first symbol":
       released at -0.5 UI, the slow release's first frame maps to the symbol before the stretch
       and its second to symbol 1.
     - Symbol 0 takes the value of symbol 1 when only it is missing; two missing symbols are
       still an error (tests/test_measure.py).
   * - lock bench
     - The VCTRL reading never settled (201 symbols at every corner): after symbol 80 each
       release kept 1 to 5 mV of difference from the reference at the marks, and 0.004 UI rms of
       sampling phase. VCEN of the releases was within 1.2 mV of the reference's from then on,
       as in the run that settled (below), so the slow centre was not the cause. In a forced run at tt the VCO period scattered by 39 ps rms
       (47 ps in a hold run) with reltol = 1e-3 and the default trtol of 7, against 0.5 ps with
       reltol = 1e-4: a numerical jitter of the time-step control, which the loop integrates.
       A diagnostic lock run at tt with reltol = 1e-4 settled both releases in 75 symbols.
     - The lock bench's three final runs add trtol = 1, which brings the forced-run scatter to
       0.7 ps for 1.6 times the run time. The forced points, hold passes and the phase bench,
       whose readings average over many periods or symbols, keep the faster options.
   * - loop values
     - At stream start 2320, -0.45 UI and K/Kc 0.19, the 1% slow release took a first step of
       -3.6% followed by six zeros, slipped 11 times, and the slow centre integrated the error:
       181 symbols (model, C1 0.5 pF, CT 1.5 pF, Ccen 12 pF).
     - CT/C1 = 6 with a share of 1/10.5 (section 1).
   * - block benches
     - The operating point failed (gmin and source stepping) because the early top plate floats
       at t = 0 (ota_settle, ss_cold).
     - ``.option rshunt=1e12`` in the block benches.
   * - core
     - +7.6 mV per mark at 0.33 V on the sequencer-driven transfer bench: BTEB rose 0.3 ns
       before BTE fell, so the NMOS dummy filled its channel from RXIN, and half of that charge
       on the joined plates reached SUM (tt).
     - Dummy gates driven from local inverters.
   * - core
     - A step of 0 to -5 mV that depended on the level: XBB reached its switch 150 ps and CTI
       70 ps ahead of XEF (transfer, tt).
     - Local delays in the core: the join about 0.4 ns late, the FB side of CT and the VREF-side
       switches two gates late.
   * - core
     - VCEN was left 9 mV above the force at release, because it was let go only after the output
       stage woke and drove its full current into the force path (transfer, tt).
     - VCEN is let go with SUM, before the enable.
   * - core
     - A step of the same sign on both marks, -3 to -5 mV with C1 of two units and -6.4 to
       -7.8 mV with one (transfer, tt). A one-case run split it into -3.6 mV when the switches
       close and -3.9 mV when they open. When xctb opens, C1 alone is left on SUM and most of
       its channel charge goes to CTB, so the half-size SUM dummy took back about 1 fC too much.
       With no dummy the step was +3.4 to +4.8 mV at tt and +4.8 to +5.8 mV at ff_hot.
     - The CT summing-side dummy cut from 2 um to 0.7 um. The transfer bench then read -0.57 to
       +0.86 mV at tt, -1.19 to +0.57 mV at ss_cold and +0.82 to +0.97 mV at ff_hot (schematic,
       ``signoff sim``), inside the 1.7 mV rows.
   * - OTA settling (open)
     - Negative marks settled slowly (23.2 ns at tt and 29.6 ns at ss_cold, schematic, C1 of one
       unit): the tail was VREF recovering from the sampler's charge, which the follower sank
       fast and sourced slowly. With an ideal VREF the worst ss_cold case settled in 16 ns. The
       step read inside the held transfer also carried the closing switches' charge (-5 mV at tt,
       -9 mV at ff_hot), which failed the bench's 5% check at ff_hot.
     - The reference is split (section 2, reference) and the step is checked after the switches
       open. Twice the VREF decoupling or more tail current alone did not meet the row.
   * - core layout
     - The nulling resistor's segments overlapped and shorted X to Z, because the rsil PCell's
       SegmentSpacing is the pitch and not the gap (LVS).
     - Spacing of 1 um.
   * - core layout
     - EXTB.b between the rsil segments' own EXTBlock shapes (KLayout DRC).
     - One EXTBlock over the whole resistor.
   * - core layout
     - 229 fF of wiring on T2, 127 fF on X and 79 fF on SUM, with every vertical line in one
       field at the right (extraction).
     - Lines near their pins, the OTA rows centred under SUM and Cc beside the resistor: 18 fF on
       X and 34 to 38 fF on SUM.
   * - core layout
     - Magic's slot rule (Slt.c) on TopMetal1 wider than 30 um over the Ccen units, and TopVia1
       closer than 1.17 um to a MIM (Magic DRC).
     - Each Ccen unit drawn as three strips; TopVia1 moved 0.9 um beyond the plate edge.
   * - kit
     - A lone cmim PCell raises four MIM.e markers along its edges in Magic's full rules and none
       in the kit's KLayout deck.
     - The Magic DRC bench counts markers that lie inside a MIM along a whole edge, narrower than
       0.6 um, apart (kit_mim_e) and prints them; every other marker counts as an error. The
       KLayout deck's MIM.e rule, held at zero by the drc check, still covers a real violation.
   * - VCO
     - Kvco of 15 MHz/V put K/Kc at 0.194 with the new capacitors, above the scanned window.
     - V-to-I resistor 81 kohm and fixed current 1.26 IBIAS: 12.2 MHz/V, 66.8, 71.8 and 61.0
       degrees of V-to-I margin at tt, ss_cold and ff_hot.

   * - core, extracted
     - Phase margin of the integrator loop 54.7 deg at tt, 50.7 at ss_cold and 53.4 at ff_hot on
       the extracted core (ota_loop in the drawn core's configuration, ``signoff sim``, Cc of
       0.25 pF), against 66.2, 69.7 and 61.1 on the schematic. The extracted wiring added one node
       at a time to the schematic at tt (0.35 V) cost 2.4 deg for 22 fF on X, 2.0 for 59 fF on OUT,
       1.4 for 18 fF on D1, 0.5 for 34 fF on SUM and less on TAIL and C6; taking the rsil
       serpentine's own 35 fF out of the extraction gave back 2.4 deg. Rz is near its best: 3.2 and
       6.8 kohm both gave less margin on the extraction: the larger raises the crossover, the
       smaller gives less phase lead.
     - Cc of 0.38 pF (16 um square, one-case levels: 0.33 pF left 59.96 deg at ss_cold, 0.25 V):
       71.3, 64.2 and 67.2 deg extracted (``signoff sim``), drawn with DRC and LVS passing. The
       crossover falls by about a fifth: the schematic's worst settling went from 23.2 to 27.6 ns at
       tt and from 29.6 to 35.4 ns at ss_cold (ota_settle, ``signoff sim``). The margin row holds
       on the extraction at every corner, so the margin was taken.
   * - lock bench
     - In three lock runs at tt (make model-check) the slow release was let go 0.52 UI from the
       phase set (+0.023 UI for -0.50 set, +0.930 for +0.40), while the fast release and the
       reference landed within 0.02 UI. Its final run had come up one VCO cycle off its hold pass:
       SAE fell at 1454.7 ns and SAL at 1404.2 ns in the final run, against 1401.3 and 1451.9 ns in
       the hold pass. The ring and the frame counter start from the operating point, where the
       ring sits at its balance, and the two runs (other options, other line) left it on
       different sides.
     - The whole-macro decks set the ring's first node and the frame counter's latches with
       .ic. The same pair of runs then framed the same cycles (SAE at 1438.35 and 1438.40 ns). The
       lock bench fails when a release is let go more than 0.1 UI from the phase set.
   * - ota_loop bench
     - On the extracted core at ss_cold with Cc of 0.38 pF the operating point of the 0.45 V
       level failed in gmin and source stepping.
     - 500 iterations in place of 100 for each step (itl1, itl6); the level then converged.
   * - drawn core settling bench
     - The drawn core's bench drove its switches from ideal pulses and read its final value 0.5 ns
       before they opened, so no reading could exceed 22.5 ns (18.0, 21.3 and 15.1 ns).
     - The drawn core runs the sequencer-driven ota_settle deck on its extraction, the transfer
       held 225 ns. It then read 29.5, 35.4 and 32.8 ns at tt, ss_cold and ff_hot (extracted).
   * - reference
     - OUT followed every VREF excursion, because the samplers' top plates, the transfer return
       and the OTA's + input shared VREF, whose follower sourced 20 uA. OUT alone settled in 142
       to 154 ns (ota_settle, extracted).
     - A quiet VREF with a push-pull follower (100 uA idle) and a sampler reference VREFS behind
       300 ohm and 470 pF. Settling fell to 23.2, 27.4 and 24.2 ns extracted (23.3, 29.3 and
       25.5 ns on the schematic), OUT alone to 45 to 54 ns. VREFS is VREF at DC within 0.14 mV.
       The row is still missed, mainly by positive marks at ss_cold with Cc of 0.38 pF. Scaling
       both OTA stages by 4/3 cut the extracted margin to 51.0 deg at ss_cold and was not taken.
   * - drawn core step check (open)
     - On the extraction every settling case is about 5.7 to 6.2% off the expected step, against
       1.2 to 1.7% on the schematic: about +4.5 mV common to both marks and about 3.7% of gain.
       The held early island follows the line ramp through about 17 fF from BE to RXIN (0.115 V
       for a 0.6 V ramp, a diagnostic run at ff_hot).
     - Not mended. The bench fails its own 5% check on the extraction, so the settling row has no
       judged figure there.
   * - plate lines (open)
     - The mirrored channels of the drawn core do not match (TE to BL 18.2 fF against TL to BE
       6.9 fF), because the plate lines run side by side over the array.
     - Grounded lines between mirrored pairs matched the couplings (1.0 against 0.6 fF) but added
       about 35 fF from each top plate to VSS, and the extracted equal-sample step grew to +4.4
       to +6.5 mV at ss_cold. Backed out.
   * - test preset
     - On entry OUT was forced only after SUM was clamped and VCEN joined, and on release SUM
       stayed clamped two long delays after the sequencer took over.
     - The force and the output disable follow TEST at once, and the joins need TEST and the
       eighth delay tap. testmode at tt reads 0.52% (schematic core).
   * - VCO centre
     - The fixed part of the VCO current mirrored the bias current, which scales as 1/(mu R^2),
       so the 20 MHz control moved from 0.19 to 0.92 V over corners and crossings, and K/Kc fell
       to 0.142 at ff_hot.
     - A 70 kohm rppd from VDD into the summing diode and a 68 kohm V-to-I resistor (section 1.1):
       K/Kc 0.177 to 0.197 at the corners.
   * - ota_loop, transfer and ota_settle benches
     - With the re-centred VCO the operating point at ss_cold ended in NaN, because Newton's steps
       from zero ran away in the phase generator's non-overlap latch.
     - A nodeset of the held ring state (section 1.1).
   * - merged extraction
     - The first merge of parallel fingers, with mean junctions, left the ota_loop bench's
       operating point at one level without a solution (bias node n1), where the unmerged
       extraction converged; with the junctions left to the kit it failed at another level.
     - Not mended. The merged netlist keeps the mean junctions, which keep Magic's totals. On the
       netlist with the split reference the bench's operating point failed at ss_cold, 0.25 V, with
       a node set on the bias core and with kit junctions alike, so the models configuration
       keeps the core's schematic.
   * - core, extracted (open)
     - The transfer step with equal samples read +1.05 to +1.49 mV at a 0.87 V line and +2.68 to
       +3.17 mV at 0.33 V at tt, the same sign on both marks (transfer in the drawn core's
       configuration, Cc of 0.25 pF, levels 0.25 to 0.75 V), against -0.57 to +0.86 mV on the
       schematic. One-case runs at 0.55 V, a 0.33 V line and a positive mark read +0.67 mV on the
       schematic, +3.00 mV extracted, +4.79 mV extracted with no wiring capacitance, +3.10 mV with
       the extracted junction areas set to zero and +4.27 mV with neither. The wiring moves it
       (without the 34 fF on SUM the case read -0.52 mV), but most of it stays with the extracted
       devices alone, although their list matches the schematic's device for device once
       parallel fingers are added up (two inert matching dummies aside). Ruled out by one-case
       runs: the kit's pre_layout = 0 of extracted devices (set back to 1: +4.07 mV), the
       schematic's finger counts (the schematic given the layout's ng: +0.32 mV), the Ccen strips
       and the 32 rsil segments (each swapped for the schematic's device: +4.11 and +4.04 mV).
       The cause is not found yet.
     - Not mended. The corners spread the extracted steps over -1.10 to +4.67 mV (Cc of 0.38 pF,
       ends of the control range, ``signoff run`` of the drawn core's configuration), wider than
       the 3.4 mV window, so no CT dummy size centres them all, and a dummy sized for tt on the
       extraction (about 1.1 um, by the slope of the dummy runs above, -5.6 mV per um) would move
       the schematic's steps by about -2 mV, past the -1.7 mV row that the models configuration
       holds on the schematic (-1.19 mV at ss_cold). The rows on the drawn core stand in
       signoff/pending.
   * - phase bench
     - On the whole period's worst stretch the release 1% fast from the worst phase was still
       acquiring in the window over symbols 100 to 180: at tt (K/Kc 0.158, start 1048450) the
       model puts its window mean 0.016 UI below the locked loop's, which hid part of the static
       error.
     - The bench is released at the null at 20.00 MHz and reads symbols 60 to 140 (model: at
       most 0.0014 UI of release tail over 300 starts at K/Kc 0.15 to 0.21). It read
       0.0312, 0.0215 and 0.0314 UI at tt, ss_cold and ff_hot with the earlier VCO (``signoff
       sim`` of commit d2a7729, schematic core), and 0.0147, 0.0186 and 0.0079 UI with the
       re-centred one (section 4). The lock bench shows the pull-in from 1% off.
   * - integrator OTA
     - In hold, where C1 alone loads OUT, the integrator loop kept 40.6 deg at ff_hot and 32.8 to
       50.8 deg at tt and ss with 85 C (extracted core, ota_loop with the hold and CT-share
       states). The Rz-Cc zero, set against the transfer's load, lay below the hold state's
       output pole, so the loop gain stayed within a few dB of unity from about 100 to 300 MHz
       and crossed among the higher poles. Rz was rsil, about 18% higher at 85 C, and its 32
       drawn segments added their heads (4.9 to 5.1 kohm extracted against 4.5 kohm in the
       schematic).
     - Rz of 20 segments (3.1 kohm at 27 C), written segment by segment in the schematic, keeps
       the zero above the hold crossover. The transfer margin at OUT = 0.25 V, which the zero had
       carried, came back with the output cascode widened from 16 um to 32 um. Extracted: 72.4 to
       74.0 deg at the corners and 68.0 deg or more at every crossing, 85.8 deg or more in hold
       (section 5.2).
   * - core layout
     - With the resistor row narrower, the Metal4 line of XEFB, which drives the SUM dummy of the
       early transfer switch, moved beside XBBBN and XEF. Their edges reached SUM through the dummy's
       gate, and the extracted equal-sample steps moved by 0.4 to 0.6 mV (tt, 0.33 V line, negative
       mark: +1.39 to +2.00 mV; ff_hot, 0.87 V line, positive mark: -1.35 to -1.74 mV).
     - The resistor row keeps room for 32 segments and the wider cascode is drawn with longer
       fingers, so every line keeps its place: +1.37 and -1.40 mV.
   * - bias
     - With the 100 us ramp to 1.26 V the bias took 2.2 to 3.5 us after the supply crossed 1.14 V
       at ss and ff with 0 C and 85 C and at tt with 0 C (startup with IB_VCO in the check). The
       currents rose about 8% from 1.14 V to 1.26 V: the drain of xmn2 (pg) and the drains of the
       output copies followed VDD, and the NMOS output resistance is low at any length here.
     - NMOS cascodes on xmn1, xmn2 and both output copies, from a cascode gate VCN of one weak
       diode, with the mirror gate above the cascode of xmn1; the core resistor cut from 48 um to
       45 um keeps the working current. The currents now move 2.3 to 3.0% over the supply range,
       and every ramp settles within 1.53 us at every corner and crossing (section 5.5).
   * - integrator
     - With mismatch at tt the equal-sample step reads -2.03 mV (sample 5, 0.87 V line) and +2.07
       mV (sample 3, 0.33 V line) against 1.7 mV (clean-clone run of 7cbefd1, schematic core). The
       step is the sum of -4.3 mV in the transfer, +3.6 mV when the transfer switches and xctb open
       with C1 alone on SUM, and +0.9 mV in the CT share (tt); at sample 3 the last two read +4.6
       and +1.8 mV. Mismatch on one block at a time moves it by 0.9 mV at most (sequencer) and by
       0.13 mV in the OTA, all blocks together by up to 1.9 mV. The row read -1.62 mV at worst on
       the draws before the bias cascodes were added, which moved every later draw.
     - Not fixed; the rows stand in the pending list. The charge of the opening and of the share
       has to shrink before the samples can hold; the path of the spread is not traced further.

3 Simulation cost
=================

The whole macro has about 390 transistors, about 100 of them in the sequencer. With trapezoidal
integration, reltol = 1e-3 and a 0.2 ns step limit it runs at about 38 s per simulated
microsecond on one core at tt, and trtol = 1, which the lock bench's final runs need (section 4),
costs 1.6 times that. A profile puts 84% of the CPU in the PSP model, so the device count is the
lever, and no simulator option gave more than a few percent. The lock bench runs three forced
points (1.3 us), three hold passes (1.9 us, repeated when a held frequency misses its target by
more than 0.02 MHz) and three final runs: the reference (33.8 us) and the 1% fast and slow
releases (19.8 us each), on two workers when the machine has 8 cores. The phase bench runs its
own forced points and hold pass and one 15.8 us release at the null (section 2, phase bench).

The merged extraction of the core (``make extracted``, 268 fingers into 124 devices, every
capacitor kept) costs 1.05 to 1.09 times the schematic core on a whole-macro run, against 1.83
times for Magic's netlist as written, because Magic writes every finger as a device. On the
block benches it costs more: the transfer bench took about 16 min a corner on the extraction
against 13 min on the schematic, and ota_settle 12 min against 7 min (``signoff sim``, one or two
processes on the machine).

A clean-clone ``.ci/run`` of commit 7cbefd1 (8 cores, empty HOME, schematic core in the models
configuration) took 109 min: 96 min for the models configuration, with the lock bench at 80 to 82
min a corner, past half of its 160 allowed minutes, and 12 min for the drawn core's. The earlier run of commit bc11da3 took 104 min
(6216 s): 92 min for the models configuration, 11 min for the drawn core's configuration and
under a minute for the set-up and tests. The table gives, for that run of bc11da3, each bench's
wall time per run and its ngspice process-minutes (from each run folder's first to last file,
with up to eleven processes on eight cores for the first 75 min).

.. list-table::
   :header-rows: 1

   * - Bench
     - Wall time of one run
     - Process-minutes
     - Minutes allowed
   * - lock, each corner
     - 75 to 78 min (reference 63 to 66 min, fast and slow releases 35 and 32 min one after the
       other, hold passes repeated once at every corner)
     - 435
     - 160
   * - phase, each corner or mismatch sample
     - 23 to 26 min
     - 270
     - 70
   * - testmode, each corner
     - 20 min
     - 60
     - 45
   * - transfer, each corner; each mismatch sample (two levels)
     - 8 to 9 min; 0.4 to 3 min
     - 40
     - 30
   * - vcen_leak, each run
     - 10 min
     - 39
     - 25
   * - ota_settle, each corner
     - 9 min
     - 27
     - 30
   * - every other block bench
     - under 5 min each
     - 18
     - 30

The minutes of lock, testmode and vcen_leak were raised to about twice these times (160, 45
and 25). The 80 min target on 8 cores is not met. The lock bench is the longest path: its reference run
alone took 63 to 66 min beside ten other processes, and signoff starts the block benches only
after the lock and phase runs, in the order of the rows, so transfer and vcen_leak began after 72
min. The models configuration kept the 8 cores busy for most of its 92 min, about 700
core-minutes, so a 2-core machine would need about six hours. With the extracted core in the models configuration the block benches
would add about 80 process-minutes, which this CI time does not hold.

4 Lock readings
===============

The lock bench runs, at each corner, the worst stretch of the whole-period scan for the K/Kc of
its own forced points (section 1), with the final runs at trtol = 1 (section 2, lock bench). The
table gives the clean-clone run of 7cbefd1 (schematic core, re-centred VCO, cascoded bias). The
fast release settles at every corner. The slow release, let go at the model's worst phase, slips
13 to 18 times and does not settle inside the 180 symbols, which the model's plain loop also reads
as over 150 on these stretches (161 and 181 symbols, with 6 slips), and it decides 4 to 10
symbols wrong after symbol 150.

.. list-table::
   :header-rows: 1

   * - Corner
     - K/Kc
     - Stretch (start, phase)
     - Fast release, VCTRL and phase (symbols)
     - Slow release slips
     - Lock (symbols)
     - Decision errors after 150
   * - tt
     - 0.198
     - 540000, -0.50 UI
     - 47, 18
     - 18
     - 181
     - 7
   * - ss_cold
     - 0.177
     - 735550, -0.25 UI
     - 82, 66
     - 13
     - 181
     - 4
   * - ff_hot
     - 0.183
     - 735550, -0.25 UI
     - 60, 14
     - 14
     - 181
     - 10

The phase bench keeps the default options because its figure is a mean over 80 symbols. Its
final run repeated with trtol = 1 read 0.0064 UI at tt and 0.0118 UI at ss_cold, against 0.0057
UI and 0.0108 UI with the default: the numerical jitter moves the figure by about 0.001 UI,
against the 0.04 UI limit.

Model against transistors on the worst stretches
------------------------------------------------

``make model-check`` ran the lock bench at tt on the three worst stretches of the whole-stream
scan at the nominal K/Kc of 0.19 (starts 14710, 2320 and 8510; phases -0.50, -0.50 and +0.40
UI), the three side by side on 8 cores, schematic core with Cc of 0.25 pF and without the start
state of the ring and counter (section 2, lock bench). The forced points put K/Kc at 0.158. The
slow releases were let go 0.52 UI from the phase set, so the model was run again at that K/Kc and
at the phases that each release really had (``python3 -m model.loop --readings``, update delay
0.3; 0.4 changed only the fast release at 8510, to 69 symbols). Readings are in symbols after
release; slips count the symbols with no frame centre or with two.

.. list-table::
   :header-rows: 1

   * - Stretch, release, phase let go (UI)
     - VCTRL, transistors / model
     - Phase, transistors / model
     - Slips, transistors / model
   * - 14710, fast, -0.488
     - 75 / 77
     - 30 / 33
     - 0 / 2
   * - 14710, slow, +0.023
     - 41 / 69
     - 8 / 15
     - 0 / 0
   * - 2320, fast, -0.489
     - 49 / 58
     - 23 / 22
     - 0 / 1
   * - 2320, slow, +0.022
     - 40 / 49
     - 12 / 17
     - 0 / 0
   * - 8510, fast, +0.382
     - 64 / 64
     - 34 / 35
     - 0 / 0
   * - 8510, slow, -0.070
     - 64 / 64
     - 31 / 33
     - 1 / 0

The lock figure, the worse release of each stretch, reads 75, 49 and 64 symbols on the
transistors against 77, 58 and 64 in the model: within 3%, 18% and 0%. Per release, two differ by
more than 20%: the slow release at 14710 (41 against 69) and at 2320 (40 against 49). Neither
slipped in either reading, so these are not the slip cases of the first landing, and both were let
go near +0.02 UI, close to the null, where the first updates are small. The model reads longer
in both, so its choice of the worst stretch stays on the safe side. The cause of the difference
was not found in this revision: the model's K, update delay, slicer timing and slow centre have
not yet been set from block runs, which is the model bench's work (signoff/pending, model_bench).
Slips differ too: the model counts 2 and 1 for the fast releases at 14710 and 2320, the
transistors none; at 8510 the transistors' slow release slipped once and the model's did not,
with equal readings.

With the start state set (section 2, lock bench) and Cc of 0.38 pF, a lock run at tt through
``signoff sim`` let both releases go within 0.004 UI of the phase set (+0.398 and +0.396 UI
against +0.40, stretch 10610, K/Kc 0.158). The slow release slipped once and read 106 symbols
(VCTRL; phase 52), the fast one 52 and 25; the model's scan table gives 112 symbols with one
slip for this stretch and phase at K/Kc 0.15. The lock figure of the clean-clone run before the
change, 47 symbols at tt, was read on releases whose phase was not checked against the phase
set.

Static phase error by cause
---------------------------

The static sampling-phase error is the mean phase of the frame centres against the null of the
copy line's isolated pulse over an 80-symbol window of the phase bench. The table was made with the bench as it stood
before commit d2a7729 (a release held 1% fast, symbols 100 to 180). It
has two kinds of cause. The data pattern moves the mean through the loop itself, and it is read
from the sampled-loop model at the corner's K/Kc (0.158, 0.178 and 0.142 at tt, ss_cold and
ff_hot) on the stretch and release phase that the phase bench chose. Charge that the integrator
gains on every mark, whatever the samples, acts as an equal-sample step δ per mark and moves the
phase by -δ/(g Kd), with g Kd = 0.30 V/UI in the model, so +1 mV per mark costs -0.0033 UI
(alotrack architecture, section 4, and the review of the drawn-core landings, case M4).

The terms at each corner are given in the table below, with the sign that the phase bench reads
(positive is late). The budget is the static budget of alotrack architecture, section 4.

.. list-table::
   :header-rows: 1

   * - Term
     - Budget (UI)
     - tt (UI)
     - ss_cold (UI)
     - ff_hot (UI)
     - Run
   * - Data-pattern bias of the null
     - 0.006
     - -0.0030
     - -0.0027
     - -0.0033
     - estimated: model, 20 locked runs of 10,000 symbols
   * - Pattern wander of the window on the bench's stretch
     - 0.010
     - -0.0041
     - -0.0003
     - +0.0036
     - estimated: model, reference locked 1,000 symbols ahead, less the bias
   * - Slow centre not settled in the window
     - 0.002
     - -0.0001
     - +0.0006
     - 0.0000
     - estimated: model, 1% fast release less the locked reference
   * - Equal-sample transfer step at the mark levels (OTA offset and finite gain, flipped top
       plate, sampling charge, VREFS against VREF)
     - 0.015
     - -0.0001
     - +0.0005
     - -0.0003
     - measured: transfer deck at the corner, schematic core
   * - Charge of the CT to Ccen share, through the slow centre
     - 0.004
     - +0.0182
     - +0.0080
     - +0.0244
     - measured: transfer deck at the corner, schematic core
   * - Copy line's null against the macro's RXIN load
     - none
     - +0.0001
     - +0.0001
     - -0.0001
     - estimated: rxin_load at the corner, schematic core, and the line model
   * - Slicer offset and timing
     - none
     - 0.0000
     - 0.0000
     - 0.0000
     - estimated: slicer_offset at the corner, and the model
   * - Sum of the terms
     - 0.037
     - +0.0110
     - +0.0062
     - +0.0243
     -
   * - Static phase error (magnitude)
     - 0.04 (limit)
     - 0.0160
     - 0.0330
     - 0.0189
     - measured: phase at the corner, schematic core, clean-clone run of commit 588fcfe
   * - Left unexplained (magnitude less sum)
     -
     - +0.0050
     - +0.0268
     - -0.0054
     -

The circuit rows come from the transfer bench's deck at the 20 MHz control of the corner (0.611,
0.769 and 0.286 V from the vco_gain bench, the last extrapolated below its 0.5 V point), rewritten
by ``tools/charge_deck.py``. At the null the E and L samples of a mark average 0.215 V from the 0.6
V common mode, so positive marks are run at 0.815 V and negative marks at 0.385 V, and each row is
the mean of the two because the AMI line has as many of each. The transfer step is the OUT step
against VREF as the transfer bench reads it (+0.021, -0.148 and +0.100 mV per mark). The share is
the change per mark of C1 (OUT - SUM) + CT (CTA - CTB) + Ccen (VCEN - VREF), which an ideal
transfer and share leave unchanged, less the transfer step (-5.46, -2.40 and -7.32 mV per mark). It
is the largest term at every corner and is four to six times its budget at tt and ff_hot. VCEN
loses 0.25 to 0.85 mV, or 3.5 to 12 fC, on every mark. At tt the floating CT drops by about 0.12 V
on both plates once it has left C1 (CTA falls from 0.607 V to 0.493 V), and at the share the CTA
node is pulled back up from VCEN, which accounts for most of that charge if CTA carries about 80 fF
to ground.

The OTA offset, its finite gain and the reference difference act through the transfer and are
already in the transfer-step row, whose budget is the sum of the four budget rows it holds. From an
operating point at the corner's control, SUM sits -0.53, +0.59 and -2.07 mV from VREF, VREFS sits
-0.022, -0.006 and -0.136 mV from VREF, and the OTA loop gain there is about 63, 61 and 42 dB
(ota_loop). Alone, the offset would give -Vos/Kd, or +0.0005, -0.0006 and +0.0020 UI. The slicer
offsets are 2.97, 3.18 and 3.53 mV (slicer_offset). No mark at lock lies near a threshold, so the
model's phase did not move with the thresholds moved by 10 mV or the slicer's sample taken 1 ns
late. The macro loads RXIN with 2.474, 2.447 and 2.354 pF (rxin_load) against the copy line's 2.41
pF, and the null moves by 0.16 ns per pF.

Note that the measured figures are magnitudes and come from the earlier revision, with one shared
VREF and the earlier test preset, while the circuit rows are of this revision. With the sum taken
as positive, the rows explain tt and ff_hot to within 0.006 UI and leave 0.027 UI unexplained at
ss_cold, which no row covers. The model run with the whole per-mark step as its offset reads
+0.0119, +0.0069 and +0.0258 UI, close to the sum. The 99th percentile of the pattern wander over
all 80-symbol windows of the locked runs is 0.0073, 0.0080 and 0.0069 UI. The present stretch table
picks other stretches (start 1,048,450 at -0.50 UI at tt and ff_hot, 735,550 at -0.25 UI at
ss_cold). A release at -0.50 UI is still settling in the window, by -0.016 UI at tt and -0.018 UI
at ff_hot, so the same circuit rows then sum to +0.003, +0.007 and +0.007 UI. The model terms are
printed by ``PYTHONPATH=. python3 tools/static_phase.py``, with ``--table`` for the stretch table
of an earlier revision.

The phase bench released at the null (commit d2a7729, earlier VCO, schematic core, ``signoff
sim``) read +0.0312, +0.0215 and +0.0314 UI at tt, ss_cold and ff_hot on that VCO's stretches.
With the re-centred VCO and its own stretches it reads 0.0141, 0.0194 and 0.0136 UI, and 0.0065
to 0.0272 UI over the eight mismatch samples at tt (clean-clone run of 7cbefd1), which this
breakdown has not been redone for.
The model puts the pattern's share of those windows at +0.0008, -0.0152 and +0.0010 UI, so the
circuit's share is about +0.030, +0.037 and +0.030 UI, against +0.018, +0.009 and +0.024 UI from
the transfer and share rows. The share charge is the term to cut first (a smaller CTA parasitic
or a CT that is not left floating between transfer and share), and about 0.01 UI at tt and 0.028
UI at ss_cold are still not traced to a cause.

5 Corner crossings
==================

The three sign-off corners move transistors, supply, temperature and passives together. The
specification's ranges also allow combinations that none of them covers, so each block's shortest
bench is run once more at the crossings below, outside CI, with ``make crossings``. The target
reads ``crossings/crossings.toml``, which lists the library and the block benches of
``signoff/alotrack.toml``, the drawn core by its layout (so the core is simulated extracted) and
one corner per crossing. It lies outside ``signoff/``, so that ``make signoff`` does not run it.
The crossings are given in the table below, with the typical corner as reference.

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
   * - ff_wcs_high
     - ff
     - 1.26
     - 27
     - wcs
   * - ss_bcs_low
     - ss
     - 1.14
     - 27
     - bcs
   * - tt_hot_low
     - tt
     - 1.14
     - 85
     - typ
   * - tt_hot_high
     - tt
     - 1.26
     - 85
     - typ
   * - ss_hot_low
     - ss
     - 1.14
     - 85
     - wcs
   * - ss_hot_high
     - ss
     - 1.26
     - 85
     - wcs

Sections 5.2 and 5.5 are of this revision, 5.2 on the extracted core. Sections 5.1, 5.3, 5.4
and 5.6 come from an earlier revision, with Cc of 0.25 pF and the core simulated from its
schematic, at the first four crossings (run "make crossings, schematic, 2026-12-23"; the tt
figures from ``signoff sim crossings/crossings.toml BENCH --corner tt`` on the same revision).
Their OTA figures no longer hold for this revision. In that run every bench converged and
measured every case at every crossing, and the only row that missed, ota_settling, also missed
at tt.

5.1 OTA settling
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

5.2 OTA loop
------------

The ota_loop bench reads the integrator loop gain at eight OUT levels from 0.25 V to 0.95 V in
each state of the switched load: the transfer of a mark, hold (C1 alone on SUM, both channels
tracking) and the CT share. The ota_stability row asks for at least 60 degrees of phase margin
in the worst state at the worst level. This subsection was run again on this revision, with the
core extracted at every crossing (``signoff sim crossings/crossings.toml ota_loop``) and at the
three corners (``signoff sim signoff/alotrack_core.toml ota_loop``). The table gives the worst
margin, which lies in the transfer everywhere, the worst margin in hold (the CT share reads within
0.1 deg of it), the lowest loop gain and the crossover range over the levels.

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin (deg)
     - Hold (deg)
     - Lowest loop gain (dB)
     - Crossover (MHz)
     - ota_stability
   * - tt
     - 73.4
     - 92.2
     - 52.1
     - 87 to 112
     - met
   * - ss_cold
     - 72.4
     - 90.9
     - 49.1
     - 61 to 87
     - met
   * - ff_hot
     - 74.0
     - 94.1
     - 40.7
     - 98 to 154
     - met
   * - ss_cold_low
     - 69.7
     - 87.7
     - 47.0
     - 69 to 96
     - met
   * - ff_hot_low
     - 73.3
     - 90.2
     - 33.9
     - 81 to 143
     - met
   * - ss_bcs
     - 68.8
     - 87.7
     - 50.0
     - 90 to 118
     - met
   * - ff_wcs
     - 77.9
     - 96.4
     - 53.5
     - 79 to 101
     - met
   * - ff_wcs_high
     - 78.3
     - 96.8
     - 54.7
     - 81 to 104
     - met
   * - ss_bcs_low
     - 68.7
     - 86.8
     - 40.8
     - 71 to 105
     - met
   * - tt_hot_low
     - 77.3
     - 94.4
     - 36.6
     - 69 to 125
     - met
   * - tt_hot_high
     - 78.1
     - 98.2
     - 43.8
     - 87 to 141
     - met
   * - ss_hot_low
     - 80.7
     - 97.8
     - 38.7
     - 56 to 104
     - met
   * - ss_hot_high
     - 81.5
     - 101.7
     - 46.4
     - 75 to 129
     - met
   * - ss_cold_high
     - 73.6
     - 92.2
     - 59.0
     - 73 to 94
     - met
   * - tt_cold_high
     - 71.2
     - 89.3
     - 57.2
     - 88 to 107
     - met
   * - ff_cold_high
     - 68.0
     - 85.9
     - 54.8
     - 104 to 123
     - met

The crossings tt_hot_low, tt_hot_high, ss_hot_low and ss_hot_high are tt and ss transistors (ss
with wcs passives) at 85 C and 1.14 V or 1.26 V, where rsil is highest. In hold the margin is
85.8 deg or more everywhere, because Rz keeps the Miller zero above the hold state's crossover
(section 2, integrator OTA). At ff_hot_low the loop gain falls to 33.9 dB at the ends of the
control range. No row bounds the loop gain.

5.3 Transfer step
-----------------

The transfer bench drives the core from the sequencer with equal early and late samples, at
eight forced levels, and reads the output step of each mark sign at line levels of 0.87 V and
0.33 V. The four transfer_step rows allow plus or minus 1.7 mV. The table gives the worst step
over the levels, read after the CT summing-side dummy was cut to 0.7 um (``signoff sim
crossings/crossings.toml transfer``, one run per crossing, schematic, 2026-12-23; tt from the
sign-off configuration).

.. list-table::
   :header-rows: 1

   * - Corner
     - Positive, 0.87 V (mV)
     - Negative, 0.87 V (mV)
     - Positive, 0.33 V (mV)
     - Negative, 0.33 V (mV)
     - transfer_step_*
   * - tt
     - -0.54
     - -0.57
     - +0.86
     - +0.84
     - met
   * - ss_cold_low
     - -1.38
     - -1.45
     - +0.45
     - +0.39
     - met
   * - ff_hot_low
     - -0.50
     - -0.49
     - +0.71
     - +0.72
     - met
   * - ss_bcs
     - -1.62
     - -1.69
     - -0.34
     - -0.40
     - met
   * - ff_wcs
     - +1.14
     - +1.13
     - +1.63
     - +1.63
     - met

Both mark signs step the same way. The two crossings of transistors against passives come
within 0.1 mV of the rows, because the switch charge follows the transistors and the capacitors
it lands on follow the passives. Before the dummy was cut the same crossings read -5.9 to
-9.2 mV.

5.4 V-to-I loop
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

5.5 Bias start-up
-----------------

The startup bench ramps the supply in 1, 10 and 100 us and reads the time from the supply
crossing 1.14 V until IB_OTA, IB_VCO, VREF and VREFS stay within 5% of their working values.
IB_OTA drives the OTA's diode and mirror gates and IB_VCO the VCO's diode and quarter copy, as in
the blocks. The bias_startup row allows at most 2 us, and the bias_current row asks for 5 to
20 uA. This subsection is of this revision (``signoff sim signoff/alotrack.toml startup`` at the
corners and ``signoff sim crossings/crossings.toml startup`` at the crossings, schematic bias).

.. list-table::
   :header-rows: 1

   * - Corner
     - IB_OTA (uA)
     - IB_VCO (uA)
     - VREF (V)
     - 1 us ramp (us)
     - 10 us ramp (us)
     - 100 us ramp (us)
   * - tt
     - 10.06
     - 10.04
     - 0.413
     - 1.26
     - 0.00
     - 0.00
   * - ss_cold
     - 7.64
     - 7.62
     - 0.438
     - 1.33
     - 0.00
     - 0.00
   * - ff_hot
     - 15.41
     - 15.36
     - 0.411
     - 1.31
     - 0.00
     - 0.00
   * - ss_cold_low
     - 8.89
     - 8.87
     - 0.450
     - 1.28
     - 0.00
     - 0.00
   * - ff_hot_low
     - 15.06
     - 14.94
     - 0.407
     - 1.29
     - 0.00
     - 0.00
   * - ss_bcs
     - 12.09
     - 12.05
     - 0.473
     - 1.26
     - 0.00
     - 0.00
   * - ff_wcs
     - 8.55
     - 8.52
     - 0.355
     - 1.27
     - 0.00
     - 0.00
   * - ff_wcs_high
     - 8.64
     - 8.62
     - 0.356
     - 1.27
     - 0.21
     - 0.00
   * - ss_bcs_low
     - 11.93
     - 11.87
     - 0.466
     - 1.27
     - 0.00
     - 0.00
   * - tt_hot_low
     - 12.79
     - 12.70
     - 0.429
     - 1.39
     - 0.00
     - 0.00
   * - tt_hot_high
     - 13.11
     - 13.06
     - 0.434
     - 1.39
     - 0.00
     - 0.00
   * - ss_hot_low
     - 11.04
     - 10.95
     - 0.453
     - 1.52
     - 0.00
     - 0.00
   * - ss_hot_high
     - 11.32
     - 11.29
     - 0.461
     - 1.50
     - 0.07
     - 0.00
   * - ss_cold_high
     - 7.83
     - 7.82
     - 0.442
     - 1.29
     - 0.31
     - 0.00
   * - tt_cold_high
     - 9.02
     - 9.00
     - 0.409
     - 1.19
     - 0.18
     - 0.00
   * - ff_cold_high
     - 10.55
     - 10.52
     - 0.379
     - 1.11
     - 0.04
     - 0.00

VREFS sets every 1 us figure, because its 470 pF is charged from VREF through about 300 ohm.
From 1.14 V to 1.26 V the bias currents move by 2.3 to 3.0% (an ngspice DC sweep of the bias
alone, loaded by the OTA's and VCO's diodes, at ss and ff with 0 C and 85 C and at tt with 0 C and
27 C), so the supply's last 0.12 V on a slow ramp no longer holds them outside the 5% band.

5.6 Test-mode count
-------------------

The testmode bench of that revision forced the VCO alone through 1 kohm at 0.6 V and 0.7 V and
counted its output with the test-mode counter through d_cosim. The bench now counts the whole
macro in test mode (section 3), and its crossing figures have not been read again. The testmode_frequency row allows at most 1% between the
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

5.7 Run times
-------------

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
