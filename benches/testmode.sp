test mode count of the whole macro against its frequency after release
* ------------------------------------------------------------------------------
* testmode.sp  forced macro counted, then released onto a quiet line
* ------------------------------------------------------------------------------

.include $ROOT/cells/slicer.spice
.include $ROOT/cells/alotrack.spice

.options method=trap reltol=1e-3 itl4=100 abstol=1e-10 vntol=1e-5 xtrtol=7

* ngspice cuts trtol to 1 when XSPICE devices are present, which nearly
* doubles the run time. xtrtol keeps the 7 of the other whole-macro runs,
* whose edge scatter averages out over the window.

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* The counter window is 150 REF_CLK cycles. The tester's reference runs at
* 20 MHz here and not at 10 MHz, which halves the window to 7.5 us and the
* run time, and leaves a resolution of one count in about 150 (0.67%).
* START edges lie midway between REF_CLK edges for any tref that divides
* 50 ns.
.param tref=50n
.param window={150*tref}
.param tstart1={1.2u + tref/2}
.param trelease1={tstart1 + 3*tref + window + 0.25u}
.param tforce2={trelease1 + 0.6u}
.param tstart2={tstart1 + 153*tref + 1.6u}
.param trelease2={tstart2 + 3*tref + window + 0.25u}
.param tlow={trelease2 + 0.6u}
.param thigh={tlow + 0.35u}
.param tend={thigh + 0.35u}

* timing for the control section
.csparam window={window}
.csparam t_release1={trelease1}
.csparam t_release2={trelease2}
.csparam t_high={thigh}
.csparam t_end={tend}

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------
* The supply ramps up from zero because the operating point of the full
* supply failed at ss_cold with the counter in the deck.
vsupply vdd 0 pwl(0 0 0.1u {vdd})
xdut vdd 0 rxin vthp vthn test vforce clkrec dpos dneg vco_out alotrack

.include $ROOT/benches/quiet_line.inc

* ------------------------------------------------------------------------------
* Tester drivers
* ------------------------------------------------------------------------------
* 50 ohm drivers with 2 pF of pad, ESD and wiring on each pin
vtest   test_src 0 pwl(0 {vdd} {trelease1} {vdd} {trelease1 + 1n} 0 {tforce2} 0
+                      {tforce2 + 1n} {vdd} {trelease2} {vdd} {trelease2 + 1n} 0
+                      {tlow} 0 {tlow + 1n} {vdd})
rtest   test_src test 50
ctest   test 0 2p
vforce  force_src 0 pwl(0 0.6 {tforce2 + 10n} 0.6 {tforce2 + 20n} 0.7
+                       {tlow + 10n} 0.7 {tlow + 20n} 0.25 {thigh} 0.25 {thigh + 10n} 0.95)
rforce  force_src vforce 50
cforce  vforce 0 2p

* reference clock, reset and start
vref_src ref_src 0 pulse(0 {vdd} 0 1n 1n {tref/2 - 1n} {tref})
rref     ref_src ref_clk 50
cref     ref_clk 0 1p
vrst     rstsrc 0 pwl(0 0 0.25u 0 0.252u {vdd})
rrst     rstsrc rst_n 50
crst     rst_n 0 1p
vstart   stsrc 0 pwl(0 0 {tstart1} 0 {tstart1 + 2n} {vdd} {tstart1 + 1u} {vdd}
+                    {tstart1 + 1.002u} 0 {tstart2} 0 {tstart2 + 2n} {vdd}
+                    {tstart2 + 1u} {vdd} {tstart2 + 1.002u} 0)
rstart   stsrc start 50
cstart   start 0 1p

* ------------------------------------------------------------------------------
* Counter through Icarus
* ------------------------------------------------------------------------------
.model counter d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vco_counter"]
.model to_logic  adc_bridge in_low=0.6 in_high=0.6
.model to_analog dac_bridge out_low=0 out_high=1.2 t_rise=0.2n t_fall=0.2n

abin  [rst_n ref_clk vco_out start] [rst_d ref_d vco_d start_d] to_logic
acnt  [rst_d ref_d vco_d start_d]
+     [q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 done_d] counter
about [q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 done_d]
+     [c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done] to_analog
rl0 c0 0 100k
rl1 c1 0 100k
rl2 c2 0 100k
rl3 c3 0 100k
rl4 c4 0 100k
rl5 c5 0 100k
rl6 c6 0 100k
rl7 c7 0 100k
rl8 c8 0 100k
rl9 c9 0 100k
rld done 0 100k

.save v(vco_out) v(ref_clk) v(start) v(done) v(vforce) v(xdut.vctrl) v(xdut.xcore.vcen)
+     v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9)

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
set num_threads=1
let t_release = vector(2)
let t_release[0] = t_release1
let t_release[1] = t_release2
tran 0.2n $&t_end

let half = 0.6
let failed = 0
let f_count = vector(2)
let f_free = vector(2)
let f_edges = vector(2)
let kick = vector(2)

