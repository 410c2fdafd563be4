* ------------------------------------------------------------------------------
* alotrack.spice  timing-recovery macro top level
* ------------------------------------------------------------------------------

.subckt alotrack VDD VSS RXIN VTHP VTHN TEST VFORCE CLKREC DPOS DNEG VCO_OUT

* references
xbias VDD VSS ib_ota ib_vco vref bias

* sampler reference
* The sampler's top plates take up to 0.6 pC at each sampling instant. They
* get their own decoupling behind a resistor from VREF, so that charge stays
* off the quiet reference, and the two references never differ at DC.
* rppd 4u/4u: about 300 ohm with its contacts, 165 ns with the decoupling
xrvs  vref vrefs VSS rppd w=4u l=4u b=0
* 440 x 10u/10u: about 470 pF
xcvs  VSS vrefs VSS VSS sg13_lv_nmos w=10u l=10u m=440

* oscillator
xvco VDD VSS vctrl ib_vco p1 p2 VCO_OUT vco

* frame sequencer and switch drivers
xseq VDD VSS p1 p2 DPOS DNEG TEST sae sal bte bteb btl btlb xbb xbbb xef xlf xer xlr
+ cti ctib cts ctsb slck CLKREC sequencer

* integrator core, OUT and FB joined here
xcore VDD VSS RXIN vref vrefs vctrl vctrl ib_ota TEST VFORCE sae sal bte bteb btl btlb xbb xbbb
+ xef xlf xer xlr cti ctib cts ctsb core

* ternary slicer
xslicer VDD VSS RXIN VTHP VTHN slck DPOS DNEG slicer

* threshold decoupling
* 8 x 10u/10u: about 12 pF each in inversion, holds comparator kickback to about 3 mV
xcthp VSS VTHP VSS VSS sg13_lv_nmos w=10u l=10u m=8
xcthn VDD VTHN VDD VDD sg13_lv_pmos w=10u l=10u m=8

* estimated wire loads between blocks
cw_vctrl vctrl VSS 20f
cw_p1    p1    VSS 20f
cw_p2    p2    VSS 20f
cw_vref  vref  VSS 30f
cw_vrefs vrefs VSS 30f
cw_slck  slck  VSS 10f
cw_dpos  DPOS  VSS 10f
cw_dneg  DNEG  VSS 10f

.ends alotrack
