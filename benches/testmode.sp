test mode frequency count against transient edges
* ------------------------------------------------------------------------------
* testmode.sp  forced VCO counted by the test-mode counter
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
vdd   vdd 0 {vdd}
xbias vdd 0 ibo ibv vref bias
* OTA reference input, estimated as its diode-connected PMOS
xmota ibo ibo vdd vdd sg13_lv_pmos w=4u l=2u
* estimated VREF load
cvr   vref 0 20f

* ------------------------------------------------------------------------------
* Forced control
* ------------------------------------------------------------------------------
* 1 kohm stands for the test-mode switch from the VFORCE pin.
vforce vfs 0 pwl(0 0.6 16.9u 0.6 16.95u 0.7)
rforce vfs vctrl 1k
* estimated wire load
cw    vctrl 0 20f
* estimated integrator load, C1 with SUM held at VREF
cc1   vctrl vref 0.5p

* ------------------------------------------------------------------------------
* VCO
* ------------------------------------------------------------------------------
xvco  vdd 0 vctrl ibv p1 p2 vout vco
* estimated sequencer input and wire load on each phase
cp1   p1 0 220f
cp2   p2 0 220f
* estimated pin and counter load
co    vout 0 50f
.ic v(xvco.r1)=0

* ------------------------------------------------------------------------------
* Tester signals
* ------------------------------------------------------------------------------
* REF_CLK rises at every multiple of 100 ns. Each START edge lies midway
* between two of them, so the window opens on the third REF_CLK edge after it.
vref_src rsrc 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rref     rsrc ref_clk 50
cref     ref_clk 0 1p
vrst     rstsrc 0 pwl(0 0 0.25u 0 0.252u {vdd})
rrst     rstsrc rst_n 50
crst     rst_n 0 1p
vstart   stsrc 0 pwl(0 0 1.05u 0 1.052u {vdd} 2.05u {vdd} 2.052u 0 17.45u 0 17.452u {vdd} 18.45u {vdd} 18.452u 0)
rstart   stsrc start 50
cstart   start 0 1p

* ------------------------------------------------------------------------------
* Counter through Icarus
* ------------------------------------------------------------------------------
.model counter d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vco_counter"]
.model to_logic  adc_bridge in_low=0.6 in_high=0.6
.model to_analog dac_bridge out_low=0 out_high=1.2 t_rise=0.2n t_fall=0.2n

abin  [rst_n ref_clk vout start] [rst_d ref_d vco_d start_d] to_logic
acnt  [rst_d ref_d vco_d start_d]
+     [q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 done_d] counter
about [q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 done_d]
+     [c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done] to_analog
* estimated tester load on the count outputs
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

.save v(vout) v(ref_clk) v(start) v(done) v(vctrl)
+     v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9)

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
set num_threads=1
tran 0.5n 33.35u

let half = 0.6
let window = 15u
let failed = 0
let f_count = vector(2)
let f_tran = vector(2)

let k = 0
while k < 2
  let index = k + 1

  * window edges from the tester's own signals
  let t_start = -1
  meas tran t_start when v(start)=half rise=$&index
  if t_start < 0
    echo "window $&index: no START edge"
    let failed = 1
    break
  end
  let t_open = -1
  meas tran t_open when v(ref_clk)=half rise=3 td=$&t_start
  if t_open < 0
    echo "window $&index: no REF_CLK edge after START"
    let failed = 1
    break
  end
  let t_close = t_open + window

  * counter result at DONE
  let t_done = -1
  meas tran t_done when v(done)=half rise=1 td=$&t_close
  if t_done < 0
    echo "window $&index: DONE did not rise"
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
      echo "window $&index: bit $&bit not read"
      let failed = 1
    end
    if level > half
      let count = count + 2^bit
    end
    let bit = bit + 1
  end
  let f_count[k] = count/window

  * VCO_OUT edges over the same window
  let t_first = -1
  let t_tenth = -1
  meas tran t_first when v(vout)=half rise=1 td=$&t_open
  meas tran t_tenth when v(vout)=half rise=11 td=$&t_open
  if (t_first < 0) | (t_tenth < 0)
    echo "window $&index: VCO_OUT does not run"
    let failed = 1
    break
  end
  let periods = floor((t_close - t_first)/((t_tenth - t_first)/10)) - 1
  let edge = periods + 1
  let t_last = -1
  meas tran t_last when v(vout)=half rise=$&edge td=$&t_open
  if (t_last < 0) | (t_last > t_close)
    echo "window $&index: last VCO_OUT edge not inside the window"
    let failed = 1
    break
  end
  let f_tran[k] = periods/(t_last - t_first)
  echo "window $&index: opens $&t_open s, count $&count, $&periods periods by edges"

  let k = k + 1
end

if failed > 0
  echo "testmode: a measurement failed"
  quit 1
end

let error_0v6 = 100*abs(f_count[0]/f_tran[0] - 1)
let error_0v7 = 100*abs(f_count[1]/f_tran[1] - 1)
let freq_error_pct = max(error_0v6, error_0v7)
let f_count_0v6_mhz = f_count[0]/1e6
let f_tran_0v6_mhz = f_tran[0]/1e6
let f_count_0v7_mhz = f_count[1]/1e6
let f_tran_0v7_mhz = f_tran[1]/1e6
* slope of ln f, taken at the free-running point of 0.6 V
let kvco_mhz_per_v = f_count_0v6_mhz*ln(f_count[1]/f_count[0])/0.1

echo "freq_error_pct = $&freq_error_pct"
echo "f_count_0v6_mhz = $&f_count_0v6_mhz"
echo "f_tran_0v6_mhz = $&f_tran_0v6_mhz"
echo "f_count_0v7_mhz = $&f_count_0v7_mhz"
echo "f_tran_0v7_mhz = $&f_tran_0v7_mhz"
echo "kvco_mhz_per_v = $&kvco_mhz_per_v"
.endc
.end