let k = 0
while k < 2
  let index = k + 1
  let t_free = t_release[k]

  * window edges from the tester's own signals
  let t_start = -1
  meas tran t_start when v(start)=half rise=$&index
  if t_start < 0
    echo "phase $&index: no START edge"
    let failed = 1
    break
  end
  let t_open = -1
  meas tran t_open when v(ref_clk)=half rise=3 td=$&t_start
  if t_open < 0
    echo "phase $&index: no REF_CLK edge after START"
    let failed = 1
    break
  end
  let t_close = t_open + window

  * count read at DONE
  let t_done = -1
  meas tran t_done when v(done)=half rise=1 td=$&t_close
  if t_done < 0
    echo "phase $&index: DONE did not rise"
    let failed = 1
    break
  end
  let t_read = t_done + 20n
  let count = 0
  let bit = 0
  while bit < 10
    let level = -1
    meas tran level find v(c$&bit) at=$&t_read
    if level < 0
      echo "phase $&index: bit $&bit not read"
      let failed = 1
    end
    if level > half
      let count = count + 2^bit
    end
    let bit = bit + 1
  end
  let f_count[k] = count/window

  * forced frequency from VCO_OUT edges inside the same window
  let last = count - 2
  let t_edge = -1
  let t_late = -1
  meas tran t_edge when v(vco_out)=half rise=1 td=$&t_open
  meas tran t_late when v(vco_out)=half rise=$&last td=$&t_open
  if (t_edge < 0) | (t_late < 0) | (t_late > t_close)
    echo "phase $&index: VCO_OUT edges not read in the window"
    let failed = 1
    break
  end
  let f_edges[k] = (last - 1)/(t_late - t_edge)

  * free-running over eight periods from 50 ns after release
  let t_settled = t_free + 50n
  let t_first = -1
  let t_ninth = -1
  meas tran t_first when v(vco_out)=half rise=1 td=$&t_settled
  meas tran t_ninth when v(vco_out)=half rise=9 td=$&t_settled
  if (t_first < 0) | (t_ninth < 0) | (t_ninth > t_free + 0.58u)
    echo "phase $&index: VCO_OUT does not run after release"
    let failed = 1
    break
  end
  let f_free[k] = 8/(t_ninth - t_first)

  * control moved by the release itself
  let t_before = t_free - 20n
  let v_held = -1
  let v_free = -1
  meas tran v_held find v(xdut.vctrl) at=$&t_before
  meas tran v_free find v(xdut.vctrl) at=$&t_ninth
  if (v_held < 0) | (v_free < 0)
    echo "phase $&index: VCTRL not read"
    let failed = 1
    break
  end
  let kick[k] = 1000*(v_free - v_held)
  echo "phase $&index: window opens $&t_open s, count $&count, free-running from $&t_first s"

  let k = k + 1
end

* force path at both ends of the control range
let follow = vector(4)
let t_read = vector(4)
let t_read[0] = t_release1 - 20n
let t_read[1] = t_release2 - 20n
let t_read[2] = t_high - 20n
let t_read[3] = t_end - 20n
let k = 0
while k < 4
  let t_at = t_read[k]
  let v_pin = -1
  let v_control = -1
  let v_centre = -1
  meas tran v_pin find v(vforce) at=$&t_at
  meas tran v_control find v(xdut.vctrl) at=$&t_at
  meas tran v_centre find v(xdut.xcore.vcen) at=$&t_at
  if (v_pin < 0) | (v_control < 0) | (v_centre < 0)
    echo "force check $&k: not read"
    let failed = 1
    break
  end
  let follow[k] = 1000*abs(v_control - v_pin)
  if abs(v_centre - v_pin) > abs(v_control - v_pin)
    let follow[k] = 1000*abs(v_centre - v_pin)
  end
  let k = k + 1
end

if failed > 0
  echo "testmode: a measurement failed"
  quit 1
end

let errors = 100*abs(f_count/f_free - 1)
let freq_error_pct = vecmax(errors)
let error_0v6_pct = errors[0]
let error_0v7_pct = errors[1]
* the same comparison without the count's resolution
let edge_error_pct = vecmax(100*abs(f_edges/f_free - 1))
let f_count_0v6_mhz = f_count[0]/1e6
let f_free_0v6_mhz = f_free[0]/1e6
let f_count_0v7_mhz = f_count[1]/1e6
let f_free_0v7_mhz = f_free[1]/1e6
let release_kick_0v6_mv = kick[0]
let release_kick_0v7_mv = kick[1]
* slope of ln f, taken at the free-running point of 0.6 V
let kvco_mhz_per_v = f_count_0v6_mhz*ln(f_count[1]/f_count[0])/0.1
let force_follow_0v25_mv = follow[2]
let force_follow_0v95_mv = follow[3]
let force_follow_mv = vecmax(follow)

echo "freq_error_pct = $&freq_error_pct"
echo "error_0v6_pct = $&error_0v6_pct"
echo "error_0v7_pct = $&error_0v7_pct"
echo "edge_error_pct = $&edge_error_pct"
echo "f_count_0v6_mhz = $&f_count_0v6_mhz"
echo "f_free_0v6_mhz = $&f_free_0v6_mhz"
echo "f_count_0v7_mhz = $&f_count_0v7_mhz"
echo "f_free_0v7_mhz = $&f_free_0v7_mhz"
echo "release_kick_0v6_mv = $&release_kick_0v6_mv"
echo "release_kick_0v7_mv = $&release_kick_0v7_mv"
echo "kvco_mhz_per_v = $&kvco_mhz_per_v"
echo "force_follow_0v25_mv = $&force_follow_0v25_mv"
echo "force_follow_0v95_mv = $&force_follow_0v95_mv"
echo "force_follow_mv = $&force_follow_mv"
.endc
.end
