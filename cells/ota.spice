* ------------------------------------------------------------------------------
* ota.spice  two-stage Miller OTA with output enable
* ------------------------------------------------------------------------------

.subckt ota VDD VSS INP INM OUT EN ENB IBIAS

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* reference diode and mirrors, 4u/1u a unit
xmb    IBIAS IBIAS VDD   VDD  sg13_lv_pmos w=4u   l=1u
xmt    TAIL  IBIAS VDD   VDD  sg13_lv_pmos w=4u   l=1u   m=6
xm7    OUT   IBIAS SP    VDD  sg13_lv_pmos w=4u   l=1u   m=18
xm8    VCAS  IBIAS VDD   VDD  sg13_lv_pmos w=4u   l=1u

* cascode gate
xm9    VCAS  VCAS  VSS   VSS  sg13_lv_nmos w=1u   l=2u

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------

* Input pair bulk on its own source, for tail headroom with the inputs at
* 0.4 V and a 1.14 V supply.
xm1    D1    INM   TAIL  TAIL sg13_lv_pmos w=24u  l=0.6u
xm2    X     INP   TAIL  TAIL sg13_lv_pmos w=24u  l=0.6u
* 3.5u/1u: current density near that of xm6, for a systematic offset
* under 3 mV over corners
xm3    D1    D1    VSS   VSS  sg13_lv_nmos w=3.5u l=1u
xm4    X     D1    VSS   VSS  sg13_lv_nmos w=3.5u l=1u

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------

* The NMOS has an Early voltage of only a few volts at any length here, so
* the driver is cascoded to reach 60 dB.
xm6    C6    X     SN    VSS  sg13_lv_nmos w=3u   l=0.4u m=7
xm6c   OUT   VCAS  C6    VSS  sg13_lv_nmos w=16u  l=0.3u

* enable, open with EN low so that OUT can be forced
xmen   SN    EN    VSS   VSS  sg13_lv_nmos w=10u  l=0.13u
xmenb  SP    ENB   VDD   VDD  sg13_lv_pmos w=20u  l=0.13u

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------

* Cc 0.25 pF for 85 MHz crossover at ss_cold, where the bias gives only
* 7 uA. Rz about 4.5 kohm, well above 1/gm of the driver, puts the zero in
* the left half-plane near the output pole and keeps 63 deg at ff_hot.
xrz    X     Z     VSS   rsil w=0.5u l=320u
xcc    Z     OUT   cap_cmim w=13u l=13u

.ends ota
