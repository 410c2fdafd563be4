slow-centre leakage of the running macro on a quiet line
* ------------------------------------------------------------------------------
* vcen_leak.sp  VCEN drift over 10 us outside test mode
* ------------------------------------------------------------------------------

.include $ROOT/cells/slicer.spice
.include $ROOT/cells/alotrack.spice

.options method=trap reltol=1e-3 itl4=100 abstol=1e-10 vntol=1e-5

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
.param vpark=0
.param trelease=1.6u
.param tfrom={trelease + 0.4u}
.param tto={tfrom + 10u}
.param tend={tto + 0.1u}
.csparam t_from={tfrom}
.csparam t_to={tto}
.csparam t_end={tend}

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------
vsupply vdd 0 {vdd}
xdut vdd 0 rxin vthp vthn test vforce clkrec dpos dneg vco_out alotrack

.include $ROOT/benches/quiet_line.inc

* ------------------------------------------------------------------------------
* Tester drivers
* ------------------------------------------------------------------------------
* Preset at 0.6 V, then VFORCE is parked at VSS once TEST is low. VCEN is
* forced from OUT, so neither rail reaches it directly, and at ff_hot a park
* at VDD gave the same drift to within 0.1 uV. VSS is kept because the force
* NMOS then sits at zero gate drive with 0.6 V across it.
* 50 ohm drivers with 2 pF of pad, ESD and wiring on each pin
vtest   test_src 0 pwl(0 {vdd} {trelease} {vdd} {trelease + 1n} 0)
rtest   test_src test 50
ctest   test 0 2p
vforce  force_src 0 pwl(0 0.6 {trelease + 0.1u} 0.6 {trelease + 0.11u} {vpark})
rforce  force_src vforce 50
cforce  vforce 0 2p

.save v(xdut.xcore.vcen) v(xdut.vctrl) v(xdut.cts)

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
set num_threads=1
tran 0.2n $&t_end

* nominal Ccen of cells/core.spice
let ccen = 14.25p
let failed = 0

* With no marks the sequencer never closes the share switches (CTS is
* gated by MARK), so every change of VCEN here is leakage. The bench fails
* if CTS rises at all, because a share would then be read as leakage.
* VCEN is read alone and not against OUT, because with the loop idle OUT
* drifts by several millivolts over the window at ff_hot while the charge
* on Ccen stays put.
let share = -1
meas tran share max v(xdut.cts) from=$&t_from to=$&t_to
if (share < 0) | (share > 0.3)
  echo "vcen_leak: CT shared with Ccen, or CTS not read"
  let failed = 1
end

* ends of the window, each averaged over 50 ns
let t_a = t_from + 50n
let t_b = t_to - 50n
let v_from = -1
let v_to = -1
let out_from = -1
let out_to = -1
meas tran v_from avg v(xdut.xcore.vcen) from=$&t_from to=$&t_a
meas tran v_to avg v(xdut.xcore.vcen) from=$&t_b to=$&t_to
meas tran out_from avg v(xdut.vctrl) from=$&t_from to=$&t_a
meas tran out_to avg v(xdut.vctrl) from=$&t_b to=$&t_to
if (v_from < 0) | (v_to < 0) | (out_from < 0) | (out_to < 0)
  echo "vcen_leak: VCEN or VCTRL not read"
  let failed = 1
end

if failed > 0
  quit 1
end

let drift = v_to - v_from
let span = t_to - t_from - 50n
let vcen_leak_na = 1e9*abs(drift)*ccen/span
let vcen_drift_uv = 1e6*drift
let vctrl_drift_uv = 1e6*(out_to - out_from)
let vcen_level_v = v_to
echo "vcen_leak_na = $&vcen_leak_na"
echo "vcen_drift_uv = $&vcen_drift_uv"
echo "vctrl_drift_uv = $&vctrl_drift_uv"
echo "vcen_level_v = $&vcen_level_v"
.endc
.end
