core_settle  full-scale transfer settling of the drawn integrator core
* ------------------------------------------------------------------------------
* core_settle.sp  transfer settling of the drawn core, bias and VCO around it
* ------------------------------------------------------------------------------

* The core comes from the configuration; its neighbours stay schematic.
.include cells/bias.spice
.include cells/vco.spice

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

vdd    vdd    0      {vdd}
xbias  vdd 0 ib_ota ib_vco vref bias

* ------------------------------------------------------------------------------
* Line input and force
* ------------------------------------------------------------------------------

* E is taken at 0.30 V (299.5 ns) and L at 0.90 V (349.5 ns)
vrx    rx0    0      pwl(0 0.3 301n 0.3 321n 0.9)
rrx    rx0    rxin   450
vforce vforce 0      0.75

* ------------------------------------------------------------------------------
* Switch phases
* ------------------------------------------------------------------------------

* Frames of 100 ns with H1 to H4 starting at 0, 25, 50 and 75 ns and 1 ns
* gaps. TEST presets OUT, C1, CT and Ccen until 200 ns, and the positive mark
* is transferred in H3 of the frame at 300 ns. Edges are 80 ps into 100 ohm.
.param tr=80p
vsae   sae0   0      pulse(0 {vdd} 75.46n  {tr} {tr} 23.92n 100n)
vbte   bte0   0      pulse(0 {vdd} 75.46n  {tr} {tr} 24.92n 100n)
vbteb  bteb0  0      pulse({vdd} 0 75.46n  {tr} {tr} 24.92n 100n)
vsal   sal0   0      pulse(0 {vdd} 75.46n  {tr} {tr} 73.92n 100n)
vbtl   btl0   0      pulse(0 {vdd} 75.46n  {tr} {tr} 74.92n 100n)
vbtlb  btlb0  0      pulse({vdd} 0 75.46n  {tr} {tr} 74.92n 100n)
vxbb   xbb0   0      pulse(0 {vdd} 351.46n {tr} {tr} 22.92n 1)
vxbbb  xbbb0  0      pulse({vdd} 0 351.46n {tr} {tr} 22.92n 1)
vxef   xef0   0      pulse(0 {vdd} 351.46n {tr} {tr} 22.92n 1)
vxlr   xlr0   0      pulse(0 {vdd} 351.46n {tr} {tr} 22.92n 1)
vcti   cti0   0      pulse(0 {vdd} 351.46n {tr} {tr} 22.92n 1)
vctib  ctib0  0      pulse({vdd} 0 351.46n {tr} {tr} 22.92n 1)
vcts   cts0   0      pwl(0 {vdd} 200n {vdd} 200.08n 0 375.46n 0 375.54n {vdd}
+                        399.46n {vdd} 399.54n 0)
vctsb  ctsb0  0      pwl(0 0 200n 0 200.08n {vdd} 375.46n {vdd} 375.54n 0
+                        399.46n 0 399.54n {vdd})
vtest  test0  0      pwl(0 {vdd} 200n {vdd} 200.08n 0)

rsae   sae0   sae    100
rbte   bte0   bte    100
rbteb  bteb0  bteb   100
rsal   sal0   sal    100
rbtl   btl0   btl    100
rbtlb  btlb0  btlb   100
rxbb   xbb0   xbb    100
rxbbb  xbbb0  xbbb   100
rxef   xef0   xef    100
rxlr   xlr0   xlr    100
rcti   cti0   cti    100
rctib  ctib0  ctib   100
rcts   cts0   cts    100
rctsb  ctsb0  ctsb   100
rtest  test0  test   100
rxlf   0      xlf    100
rxer   0      xer    100

* ------------------------------------------------------------------------------
* Integrator core
* ------------------------------------------------------------------------------

xcore  vdd 0 rxin vref out out ib_ota test vforce sae sal bte bteb btl btlb xbb
+      xbbb xef xlf xer xlr cti ctib cts ctsb core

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

* the plates and VCEN float at the start
.option rshunt=1e12

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
save v(out) v(vref)
tran 20p 380n

let v_start = -1e30
let v_final = -1e30
meas tran v_start find v(out) at=350n
meas tran v_final find v(out) at=374n
if v_start < -1e29 | v_final < -1e29
  echo "Error: output levels could not be measured"
  quit 1
end

let step = v_final - v_start
let band = 0.002*abs(step)
let error = abs(v(out) - v_final)
let t_settled = -1e30
meas tran t_settled when error=band cross=last from=351.5n to=374n
if t_settled < -1e29
  echo "Error: settling time could not be measured"
  quit 1
end

* VREF from just before the L channel tracks the ramp to the next sampling
let v_ref0 = -1e30
let v_ref_max = -1e30
let v_ref_min = -1e30
meas tran v_ref0 find v(vref) at=300n
meas tran v_ref_max max v(vref) from=300n to=380n
meas tran v_ref_min min v(vref) from=300n to=380n
if v_ref0 < -1e29 | v_ref_max < -1e29 | v_ref_min < -1e29
  echo "Error: VREF could not be measured"
  quit 1
end

let settle_ns = (t_settled - 351.5n)*1e9
let step_mv = step*1e3
let vref_v = v_ref0
let vref_dev_mv = max(v_ref_max - v_ref0, v_ref0 - v_ref_min)*1e3
echo "settle_ns = $&settle_ns"
echo "step_mv = $&step_mv"
echo "vref_v = $&vref_v"
echo "vref_dev_mv = $&vref_dev_mv"
.endc

.end
