ota_loop  integrator loop gain in each state of its switched load
* ------------------------------------------------------------------------------
* ota_loop.sp  integrator loop gain in each switch state
* ------------------------------------------------------------------------------

.param level=0.6 shift=0.2 state=0

* Cells that feed the core. The models configuration supplies them itself; the
* drawn core's configuration takes these schematics beside the extracted core.
.include cells/bias.spice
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
* Switch phases of each state
* ------------------------------------------------------------------------------

* state 0: transfer of a positive mark (join, XEF, XLR, CTI)
* state 1: hold between marks, C1 alone on SUM, both channels tracking
* state 2: CT share, as hold with CTS high
.param transfer={state == 0 ? 1 : 0}
.param track={state == 0 ? 0 : 1}
.param share={state == 2 ? 1 : 0}

vxbb   sxbb   0      {vdd*transfer}
vxbbb  sxbbb  0      {vdd*(1 - transfer)}
vxef   sxef   0      {vdd*transfer}
vxlr   sxlr   0      {vdd*transfer}
vcti   scti   0      {vdd*transfer}
vctib  sctib  0      {vdd*(1 - transfer)}
vcts   scts   0      {vdd*share}
vctsb  sctsb  0      {vdd*(1 - share)}
vsa    ssa    0      {vdd*track}
vbt    sbt    0      {vdd*track}
vbtb   sbtb   0      {vdd*(1 - track)}
vlow   low    0      0

rxbb   sxbb   xbb    100
rxbbb  sxbbb  xbbb   100
rxef   sxef   xef    100
rxlr   sxlr   xlr    100
rcti   scti   cti    100
rctib  sctib  ctib   100
rxlf   low    xlf    100
rxer   low    xer    100
rcts   scts   cts    100
rctsb  sctsb  ctsb   100
rsae   ssa    sae    100
rsal   ssa    sal    100
rbte   sbt    bte    100
rbteb  sbtb   bteb   100
rbtl   sbt    btl    100
rbtlb  sbtb   btlb   100
rtest  low    test   100

vrx    rx0    0      0.6
rrx    rx0    rxin   450
vfsrc  vfsrc  0      {level}
rforce vfsrc  vforce 1k

* ------------------------------------------------------------------------------
* Integrator core
* ------------------------------------------------------------------------------

xcore  vdd 0 rxin vref vrefs out fb ib_ota test vforce sae sal bte bteb btl btlb xbb xbbb
+      xef xlf xer xlr cti ctib cts ctsb core

* ------------------------------------------------------------------------------
* VCO on OUT
* ------------------------------------------------------------------------------

xvco   vdd 0 out ib_vco p1 p2 vco_out vco

* estimated wire load on VCTRL
cvctrl out    0      20f
* estimated sequencer input on each phase
cp1    p1     0      220f
cp2    p2     0      220f
* estimated pin and counter input
cvco   vco_out 0     50f

* hold the ring in one state so that the operating point is a static one
rstop  xvco.r1 0     1k

* Start the operating point from the held state of the ring and the phase
* generator. From all nodes at zero the Newton steps run away in the
* non-overlap latch and end in NaN at ss_cold. The nodes are released once
* the clamped solution is found, so the result is still the circuit's own.
.nodeset v(xvco.r1)=0      v(xvco.r2)={vdd}  v(xvco.r3)=0      v(xvco.r4)={vdd}  v(xvco.r5)=0
.nodeset v(xvco.ckb)={vdd} v(xvco.ck)=0      v(xvco.ob)={vdd}  v(vco_out)=0
.nodeset v(xvco.n1)=0      v(xvco.m1)={vdd}  v(p1)=0           v(xvco.f1)={vdd}  v(xvco.d1)=0
.nodeset v(xvco.n2)={vdd}  v(xvco.m2)=0      v(p2)={vdd}       v(xvco.f2)=0      v(xvco.d2)={vdd}

* The bias core and VREF start near their working point too: from zero, some
* levels ran away to NaN in the beta multiplier (ss_cold, transfer, 0.75 V).
.nodeset v(xbias.n1)=0.47  v(xbias.pg)={vdd-0.59} v(xbias.rs)=0.12 v(xbias.su)=0
.nodeset v(xbias.vin)=0.81 v(xbias.vr)=0.42  v(xbias.x)=0.7   v(vref)=0.41  v(vrefs)=0.41
.nodeset v(ib_ota)={vdd-0.59} v(ib_vco)={vdd-0.69}

* the core's test-preset chain and local switch delays at their logic levels
.nodeset v(xcore.t1)={vdd} v(xcore.t2)=0 v(xcore.t3)={vdd} v(xcore.t4)=0
.nodeset v(xcore.t5)={vdd} v(xcore.t6)=0 v(xcore.t7)={vdd} v(xcore.t8)=0
.nodeset v(xcore.join)=0   v(xcore.joinb)={vdd} v(xcore.en)={vdd}  v(xcore.enb)=0
.nodeset v(xcore.forceb)={vdd} v(xcore.force)=0 v(xcore.xern)={vdd} v(xcore.xerd)=0
.nodeset v(xcore.xlfb)={vdd}   v(xcore.xefb)={vdd*(1 - transfer)}
.nodeset v(xcore.ctin)={vdd*(1 - transfer)}  v(xcore.ctid)={vdd*transfer}
.nodeset v(xcore.ctibn)={vdd*transfer}       v(xcore.ctibd)={vdd*(1 - transfer)}
.nodeset v(xcore.xbbn)={vdd*(1 - transfer)}  v(xcore.xbbd)={vdd*transfer}
.nodeset v(xcore.xbbbn)={vdd*transfer}       v(xcore.xbbbd)={vdd*(1 - transfer)}
.nodeset v(xcore.xlrn)={vdd*(1 - transfer)}  v(xcore.xlrd)={vdd*transfer}

