vco V-to-I loop stability
* ------------------------------------------------------------------------------
* vco_vi_loop.sp  V-to-I loop gain and phase margin
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supply, control and bias
* ------------------------------------------------------------------------------
.param vc=0.6
vdd   vdd 0 {vdd}
vsrc  vcs 0 dc {vc} ac 1
rsrc  vcs vctrl 10k
* estimated wire load
cw    vctrl 0 20f

xbias vdd 0 ibo ibv vref bias
* OTA reference input, estimated as its diode-connected PMOS
xmota ibo ibo vdd vdd sg13_lv_pmos w=4u l=2u
* estimated VREF load
cvr   vref 0 20f

* ------------------------------------------------------------------------------
* VCO
* ------------------------------------------------------------------------------
xvco  vdd 0 vctrl ibv p1 p2 vout vco
* estimated sequencer input and wire load on each phase
cp1   p1 0 220f
cp2   p2 0 220f
* estimated pin and counter load
co    vout 0 50f

* Hold the ring in one state so the small-signal point is a static one.
rstop xvco.r1 0 1k

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The loop is a unity-gain follower from VCTRL to x. Both inputs of the
* amplifier reach the output through the same differential path, so the loop
* gain is T = H / (1 - H) with H = v(x) / v(vctrl), to within the amplifier's
* common-mode rejection. The source resistor drops out because H is taken
* from the VCTRL pin itself.
.control
set num_threads=1
let pm_min = 1000
let ugf_at_min = 0
let points = 0
foreach v 0.25 0.6 0.95
  alterparam vc = $v
  reset
  ac dec 40 1k 10g
  let h = v(xvco.x)/v(vctrl)
  let rr = h/(1 - h)
  let rr_db = db(rr)
  let rr_ph = 180/pi*cph(rr)
  let fc = -1
  let ph_c = 1000
  meas ac fc when rr_db=0 fall=1
  meas ac ph_c find rr_ph at=fc
  meas ac dc_db find rr_db at=1e3
  let pm = 180 + ph_c
  echo "vctrl $v: dc gain $&dc_db dB, crossover $&fc Hz, margin $&pm deg"
  if (fc > 0) & (ph_c < 1000)
    if pm < pm_min
      let pm_min = pm
      let ugf_at_min = fc/1e6
    end
    let points = points + 1
  end
end
if points = 3
  echo "pm_deg = $&pm_min"
  echo "ugf_mhz = $&ugf_at_min"
end
.endc
.end
