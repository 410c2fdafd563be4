ota_loop  integrator loop gain in the transfer phase
* ------------------------------------------------------------------------------
* ota_loop.sp  integrator loop gain in the transfer phase
* ------------------------------------------------------------------------------

.include cells/integrator.spice

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

vdd    vdd    0      {vdd}

xbias  vdd 0 ib_ota ib_vco vref bias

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
vforce vforce 0      0.6

* ------------------------------------------------------------------------------
* Integrator core
* ------------------------------------------------------------------------------

xth    vdd 0 rxin vref te tl sae sal bte bteb btl btlb xbb xbbb track_hold
xint   vdd 0 vref te tl out fb xef xlf xer xlr cti ctib cts ctsb test vforce
+      ib_ota integrator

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

* ------------------------------------------------------------------------------
* Loop probe
* ------------------------------------------------------------------------------

* Double injection (Tian) at the OUT to FB join keeps the loading of both
* sides, which a plain voltage break would drop.
vprobe out    fb     dc 0 ac 0
iprobe 0      out    dc 0 ac 0

* The transfer leaves the summing node and the joined bottom plates with no
* DC path. Huge inductors give them one and are open above a few hertz: OUT
* follows the summing node 0.2 V up, near 0.6 V, and the plates sit at the
* line common mode.
vshift out    shift  0.2
lserve shift  te     1e12
lplate rx0    xth.be 1e12

* VCEN is left floating by open switches in this phase
.option rshunt=1e12

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 10 10g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 10g

let loop = -1/(1 - 1/(2*(ac1.i(vprobe)*v(out) - ac1.v(out)*i(vprobe)) + ac1.v(out) + i(vprobe)))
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
  echo "Error: loop gain figures could not be measured"
  quit 1
end

let dc_gain_db = gain_db
let ugf_mhz = ugf/1e6
let pm_deg = 180 + phase_deg
echo "dc_gain_db = $&dc_gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc

.end