* ------------------------------------------------------------------------------
* Loop probe
* ------------------------------------------------------------------------------

* Double injection (Tian) at the OUT to FB join keeps the loading of both
* sides, which a plain voltage break would drop.
vprobe out    fb     dc 0 ac 0
iprobe 0      out    dc 0 ac 0

* The transfer leaves the summing node and the joined bottom plates with no
* DC path, and hold leaves SUM on C1 alone. Huge inductors give them one and
* are open above a few hertz: OUT sits SHIFT above the summing node, and the
* plates at the line common mode.
vshift out    shifted {shift}
lserve shifted xcore.sum 1e12
lplate rx0    xcore.be 1e12

* Outside the transfer CT floats, and outside the share so does Ccen. They
* hold their charge in the circuit; here they get the same kind of path, CT
* at the control and VREF (cut by 1e15 ohm in the transfer, where C1 and SUM
* carry it) and VCEN at the control.
rctopen cta_dc xcore.cta {transfer == 1 ? 1e15 : 1}
lcta   vfsrc  cta_dc  1e12
rctbopen ctb_dc xcore.ctb {transfer == 1 ? 1e15 : 1}
lctb   vref   ctb_dc  1e12
lvcen  vfsrc  xcore.vcen 1e12

* On the extracted core at ss_cold the operating point of one level ran out
* of the default 100 iterations of each gmin and source step; 500 let it
* converge. The first plain Newton pass from the node set ran away to NaN in
* the bias core at some levels (tt, 1.14 V, 85 C), so the operating point
* starts with gmin stepping.
.option rshunt=1e12 itl1=500 itl6=500 noopiter

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
let pm_worst = 1000
let gain_worst = 1000
let ugf_low = 1e30
let ugf_high = -1
let cases = 0
let offset = 0
let out_level = 0
let voltage_out = 0
let voltage_probe = 0
let state_worst = vector(3)
let state_worst[0] = 1000
let state_worst[1] = 1000
let state_worst[2] = 1000
echo "operating point: started from the held ring state (nodeset)"

* each switch state, OUT at each level, SHIFT from the summing node found in a first pass
foreach st 0 1 2
  foreach lv 0.25 0.35 0.45 0.55 0.65 0.75 0.85 0.95
    alterparam state = $st
    alterparam level = $lv
    alterparam shift = 0.2
    reset
    op
    let offset = $lv - v(xcore.sum)
    let out_level = v(out)
    alterparam shift = $&offset
    reset
    op
    let out_level = v(out)

    alter vprobe acmag=1
    alter iprobe acmag=0
    ac dec 40 10 10g
    let voltage_out = v(out)
    let voltage_probe = i(vprobe)
    alter vprobe acmag=0
    alter iprobe acmag=1
    ac dec 40 10 10g

    let loop = -1/(1 - 1/(2*(voltage_probe*v(out) - voltage_out*i(vprobe)) + voltage_out + i(vprobe)))
    let loop_db = db(loop)
    let loop_deg = 180/pi*cph(loop)

    * Switch leakage at ff_hot rolls the gain off below about 1 kHz, so the
    * plateau is read as the maximum between 100 Hz and 100 kHz.
    let gain_db = -1e30
    let ugf = -1e30
    let phase_deg = -1e30
    meas ac gain_db max loop_db from=100 to=1e5
    meas ac ugf when loop_db=0
    meas ac phase_deg find loop_deg when loop_db=0
    if gain_db < -1e29 | ugf < -1e29 | phase_deg < -1e29
      echo "Error: loop gain in state $st at level $lv could not be measured"
      quit 1
    end

    * A loop gain that comes back to 0 dB above its first crossing is read
    * at its last crossing too, and the lower margin counts.
    let ugf_last = -1e30
    let phase_last = -1e30
    meas ac ugf_last when loop_db=0 fall=last
    meas ac phase_last find loop_deg when loop_db=0 fall=last
    if ugf_last < -1e29 | phase_last < -1e29
      echo "Error: last crossing in state $st at level $lv could not be measured"
      quit 1
    end
    let pm = min(180 + phase_deg, 180 + phase_last)
    let ugf_mhz = max(ugf, ugf_last)/1e6
    echo "case state $st level $lv: OUT $&out_level V, gain $&gain_db dB, crossover $&ugf_mhz MHz, margin $&pm deg"
    let pm_worst = min(pm_worst, pm)
    let state_worst[$st] = min(state_worst[$st], pm)
    let gain_worst = min(gain_worst, gain_db)
    let ugf_low = min(ugf_low, ugf_mhz)
    let ugf_high = max(ugf_high, ugf_mhz)
    let cases = cases + 1
    destroy all
  end
end

if cases < 24
  echo "Error: only $&cases of 24 cases ran"
  quit 1
end
let pm_deg = pm_worst
let pm_transfer_deg = state_worst[0]
let pm_hold_deg = state_worst[1]
let pm_share_deg = state_worst[2]
let dc_gain_db = gain_worst
let ugf_min_mhz = ugf_low
let ugf_max_mhz = ugf_high
echo "pm_deg = $&pm_deg"
echo "pm_transfer_deg = $&pm_transfer_deg"
echo "pm_hold_deg = $&pm_hold_deg"
echo "pm_share_deg = $&pm_share_deg"
echo "dc_gain_db = $&dc_gain_db"
echo "ugf_min_mhz = $&ugf_min_mhz"
echo "ugf_max_mhz = $&ugf_max_mhz"
.endc

.end
