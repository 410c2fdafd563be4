transfer  integrator output step per mark with equal samples
* ------------------------------------------------------------------------------
* transfer.sp  integrator output step per mark with equal samples
* ------------------------------------------------------------------------------

* case parameters, set again by the analysis for each run
* level: forced control; line: input level; mark: +1 or -1
.param level=0.25 line=0.87 mark=1

* ends = 1 runs the two ends of the control range only, where the mismatch
* rows read their worst cases in a quarter of the time
.param ends=0
.csparam ends={ends}

* Cells that feed the core. The models configuration supplies them itself; the
* drawn core's configuration takes these schematics beside the extracted core.
.include cells/bias.spice
.include cells/sequencer.spice
.include cells/vco.spice

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

vdd    vdd    0      {vdd}
xbias  vdd 0 ib_ota ib_vco vref bias
* sampler reference as in the top level
xrvs   vref vrefs 0 rppd w=4u l=4u b=0
xcvs   0 vrefs 0 0 sg13_lv_nmos w=10u l=10u m=440

* ------------------------------------------------------------------------------
* Line input and force
* ------------------------------------------------------------------------------

vrx    rx0    0      {line}
rrx    rx0    rxin   450
vfsrc  vfsrc  0      {level}
rforce vfsrc  vforce 1k
vtest  test0  0      pwl(0 {vdd} 20n {vdd} 20.2n 0)
rtest  test0  test   1k

* ------------------------------------------------------------------------------
* VCO phases and slicer decisions
* ------------------------------------------------------------------------------

* Frames of two 50 ns cycles with 2 ns non-overlap gaps, from phase drivers
* of about 300 ohm. Frame 2 (200 to 300 ns) is the marked one.
vp1    p1s    0      pulse(0 {vdd} 1n  0.15n 0.15n 23n 50n)
vp2    p2s    0      pulse(0 {vdd} 26n 0.15n 0.15n 23n 50n)
rp1    p1s    p1     300
rp2    p2s    p2     300

* decision latched at the start of H2 of frame 2, cleared in H2 of frame 3
vdpos  dpos0  0      pwl(0 0 228n 0 228.1n {mark > 0 ? vdd : 0} 328n {mark > 0 ? vdd : 0}
+                        328.1n 0)
vdneg  dneg0  0      pwl(0 0 228n 0 228.1n {mark < 0 ? vdd : 0} 328n {mark < 0 ? vdd : 0}
+                        328.1n 0)
rdpos  dpos0  dpos   1k
rdneg  dneg0  dneg   1k

* ------------------------------------------------------------------------------
* Sequencer and integrator core
* ------------------------------------------------------------------------------

xseq   vdd 0 p1 p2 dpos dneg test sae sal bte bteb btl btlb xbb xbbb xef xlf xer xlr
+      cti ctib cts ctsb slck clkrec sequencer
xcore  vdd 0 rxin vref vrefs out out ib_ota test vforce sae sal bte bteb btl btlb xbb xbbb
+      xef xlf xer xlr cti ctib cts ctsb core

* counter starts in H4, so the first P1 is H1
.ic v(xseq.q1)=0 v(xseq.q1b)={vdd} v(xseq.q2)=0 v(xseq.q2b)={vdd}

* The early top plate floats at the start. The first plain Newton pass from
* the node set below ran away to NaN in the bias core at some corners (ss_cold,
* extracted core), so the operating point starts with gmin stepping.
.option rshunt=1e12 noopiter

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

* VCO on OUT, ring held in one state
xvco   vdd 0 out ib_vco p1v p2v vco_out vco
rstop  xvco.r1 0     1k

* Start the operating point from the held state of the ring and the phase
* generator, as in ota_loop.sp. From all nodes at zero the Newton steps run
* away in the non-overlap latch and end in NaN at ss_cold.
.nodeset v(xvco.r1)=0      v(xvco.r2)={vdd}  v(xvco.r3)=0      v(xvco.r4)={vdd}  v(xvco.r5)=0
.nodeset v(xvco.ckb)={vdd} v(xvco.ck)=0      v(xvco.ob)={vdd}  v(vco_out)=0
.nodeset v(xvco.n1)=0      v(xvco.m1)={vdd}  v(p1v)=0          v(xvco.f1)={vdd}  v(xvco.d1)=0
.nodeset v(xvco.n2)={vdd}  v(xvco.m2)=0      v(p2v)={vdd}      v(xvco.f2)=0      v(xvco.d2)={vdd}

* bias core and VREF near their working point
.nodeset v(xbias.n1)=0.47  v(xbias.pg)={vdd-0.59} v(xbias.rs)=0.12 v(xbias.su)=0
.nodeset v(xbias.vin)=0.81 v(xbias.vr)=0.42  v(xbias.x)=0.7   v(vref)=0.41  v(vrefs)=0.41
.nodeset v(ib_ota)={vdd-0.59} v(ib_vco)={vdd-0.69}

* estimated wires and inputs
cvctrl out    0      20f
cvref  vref   0      30f
cvrefs vrefs  0      30f
cslck  slck   0      60f
cclk   clkrec 0      50f
cvco   vco_out 0     50f

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
save v(out) v(vref)
let worst = vector(4)*0
let cases = 0

* OUT against VREF, 2 ns before the transfer and one frame later, so the
* step holds the switch charge of H3 and H4 and not the slow VREF wander.
foreach lv 0.25 0.35 0.45 0.55 0.65 0.75 0.85 0.95
  if (ends > 0) & ($lv > 0.3) & ($lv < 0.9)
    continue
  end
  let k = 0
  foreach rx 0.87 0.33
    foreach mk 1 -1
      alterparam level = $lv
      alterparam line = $rx
      alterparam mark = $mk
      reset
      tran 0.2n 352n

      let v_before = -1e30
      let v_after = -1e30
      let r_before = -1e30
      let r_after = -1e30
      meas tran v_before find v(out) at=248n
      meas tran v_after find v(out) at=348n
      meas tran r_before find v(vref) at=248n
      meas tran r_after find v(vref) at=348n
      if v_before < -1e29 | v_after < -1e29 | r_before < -1e29 | r_after < -1e29
        echo "Error: output level at $lv, line $rx, mark $mk could not be measured"
        quit 1
      end
      let step = 1e3*((v_after - r_after) - (v_before - r_before))
      echo "case level $lv line $rx mark $mk: step $&step mV"
      if abs(step) > abs(worst[k])
        let worst[k] = step
      end
      destroy all
      let k = k + 1
      let cases = cases + 1
    end
  end
end

let expected = 32
if ends > 0
  let expected = 8
end
if cases < expected
  echo "Error: only $&cases of $&expected transfers ran"
  quit 1
end
let step_pos_0v87_mv = worst[0]
let step_neg_0v87_mv = worst[1]
let step_pos_0v33_mv = worst[2]
let step_neg_0v33_mv = worst[3]
echo "step_pos_0v87_mv = $&step_pos_0v87_mv"
echo "step_neg_0v87_mv = $&step_neg_0v87_mv"
echo "step_pos_0v33_mv = $&step_pos_0v33_mv"
echo "step_neg_0v33_mv = $&step_neg_0v33_mv"
.endc

.end
