vco centre frequency and gain at forced control
* ------------------------------------------------------------------------------
* vco_gain.sp  VCO centre frequency and Kvco from forced levels
* ------------------------------------------------------------------------------

* The first two levels give the centre at 0.6 V and the gain across it. The
* last three are the lock bench's forced points, which must bracket the 20 MHz
* control with 0.1 V either side at every corner.
.param vlow=0.5 vhigh=0.7 vforce1=0.32 vforce2=0.6 vforce3=0.90 tseg=1.0u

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
vforce vfs 0 pwl(0 {vlow} {tseg} {vlow} {tseg + 20n} {vhigh} {2*tseg} {vhigh}
+                {2*tseg + 20n} {vforce1} {3*tseg} {vforce1} {3*tseg + 20n} {vforce2}
+                {4*tseg} {vforce2} {4*tseg + 20n} {vforce3})
rforce vfs vctrl 1k
* estimated wire load
cw    vctrl 0 20f
* integrator load, C1 of one unit with SUM held at VREF
cc1   vctrl vref 0.25p

* level values, carried to the control section as node voltages
vlo   nlo 0 {vlow}
vhi   nhi 0 {vhigh}
vf1   nf1 0 {vforce1}
vf2   nf2 0 {vforce2}
vf3   nf3 0 {vforce3}
vseg  nseg 0 {tseg}

* ------------------------------------------------------------------------------
* VCO
* ------------------------------------------------------------------------------
xvco  vdd 0 vctrl ibv p1 p2 vout vco
* sequencer inputs and wiring on each phase, about 30 fF in the macro
cp1   p1 0 30f
cp2   p2 0 30f
* estimated pin and counter load
co    vout 0 50f
.ic v(xvco.r1)=0

.tran 0.2n {5*tseg}
.save v(vout) v(vdd) v(nlo) v(nhi) v(nf1) v(nf2) v(nf3) v(nseg)

* ------------------------------------------------------------------------------
* Frequency at each level
* ------------------------------------------------------------------------------
* Ten periods each, from 0.25 us after the level is set, when the V-to-I loop
* and the ring have settled.
.control
set num_threads=1
run

let half = v(vdd)[0]/2
let seg = v(nseg)[0]
let level = vector(5)
let level[0] = v(nlo)[0]
let level[1] = v(nhi)[0]
let level[2] = v(nf1)[0]
let level[3] = v(nf2)[0]
let level[4] = v(nf3)[0]
let freq = vector(5)
let k = 0
while k < 5
  let t_first = -1
  let t_last = -1
  let t_start = k*seg + 0.25u
  meas tran t_first when v(vout)=$&half rise=1 td=$&t_start
  meas tran t_last when v(vout)=$&half rise=11 td=$&t_start
  if (t_first < 0) | (t_last < 0) | (t_last > (k + 1)*seg)
    echo "Error: VCO_OUT did not give ten periods at level $&k"
    quit 1
  end
  let freq[k] = 10/(t_last - t_first)
  let k = k + 1
end

* centre and gain across 0.6 V
let v_low = level[0]
let v_high = level[1]
let f_low = freq[0]
let f_high = freq[1]
let f_mhz = sqrt(f_low*f_high)/1e6
let kvco_mhz_per_v = f_mhz*ln(f_high/f_low)/(v_high - v_low)
let f_low_mhz = f_low/1e6
let f_high_mhz = f_high/1e6
echo "f_low_mhz = $&f_low_mhz"
echo "f_high_mhz = $&f_high_mhz"
echo "f_mhz = $&f_mhz"
echo "kvco_mhz_per_v = $&kvco_mhz_per_v"

* 20 MHz control and gain there, linear in ln f between the forced points
* around it, as the lock bench finds them
let f_force1_mhz = freq[2]/1e6
let f_force2_mhz = freq[3]/1e6
let f_force3_mhz = freq[4]/1e6
echo "f_force1_mhz = $&f_force1_mhz"
echo "f_force2_mhz = $&f_force2_mhz"
echo "f_force3_mhz = $&f_force3_mhz"
if (freq[2] > 20e6) | (freq[4] < 20e6) | (freq[3] <= freq[2]) | (freq[4] <= freq[3])
  echo "Error: the forced points do not bracket 20 MHz"
  quit 1
end
let lower = 2
if freq[3] <= 20e6
  let lower = 3
end
let upper = lower + 1
let slope = ln(freq[upper]/freq[lower])/(level[upper] - level[lower])
let vctrl_20mhz_v = level[lower] + ln(20e6/freq[lower])/slope
let kvco_20mhz_mhz_per_v = 20*slope
* model K/Kc per MHz/V of gain: 0.160 at 12.2 MHz/V
let k_over_kc = kvco_20mhz_mhz_per_v*0.160091/12.2
let margin_low_v = vctrl_20mhz_v - level[2]
let margin_high_v = level[4] - vctrl_20mhz_v
echo "vctrl_20mhz_v = $&vctrl_20mhz_v"
echo "kvco_20mhz_mhz_per_v = $&kvco_20mhz_mhz_per_v"
echo "k_over_kc = $&k_over_kc"
echo "margin_low_v = $&margin_low_v"
echo "margin_high_v = $&margin_high_v"
.endc
.end
