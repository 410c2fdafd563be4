ota_settle  full-scale transfer settling of the integrator core
* ------------------------------------------------------------------------------
* ota_settle.sp  full-scale transfer settling of the integrator core
* ------------------------------------------------------------------------------

* case parameters, set again by the analysis for each run
* level: forced control; mark: +1 or -1; rise: +1 when OUT steps up
.param level=0.25 mark=1 rise=1
.param swing={-0.6*rise*mark}
.param vearly={0.6 - swing/2} vlate={0.6 + swing/2}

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

* E is taken at the start of H1 (199 ns), L at the start of H3 (249 ns)
vrx    rx0    0      pwl(0 {vearly} 210n {vearly} 220n {vlate})
rrx    rx0    rxin   450
vfsrc  vfsrc  0      {level}
rforce vfsrc  vforce 1k
vtest  test0  0      pwl(0 {vdd} 20n {vdd} 20.2n 0)
rtest  test0  test   1k

* ------------------------------------------------------------------------------
* VCO phases and slicer decisions
* ------------------------------------------------------------------------------

* Frames of two 50 ns cycles with 2 ns non-overlap gaps, from phase drivers
* of about 300 ohm. Frame 2 is the marked one, and its H3 (P1 from 251 ns) is
* held for 225 ns so that the final value is read from a settled transfer.
* The step is read again in the following H4, after the switches have given
* back the charge that they took when they closed.
vp1    p1s    0      pwl(0 0 1n 0 1.15n {vdd} 24n {vdd} 24.15n 0
+                        51n 0 51.15n {vdd} 74n {vdd} 74.15n 0
+                        101n 0 101.15n {vdd} 124n {vdd} 124.15n 0
+                        151n 0 151.15n {vdd} 174n {vdd} 174.15n 0
+                        201n 0 201.15n {vdd} 224n {vdd} 224.15n 0
+                        251n 0 251.15n {vdd} 476n {vdd} 476.15n 0
+                        503n 0 503.15n {vdd})
vp2    p2s    0      pwl(0 0 26n 0 26.15n {vdd} 49n {vdd} 49.15n 0
+                        76n 0 76.15n {vdd} 99n {vdd} 99.15n 0
+                        126n 0 126.15n {vdd} 149n {vdd} 149.15n 0
+                        176n 0 176.15n {vdd} 199n {vdd} 199.15n 0
+                        226n 0 226.15n {vdd} 249n {vdd} 249.15n 0
+                        478n 0 478.15n {vdd} 501n {vdd} 501.15n 0)
rp1    p1s    p1     300
rp2    p2s    p2     300

* decision latched at the start of H2 of frame 2
vdpos  dpos0  0      pwl(0 0 228n 0 228.1n {mark > 0 ? vdd : 0})
vdneg  dneg0  0      pwl(0 0 228n 0 228.1n {mark < 0 ? vdd : 0})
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
* The V-to-I input is the load that OUT sees. A stopped ring keeps the time
* step long, and its edges move OUT by far less than the settling band.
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
set num_threads=1
save v(out) v(vref) v(xef) v(xlf)
let settle_worst = -1
let error_worst = -1
let out_worst = -1
let vref_worst = -1
let settle_pos = -1
let settle_neg = -1
let cases = 0
let step_faults = 0

