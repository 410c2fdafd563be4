vref buffer loop gain
* ------------------------------------------------------------------------------
* vref_loop.sp  VREF buffer loop gain and phase margin
* ------------------------------------------------------------------------------

.param gm_xms=0

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
vdd   vdd 0 {vdd}
xbias vdd 0 ibo ibv vref bias
* sampler reference as in the top level
xrvs   vref vrefs 0 rppd w=4u l=4u b=0
xcvs   0 vrefs 0 0 sg13_lv_nmos w=10u l=10u m=440

* OTA and VCO reference inputs, diode-connected PMOS as in those blocks
xmota ibo ibo vdd vdd sg13_lv_pmos w=4u l=2u
xmvco ibv ibv vdd vdd sg13_lv_pmos w=4u l=2u

* ------------------------------------------------------------------------------
* Estimated macro load on VREF
* ------------------------------------------------------------------------------
* both Cu tracking in H4 on the sampler reference, through their switches
* and the line
rcu   vrefs cu 700
ccu   cu   0  2p
* CT sharing onto Ccen in H4, through xcsb
rct   vref ct 2k
cct   ct   0  1.5p
* OTA gate, transfer and hold switch junctions, wiring
cpar  vref 0  0.3p

* ------------------------------------------------------------------------------
* Loop cut
* ------------------------------------------------------------------------------
* X and the gate of xms are one net inside the cell, so the loop is cut at the
* transconductance of xms instead. A VCCS takes gm v(X) back out of VREF, and a
* test current of gm stands for 1 V on the cut gate, so T = -v(X). The sense
* path blocks DC and leaves the operating point alone. gm is read from the
* operating point before the AC run.
esense xsense 0     xbias.x 0 1
cblock xsense xac   1
rblock xac    0     1
gcut   0      vref  xac 0 {gm_xms}
itest  vref   0     dc 0 ac {gm_xms}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(xbias.x) v(vref)

op
let vref_v = v(vref)
let gm_op = @n.xbias.xms.nsg13_lv_nmos[gm]
echo "vref_v = $&vref_v"
if gm_op <= 0
  echo "Error: no transconductance read for xms"
  quit 1
end
set gm_value = "$&gm_op"
alterparam gm_xms = $gm_value
reset

ac dec 40 100 10g
let t = -v(xbias.x)
let t_db = db(t)
let t_ph = 180/pi*cph(t)
let fc = -1
let ph_c = 1000
let dc_db = -1000
meas ac dc_db find t_db at=1e3
meas ac fc when t_db=0 fall=1
meas ac ph_c find t_ph at=fc
if (fc < 0) | (ph_c > 999) | (dc_db < -999)
  echo "Error: the loop gain has no crossover"
  quit 1
end

let pm_deg = 180 + ph_c
let ugf_mhz = fc/1e6
echo "dc_gain_db = $&dc_db"
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
