.. ------------------------------------------------------------------------------
.. static_phase.rst  static sampling-phase error by cause and corner
.. ------------------------------------------------------------------------------

============================
Static phase error by cause
============================

The static sampling-phase error is the mean phase of the frame centres against the null of the
copy line's isolated pulse over symbols 100 to 180 after a release held 1% fast (phase bench). It
has two kinds of cause. The data pattern moves the mean through the loop itself, and it is read
from the sampled-loop model at the corner's K/Kc (0.158, 0.178 and 0.142 at tt, ss_cold and
ff_hot) on the stretch and release phase that the phase bench chose. Charge that the integrator
gains on every mark, whatever the samples, acts as an equal-sample step δ per mark and moves the
phase by -δ/(g Kd), with g Kd = 0.30 V/UI in the model, so +1 mV per mark costs -0.0033 UI
(alotrack architecture, section 4, and Architecture review findings, case M4).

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
