transfer  integrator output step per mark with equal samples
* ------------------------------------------------------------------------------
* transfer.sp  integrator output step per mark with equal samples
* ------------------------------------------------------------------------------

.include cells/integrator.spice

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

vdd    vdd    0      {vdd}

xbias  vdd 0 ib_ota ib_vco vref bias

* ------------------------------------------------------------------------------
* Line input and force
* ------------------------------------------------------------------------------

* 0.87 V for the first two cases, 0.33 V for the last two
vrx    rx0    0      pwl(0 0.87 1000n 0.87 1020n 0.33)
rrx    rx0    rxin   450
vforce vforce 0      0.6

* ------------------------------------------------------------------------------
* Switch phases
* ------------------------------------------------------------------------------

* Four cases of 500 ns: preset by TEST until 200 ns, then one mark in H3 of
* the frame at 300 ns, positive in cases 0 and 2 and negative in 1 and 3.
* Frames are 100 ns with 1 ns gaps, edges are 80 ps into 100 ohm.
.param tr=80p
vsae   sae0   0      pulse(0 {vdd} 75.46n  {tr} {tr} 23.92n 100n)
vbte   bte0   0      pulse(0 {vdd} 75.46n  {tr} {tr} 24.92n 100n)
vbteb  bteb0  0      pulse({vdd} 0 75.46n  {tr} {tr} 24.92n 100n)
vsal   sal0   0      pulse(0 {vdd} 75.46n  {tr} {tr} 73.92n 100n)
vbtl   btl0   0      pulse(0 {vdd} 75.46n  {tr} {tr} 74.92n 100n)
vbtlb  btlb0  0      pulse({vdd} 0 75.46n  {tr} {tr} 74.92n 100n)
vxbb   xbb0   0      pulse(0 {vdd} 351.46n {tr} {tr} 22.92n 500n)
vxbbb  xbbb0  0      pulse({vdd} 0 351.46n {tr} {tr} 22.92n 500n)
vcti   cti0   0      pulse(0 {vdd} 351.46n {tr} {tr} 22.92n 500n)
vctib  ctib0  0      pulse({vdd} 0 351.46n {tr} {tr} 22.92n 500n)
vxef   xef0   0      pulse(0 {vdd} 351.46n {tr} {tr} 22.92n 1000n)
vxlr   xlr0   0      pulse(0 {vdd} 351.46n {tr} {tr} 22.92n 1000n)
vxlf   xlf0   0      pulse(0 {vdd} 851.46n {tr} {tr} 22.92n 1000n)
vxer   xer0   0      pulse(0 {vdd} 851.46n {tr} {tr} 22.92n 1000n)
vtest  test0  0      pulse({vdd} 0 199.96n {tr} {tr} 299.92n 500n)
vcts   cts0   0      pwl(0 {vdd} 199.96n {vdd} 200.04n 0 375.46n 0 375.54n {vdd}
+                        399.46n {vdd} 399.54n 0 499.96n 0 500.04n {vdd}
+                        699.96n {vdd} 700.04n 0 875.46n 0 875.54n {vdd}
+                        899.46n {vdd} 899.54n 0 999.96n 0 1000.04n {vdd}
+                        1199.96n {vdd} 1200.04n 0 1375.46n 0 1375.54n {vdd}
+                        1399.46n {vdd} 1399.54n 0 1499.96n 0 1500.04n {vdd}
+                        1699.96n {vdd} 1700.04n 0 1875.46n 0 1875.54n {vdd}
+                        1899.46n {vdd} 1899.54n 0)
vctsb  ctsb0  0      pwl(0 0 199.96n 0 200.04n {vdd} 375.46n {vdd} 375.54n 0
+                        399.46n 0 399.54n {vdd} 499.96n {vdd} 500.04n 0
+                        699.96n 0 700.04n {vdd} 875.46n {vdd} 875.54n 0
+                        899.46n 0 899.54n {vdd} 999.96n {vdd} 1000.04n 0
+                        1199.96n 0 1200.04n {vdd} 1375.46n {vdd} 1375.54n 0
+                        1399.46n 0 1399.54n {vdd} 1499.96n {vdd} 1500.04n 0
+                        1699.96n 0 1700.04n {vdd} 1875.46n {vdd} 1875.54n 0
+                        1899.46n 0 1899.54n {vdd})

rsae   sae0   sae    100
rbte   bte0   bte    100
rbteb  bteb0  bteb   100
rsal   sal0   sal    100
rbtl   btl0   btl    100
rbtlb  btlb0  btlb   100
rxbb   xbb0   xbb    100
rxbbb  xbbb0  xbbb   100
rcti   cti0   cti    100
rctib  ctib0  ctib   100
rxef   xef0   xef    100
rxlr   xlr0   xlr    100
rxlf   xlf0   xlf    100
rxer   xer0   xer    100
rtest  test0  test   100
rcts   cts0   cts    100
rctsb  ctsb0  ctsb   100

* ------------------------------------------------------------------------------
* Integrator core
* ------------------------------------------------------------------------------

xth    vdd 0 rxin vref te tl sae sal bte bteb btl btlb xbb xbbb track_hold
xint   vdd 0 vref te tl out out xef xlf xer xlr cti ctib cts ctsb test vforce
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

* the plates float at the start
.option rshunt=1e12

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
save v(out)
tran 50p 1950n

* OUT 2 ns before the mark and one frame later
let before = vector(4)
let after = vector(4)
let k = 0
while k < 4
  let t_before = 500n*k + 349n
  let t_after = 500n*k + 449n
  let v_before = -1e30
  let v_after = -1e30
  meas tran v_before find v(out) at=$&t_before
  meas tran v_after find v(out) at=$&t_after
  if v_before < -1e29 | v_after < -1e29
    echo "Error: output level of case $&k could not be measured"
    quit 1
  end
  let before[k] = v_before
  let after[k] = v_after
  let k = k + 1
end

let step_mv = (after - before)*1e3
let step_pos_0v87_mv = step_mv[0]
let step_neg_0v87_mv = step_mv[1]
let step_pos_0v33_mv = step_mv[2]
let step_neg_0v33_mv = step_mv[3]
echo "step_pos_0v87_mv = $&step_pos_0v87_mv"
echo "step_neg_0v87_mv = $&step_neg_0v87_mv"
echo "step_pos_0v33_mv = $&step_pos_0v33_mv"
echo "step_neg_0v33_mv = $&step_neg_0v33_mv"
.endc

.end
