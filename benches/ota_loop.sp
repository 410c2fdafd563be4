ota_loop  integrator loop gain in the transfer phase
* ------------------------------------------------------------------------------
* ota_loop.sp  integrator loop gain in the transfer phase
* ------------------------------------------------------------------------------

.param level=0.6 shift=0.2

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
* Phases held in the transfer of a positive mark
* ------------------------------------------------------------------------------

vhigh  high   0      {vdd}
vlow   low    0      0
rxbb   high   xbb    100
rxbbb  low    xbbb   100
rxef   high   xef    100
rxlr   high   xlr    100
rcti   high   cti    100
rctib  low    ctib   100
rxlf   low    xlf    100
rxer   low    xer    100
rcts   low    cts    100
rctsb  high   ctsb   100
rsae   low    sae    100
rsal   low    sal    100
rbte   low    bte    100
rbteb  high   bteb   100
rbtl   low    btl    100
rbtlb  high   btlb   100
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

* ------------------------------------------------------------------------------
* Loop probe
* ------------------------------------------------------------------------------

* Double injection (Tian) at the OUT to FB join keeps the loading of both
* sides, which a plain voltage break would drop.
vprobe out    fb     dc 0 ac 0
iprobe 0      out    dc 0 ac 0

* The transfer leaves the summing node and the joined bottom plates with no
* DC path. Huge inductors give them one and are open above a few hertz: OUT
* sits SHIFT above the summing node, and the plates at the line common mode.
vshift out    shifted {shift}
lserve shifted xcore.te 1e12
lplate rx0    xcore.be 1e12

* VCEN is left floating by open switches in this phase. On the extracted core
* at ss_cold the operating point of one level ran out of the default 100
* iterations of each gmin and source step; 500 let it converge.
.option rshunt=1e12 itl1=500 itl6=500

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
echo "operating point: started from the held ring state (nodeset)"

* OUT at each level, SHIFT from the summing node found in a first pass
foreach lv 0.25 0.35 0.45 0.55 0.65 0.75 0.85 0.95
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
    echo "Error: loop gain at level $lv could not be measured"
    quit 1
  end
  let pm = 180 + phase_deg
  let ugf_mhz = ugf/1e6
  echo "case level $lv: OUT $&out_level V, gain $&gain_db dB, crossover $&ugf_mhz MHz, margin $&pm deg"
  let pm_worst = min(pm_worst, pm)
  let gain_worst = min(gain_worst, gain_db)
  let ugf_low = min(ugf_low, ugf_mhz)
  let ugf_high = max(ugf_high, ugf_mhz)
  let cases = cases + 1
  destroy all
end

if cases < 8
  echo "Error: only $&cases of 8 levels ran"
  quit 1
end
let pm_deg = pm_worst
let dc_gain_db = gain_worst
let ugf_min_mhz = ugf_low
let ugf_max_mhz = ugf_high
echo "pm_deg = $&pm_deg"
echo "dc_gain_db = $&dc_gain_db"
echo "ugf_min_mhz = $&ugf_min_mhz"
echo "ugf_max_mhz = $&ugf_max_mhz"
.endc

.end
