bias start-up from a supply ramp
* ------------------------------------------------------------------------------
* startup.sp  bias start-up time after a supply ramp
* ------------------------------------------------------------------------------

.param ramp=10u
.param tdelay=0.2u
.param tend={tdelay + ramp + 5u}
* the supply passes 1.14 V on its ramp, or at its end at ss_cold
.param tcross={tdelay + ramp*min(1, 1.14/vdd)}

* ------------------------------------------------------------------------------
* Ramped copy
* ------------------------------------------------------------------------------
vsup  vsrc 0 pwl(0 0 {tdelay} 0 {tdelay + ramp} {vdd})
rsup  vsrc vdd 10
xbias vdd 0 ibo ibv vref bias
* sampler reference as in the top level
xrvs   vref vrefs 0 rppd w=4u l=4u b=0
xcvs   0 vrefs 0 0 sg13_lv_nmos w=10u l=10u m=440

* OTA reference input: its diode and the gates of its 25 mirror units
vmo   vdd ibo_m 0
xmota ibo ibo ibo_m vdd sg13_lv_pmos w=4u l=1u
xmotg 0   ibo vdd   vdd sg13_lv_pmos w=4u l=1u m=25
* VCO reference input: its diode and the quarter copy into the tail diode
vmv   vdd ibv_m 0
xmvco ibv ibv ibv_m vdd sg13_lv_pmos w=4u l=2u
xmvcp vnb ibv vdd   vdd sg13_lv_pmos w=1u l=2u
xmvnb vnb vnb 0     0   sg13_lv_nmos w=1u l=2u
xmvnt vdd vnb 0     0   sg13_lv_nmos w=1u l=2u
* estimated VREF and VREFS wire loads
cvr   vref 0 20f
cvs   vrefs 0 20f

* ------------------------------------------------------------------------------
* Reference copy with the supply up
* ------------------------------------------------------------------------------
vsupr vsrcr 0 {vdd}
rsupr vsrcr vddr 10
xbiasr vddr 0 ibor ibvr vrefr bias
* sampler reference as in the top level
xrvsr  vrefr vrefsr 0 rppd w=4u l=4u b=0
xcvsr  0 vrefsr 0 0 sg13_lv_nmos w=10u l=10u m=440
vmor  vddr ibor_m 0
xmotar ibor ibor ibor_m vddr sg13_lv_pmos w=4u l=1u
xmotgr 0    ibor vddr   vddr sg13_lv_pmos w=4u l=1u m=25
vmvr  vddr ibvr_m 0
xmvcor ibvr ibvr ibvr_m vddr sg13_lv_pmos w=4u l=2u
xmvcpr vnbr ibvr vddr   vddr sg13_lv_pmos w=1u l=2u
xmvnbr vnbr vnbr 0      0    sg13_lv_nmos w=1u l=2u
xmvntr vddr vnbr 0      0    sg13_lv_nmos w=1u l=2u
cvrr  vrefr 0 20f
cvsr  vrefsr 0 20f

* timing parameters, carried to the control section as node voltages
vtc   ntc  0 {tcross}
vte   nte  0 {tend}

.tran 10n {tend}
.save i(vmo) i(vmor) i(vmv) i(vmvr) v(vref) v(vrefr) v(vrefs) v(vrefsr) v(vdd) v(ntc) v(nte)

* ------------------------------------------------------------------------------
* Settling
* ------------------------------------------------------------------------------
.control
set num_threads=1
run

let tc = v(ntc)[0]
let tlast = v(nte)[0]
meas tran ib_work   avg i(vmor)  from=$&tc to=$&tlast
meas tran vref_work avg v(vrefr) from=$&tc to=$&tlast
meas tran vrefs_work avg v(vrefsr) from=$&tc to=$&tlast
meas tran ibv_work  avg i(vmvr)  from=$&tc to=$&tlast
meas tran ib_start  find i(vmor) at=0
let ibias_ua = ib_work*1e6
let vref_v = vref_work
let ib_start_ua = ib_start*1e6
echo "reference copy at its operating point: $&ib_start_ua uA"

* last time the ramped copy is outside 5% of the working value
let band = 0.05*ib_work
let err = abs(i(vmo) - ib_work)
let idx = length(time) - 1
let out_at = tc
while idx > 0
  if err[idx] > band
    let out_at = time[idx]
    break
  end
  let idx = idx - 1
end

* IB_VCO, read the same way
let vcband = 0.05*ibv_work
let vcerr = abs(i(vmv) - ibv_work)
let idx = length(time) - 1
let vcout_at = tc
while idx > 0
  if vcerr[idx] > vcband
    let vcout_at = time[idx]
    break
  end
  let idx = idx - 1
end

* VREF, whose decoupling is charged by its follower, within 5% too
let vband = 0.05*vref_work
let verr = abs(v(vref) - vref_work)
let idx = length(time) - 1
let vout_at = tc
while idx > 0
  if verr[idx] > vband
    let vout_at = time[idx]
    break
  end
  let idx = idx - 1
end

* the sampler reference behind its resistor and decoupling
let sband = 0.05*vrefs_work
let serr = abs(v(vrefs) - vrefs_work)
let idx = length(time) - 1
let sout_at = tc
while idx > 0
  if serr[idx] > sband
    let sout_at = time[idx]
    break
  end
  let idx = idx - 1
end

let ib_settle_us = (out_at - tc)*1e6
let ibv_settle_us = (vcout_at - tc)*1e6
let vref_settle_us = (vout_at - tc)*1e6
let vrefs_settle_us = (sout_at - tc)*1e6
if out_at < tc
  let ib_settle_us = 0
end
if vcout_at < tc
  let ibv_settle_us = 0
end
if vout_at < tc
  let vref_settle_us = 0
end
if sout_at < tc
  let vrefs_settle_us = 0
end
let settle_us = max(max(ib_settle_us, ibv_settle_us), max(vref_settle_us, vrefs_settle_us))
let ibv_ua = ibv_work*1e6
if (ibias_ua < 5) | (ibias_ua > 20) | (ibv_ua < 5) | (ibv_ua > 20)
  let settle_us = (tlast - tc)*1e6
end
echo "ibias_ua = $&ibias_ua"
echo "vref_v = $&vref_v"
let vrefs_v = vrefs_work
echo "vrefs_v = $&vrefs_v"
echo "ibv_ua = $&ibv_ua"
echo "ib_settle_us = $&ib_settle_us"
echo "ibv_settle_us = $&ibv_settle_us"
echo "vref_settle_us = $&vref_settle_us"
echo "vrefs_settle_us = $&vrefs_settle_us"
echo "settle_us = $&settle_us"
.endc
.end
