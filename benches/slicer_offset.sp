slicer comparator input offset
* ------------------------------------------------------------------------------
* slicer_offset.sp  input offset of the two slicer comparators
* ------------------------------------------------------------------------------

* received mark peak at the null, line common mode
.param peak=0.329 cm=0.6
* trial inputs against each threshold, set by the search
.param dx_pos=0 dx_neg=0

* ------------------------------------------------------------------------------
* Supply, thresholds and inputs
* ------------------------------------------------------------------------------
vdd   vdd  0 {vdd}
vthp  vthp 0 {cm + peak/2}
vthn  vthn 0 {cm - peak/2}

* One line copy a comparator, so both searches share the runs. 450 ohm and
* 1 pF stand for the line and the samplers on RXIN. The kickback of the
* comparator moves RXIN and not the stiff thresholds, which is about 3 mV of
* the offset at tt.
vrxp  rxp0 0    {cm + peak/2 + dx_pos}
rrxp  rxp0 rxp  450
crxp  rxp  0    1p
vrxn  rxn0 0    {cm - peak/2 - dx_neg}
rrxn  rxn0 rxn  450
crxn  rxn  0    1p

* ------------------------------------------------------------------------------
* Comparators, wired as in the slicer
* ------------------------------------------------------------------------------
* frame-centre clock at 10 MHz from a sequencer driver
vclk  clk0 0    pulse(0 {vdd} 20n 0.2n 0.2n 50n 100n)
rclk  clk0 clk  300

xpos  vdd 0 rxp  vthp clk dpos dposn strongarm
xneg  vdd 0 vthn rxn  clk dneg dnegn strongarm

* estimated sequencer inputs and wiring
cdpos dpos  0 20f
cdneg dneg  0 20f
cdpn  dposn 0 5f
cdnn  dnegn 0 5f

* ------------------------------------------------------------------------------
* Offset search
* ------------------------------------------------------------------------------
* Each trial runs two clock cycles at one input and reads the second decision,
* so the latch has left its start-up state. The offset is the input, referred
* as INP - INM, at which the decision flips. reset keeps the sample's mismatch.
.control
set num_threads=1
save v(dpos) v(dneg)

let lo = vector(2)*0 - 0.06
let hi = vector(2)*0 + 0.06
let failed = 0
let half_peak_mv = vector(2)

* bracket
foreach edge -0.06 0.06
  alterparam dx_pos = $edge
  alterparam dx_neg = $edge
  reset
  tran 0.1n 168n
  let half = v(vdd)[0]/2
  let half_peak_mv[0] = 1e3*(v(vthp)[0] - v(vthn)[0])/2
  meas tran d_pos find v(dpos) at=165n
  meas tran d_neg find v(dneg) at=165n
  let expected = $edge gt 0
  if (abs((d_pos > half) - expected) > 0) | (abs((d_neg > half) - expected) > 0)
    let failed = 1
  end
  destroy all
end
if failed > 0
  echo "Error: an offset lies outside +/-60 mV"
  quit 1
end

* bisection to 30 uV
let step = 0
while step < 12
  let mid = (lo + hi)/2
  let trial_pos = mid[0]
  let trial_neg = mid[1]
  alterparam dx_pos = $&trial_pos
  alterparam dx_neg = $&trial_neg
  reset
  tran 0.1n 168n
  let half = v(vdd)[0]/2
  meas tran d_pos find v(dpos) at=165n
  meas tran d_neg find v(dneg) at=165n
  if d_pos > half
    let hi[0] = mid[0]
  else
    let lo[0] = mid[0]
  end
  if d_neg > half
    let hi[1] = mid[1]
  else
    let lo[1] = mid[1]
  end
  destroy all
  let step = step + 1
end

let offset_pos_mv = 1e3*(lo[0] + hi[0])/2
let offset_neg_mv = 1e3*(lo[1] + hi[1])/2
let offset_mv = max(abs(offset_pos_mv), abs(offset_neg_mv))
let eye_margin_pct = 100*offset_mv/half_peak_mv[0]
echo "offset_pos_mv = $&offset_pos_mv"
echo "offset_neg_mv = $&offset_neg_mv"
echo "offset_mv = $&offset_mv"
echo "eye_margin_pct = $&eye_margin_pct"
.endc
.end
