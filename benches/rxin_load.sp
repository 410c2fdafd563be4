rxin_load  input capacitance of the running macro at RXIN
* ------------------------------------------------------------------------------
* rxin_load.sp  input capacitance of the running macro at RXIN
* ------------------------------------------------------------------------------

.include $ROOT/cells/slicer.spice
.include $ROOT/cells/alotrack.spice

* ------------------------------------------------------------------------------
* Supply and macro
* ------------------------------------------------------------------------------

vdd    vdd    0      {vdd}
xdut   vdd 0 rxin vthp vthn test vforce clkrec dpos dneg vco_out alotrack

* ------------------------------------------------------------------------------
* Line input
* ------------------------------------------------------------------------------

* 50 mV at 2 MHz stays well inside the slicer thresholds, so the macro runs
* released on a line with no marks and the samplers switch as in operation.
vrx    rx0    0      sin(0.6 0.05 2meg 0.5u)
rrx    rx0    rxin   50

* ------------------------------------------------------------------------------
* Thresholds, test pin and force
* ------------------------------------------------------------------------------

vthp   vthps  0      0.765
rthp   vthps  vthp   1k
cthp   vthp   0      1p
vthn   vthns  0      0.435
rthn   vthns  vthn   1k
cthn   vthn   0      1p
vtest  tests  0      pwl(0 {vdd} 0.3u {vdd} 0.302u 0)
rtest  tests  test   100
vfrc   vfrcs  0      0.6
rfrc   vfrcs  vforce 1k

* ------------------------------------------------------------------------------
* Output loads
* ------------------------------------------------------------------------------

cclk   clkrec 0      20f
cdpos  dpos   0      20f
cdneg  dneg   0      20f
cvco   vco_out 0     20f

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

* The capacitance is the quadrature part of the RXIN current at 2 MHz over
* two whole periods, in which the 20 MHz sampling charge averages out.
.control
set num_threads=1
save v(rxin) i(vrx)
tran 0.2n 1.5u
let w = 2*pi*2e6
let phase = w*(time - 0.5u)
let iq = -i(vrx)*cos(phase)
let vs = (v(rxin) - 0.6)*sin(phase)
let vc = (v(rxin) - 0.6)*cos(phase)
let iq_mean = -1e30
let vs_mean = -1e30
let vc_mean = -1e30
meas tran iq_mean integ iq from=0.5u to=1.5u
meas tran vs_mean integ vs from=0.5u to=1.5u
meas tran vc_mean integ vc from=0.5u to=1.5u
if iq_mean < -1e29 | vs_mean < -1e29 | vc_mean < -1e29
  echo "Error: RXIN current or voltage could not be integrated"
  quit 1
end
let amplitude = sqrt(vs_mean^2 + vc_mean^2)*2/1u
let current = iq_mean*2/1u
let rxin_pf = 1e12*current/(w*amplitude)
echo "rxin_pf = $&rxin_pf"
.endc

.end