* Steps run towards the middle of the control range, so every case stays
* between 0.25 V and 0.95 V.
foreach lv 0.25 0.35 0.45 0.55 0.65 0.75 0.85 0.95
  foreach mk 1 -1
    let up = 1
    if $lv > 0.6
      let up = -1
    end
    alterparam level = $lv
    alterparam mark = $mk
    alterparam rise = $&up
    reset
    tran 0.2n 502n

    * transfer start on the flipping switch of the mark
    let t_on = -1e30
    if $mk > 0
      meas tran t_on when v(xef)=0.6 rise=1 from=240n
    else
      meas tran t_on when v(xlf)=0.6 rise=1 from=240n
    end
    * OUT against VREF, whose own recovery is not the amplifier's
    let v_start = -1e30
    let v_final = -1e30
    let r_start = -1e30
    let r_final = -1e30
    let v_open = -1e30
    let r_open = -1e30
    meas tran v_start find v(out) at=248n
    meas tran v_final find v(out) at=470n
    meas tran r_start find v(vref) at=248n
    meas tran r_final find v(vref) at=470n
    meas tran v_open find v(out) at=500n
    meas tran r_open find v(vref) at=500n
    if t_on < -1e29 | v_start < -1e29 | v_final < -1e29 | r_start < -1e29 | r_final < -1e29
      echo "Error: transfer at level $lv, mark $mk could not be measured"
      quit 1
    end
    if v_open < -1e29 | r_open < -1e29
      echo "Error: step after the transfer at level $lv, mark $mk could not be measured"
      quit 1
    end
    if t_on > 270n
      echo "Error: transfer at level $lv, mark $mk started late"
      quit 1
    end

    * step against (Cu/2)(VL - VE)/(C1 + CT), 0.5 pF over 1.75 pF, once the
    * switches have opened
    let step_open = (v_open - r_open) - (v_start - r_start)
    let expected = 0.6*up*0.5/1.75
    let error_pct = 100*abs(step_open/expected - 1)
    if error_pct > 5
      echo "step at level $lv, mark $mk is $&step_open V, expected $&expected V"
      let step_faults = step_faults + 1
    end

    * settling band from the step inside the held transfer
    let step = (v_final - r_final) - (v_start - r_start)

    let band = 0.002*abs(step)
    let deviation = abs(v(out) - v(vref) - v_final + r_final)
    let t_settled = -1e30
    meas tran t_settled when deviation=band cross=last from=$&t_on to=470n
    let deviation_out = abs(v(out) - v_final)
    let t_out = -1e30
    meas tran t_out when deviation_out=band cross=last from=$&t_on to=470n
    let vref_dev = -1e30
    let vref_dev_low = -1e30
    meas tran vref_dev max v(vref) from=$&t_on to=470n
    meas tran vref_dev_low min v(vref) from=$&t_on to=470n
    if t_settled < -1e29 | t_out < -1e29 | vref_dev < -1e29 | vref_dev_low < -1e29
      echo "Error: settling at level $lv, mark $mk could not be measured"
      quit 1
    end
    let settle = (t_settled - t_on)*1e9
    let settle_out = (t_out - t_on)*1e9
    let vref_move = 1e3*(vref_dev - vref_dev_low)
    echo "case level $lv mark $mk: settle $&settle ns, OUT alone $&settle_out ns, step $&step_open V"

    let settle_worst = max(settle_worst, settle)
    let error_worst = max(error_worst, error_pct)
    let out_worst = max(out_worst, settle_out)
    let vref_worst = max(vref_worst, vref_move)
    if $mk > 0
      let settle_pos = max(settle_pos, settle)
    else
      let settle_neg = max(settle_neg, settle)
    end
    let cases = cases + 1
    destroy all
  end
end

if cases < 16
  echo "Error: only $&cases of 16 transfers ran"
  quit 1
end
let settle_ns = settle_worst
let settle_pos_ns = settle_pos
let settle_neg_ns = settle_neg
let step_error_pct = error_worst
let settle_out_ns = out_worst
let vref_move_mv = vref_worst
echo "settle_ns = $&settle_ns"
echo "settle_pos_ns = $&settle_pos_ns"
echo "settle_neg_ns = $&settle_neg_ns"
echo "step_error_pct = $&step_error_pct"
echo "settle_out_ns = $&settle_out_ns"
echo "vref_move_mv = $&vref_move_mv"

* A wrong step fails the run once every case has printed its settling.
if step_faults > 0
  echo "Error: $&step_faults of 16 steps more than 5% from (Cu/2)(VL - VE)/(C1 + CT)"
  quit 1
end
.endc

.end
