vco centre frequency and gain at forced control
* ------------------------------------------------------------------------------
* vco_gain.sp  VCO centre frequency and Kvco from two forced levels
* ------------------------------------------------------------------------------

.param vlow=0.5 vhigh=0.7 tstep=1.2u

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
vforce vfs 0 pwl(0 {vlow} {tstep} {vlow} {tstep + 50n} {vhigh})
rforce vfs vctrl 1k
* estimated wire load
cw    vctrl 0 20f
* integrator load, C1 of one unit with SUM held at VREF
cc1   vctrl vref 0.25p

* level values, carried to the control section as node voltages
vlo   nlo 0 {vlow}
vhi   nhi 0 {vhigh}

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

.tran 0.2n 2.3u
.save v(vout) v(vdd) v(nlo) v(nhi)

* ------------------------------------------------------------------------------
* Frequency at each level
* ------------------------------------------------------------------------------
* Ten periods each, from 0.3 us after start-up and after the step, when the
* V-to-I loop and the ring have settled.
.control
set num_threads=1
run

let half = v(vdd)[0]/2
let v_low = v(nlo)[0]
let v_high = v(nhi)[0]
let t_a = -1
let t_b = -1
let t_c = -1
let t_d = -1
meas tran t_a when v(vout)=$&half rise=1 td=0.3u
meas tran t_b when v(vout)=$&half rise=11 td=0.3u
meas tran t_c when v(vout)=$&half rise=1 td=1.5u
meas tran t_d when v(vout)=$&half rise=11 td=1.5u
if (t_a < 0) | (t_b < 0) | (t_c < 0) | (t_d < 0) | (t_b > 1.2u)
  echo "Error: VCO_OUT did not give ten periods at each level"
  quit 1
end

let f_low = 10/(t_b - t_a)
let f_high = 10/(t_d - t_c)
let f_mhz = sqrt(f_low*f_high)/1e6
let kvco_mhz_per_v = f_mhz*ln(f_high/f_low)/(v_high - v_low)
let k_over_kc_scale = kvco_mhz_per_v/12.2
let f_low_mhz = f_low/1e6
let f_high_mhz = f_high/1e6
echo "f_low_mhz = $&f_low_mhz"
echo "f_high_mhz = $&f_high_mhz"
echo "f_mhz = $&f_mhz"
echo "kvco_mhz_per_v = $&kvco_mhz_per_v"
echo "k_over_kc_scale = $&k_over_kc_scale"
.endc
.end
