* ------------------------------------------------------------------------------
* bias.spice  beta-multiplier reference with start-up and VREF
* ------------------------------------------------------------------------------

.subckt bias VDD VSS IB_OTA IB_VCO VREF

* ------------------------------------------------------------------------------
* Beta-multiplier core
* ------------------------------------------------------------------------------

* 2u/2u and 4 x 2u/2u: K = 4, long for low mismatch
xmn1  n1x    n1   VSS  VSS  sg13_lv_nmos w=2u  l=2u
xmn2  pgc    n1   rs   VSS  sg13_lv_nmos w=2u  l=2u m=4

* The NMOS output resistance is low at any length in this kit, so the drains
* of xmn1, xmn2 and the output copies are cascoded to one voltage below VCN.
* Without them the currents rose about 8% from 1.14 V to 1.26 V. The mirror
* gate n1 is taken above the cascode of xmn1, as in a wide-swing mirror.
* 4u/0.5u: at least 0.1 V across each at ss, 85 C, 1.14 V
xmn1c n1     vcn  n1x  VSS  sg13_lv_nmos w=4u  l=0.5u
xmn2c pg     vcn  pgc  VSS  sg13_lv_nmos w=4u  l=0.5u
* 45u/1u (11.7 kohm): 10 uA at tt
xr1   rs     VSS  VSS       rppd w=1u l=45u b=0
* 10u/10u PMOS in inversion, about 1.5 pF on rs: a whole-macro run whose
* time step stalled on the core ran through once rs had it
xcrs  VDD    rs   VDD  VDD  sg13_lv_pmos w=10u l=10u
* 8u/2u: about 0.6 V Vsg, long against supply sensitivity
xmp1  n1     pg   VDD  VDD  sg13_lv_pmos w=8u  l=2u
xmp2  pg     pg   VDD  VDD  sg13_lv_pmos w=8u  l=2u

* About 3 pF on n1 and pg slows the core well below the switching edges
* that couple in through the mirrors.
* 2 x 10u/10u: about 3 pF each
xcn1  VSS    n1   VSS  VSS  sg13_lv_nmos w=10u l=10u m=2
xcpg  VDD    pg   VDD  VDD  sg13_lv_pmos w=10u l=10u m=2

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

* 0.15u/10u: weak pull-up, well under 1 uA once running
xms1  su     VSS  VDD  VDD  sg13_lv_pmos w=0.15u l=10u
* 2u/2u: pulls su down once the core carries current
xms2  su     n1   VSS  VSS  sg13_lv_nmos w=2u  l=2u
* 1u/0.5u: injects from pg into n1 while su is high
xms3  pg     su   n1   VSS  sg13_lv_nmos w=1u  l=0.5u
* 2u/2u: about 60 fF, holds su through the mirror kicks
xcsu  VSS    su   VSS  VSS  sg13_lv_nmos w=2u  l=2u

* ------------------------------------------------------------------------------
* Cascode gate
* ------------------------------------------------------------------------------

* 8u/2u: 10 uA from the core
xmpcn vcn    pg   VDD  VDD  sg13_lv_pmos w=8u  l=2u
* 0.5u/1u: VCN 0.54 to 0.70 V over corners
xmcn  vcn    vcn  VSS  VSS  sg13_lv_nmos w=0.5u l=1u

* ------------------------------------------------------------------------------
* Reference outputs
* ------------------------------------------------------------------------------

* 2u/2u: 1:1 copies of xmn1, cascoded as xmn1
xmo1  o1     n1   VSS  VSS  sg13_lv_nmos w=2u  l=2u
xmo2  o2     n1   VSS  VSS  sg13_lv_nmos w=2u  l=2u
xmo1c IB_OTA vcn  o1   VSS  sg13_lv_nmos w=4u  l=0.5u
xmo2c IB_VCO vcn  o2   VSS  sg13_lv_nmos w=4u  l=0.5u

* ------------------------------------------------------------------------------
* VREF
* ------------------------------------------------------------------------------

* replica, VIN sits one follower Vgs above the reference diode
* 8u/2u: 10 uA from the core
xmpr  VIN    pg   VDD  VDD  sg13_lv_pmos w=8u  l=2u
* 4u/1u: matches xmf and xme in density and body bias
xmfr  VIN    VIN  VR   VSS  sg13_lv_nmos w=4u  l=1u
* 2u/1u: density chosen for the flattest VREF over corners
xmr   VR     VR   VSS  VSS  sg13_lv_nmos w=2u  l=1u

* Flipped follower with a push-pull output. xmf carries a fixed 10 uA, so
* VREF copies VR. xme is a plain follower beside it that idles at 100 uA and
* sources the transfer charge, and xms sinks xme's idle current and whatever
* the load pushes in.
* 8u/2u: 10 uA into X
xmpx  X      pg   VDD  VDD  sg13_lv_pmos w=8u  l=2u
xmf   X      VIN  VREF VSS  sg13_lv_nmos w=4u  l=1u
* 4u/1u: 110 uA at about 0.65 V Vgs, which keeps xmf saturated at ff_hot
xms   VREF   X    VSS  VSS  sg13_lv_nmos w=4u  l=1u
* 10 x 4u/1u: 100 uA idle, the density of xmf
xme   VDD    VIN  VREF VSS  sg13_lv_nmos w=4u  l=1u m=10

* The transfer returns (Cu/2)(VL - VE), up to 0.3 pC, through VREF within a
* few ns, so the decoupling holds VREF while the follower recovers it.
* 440 x 10u/10u: about 470 pF
xcd   VSS    VREF VSS  VSS  sg13_lv_nmos w=10u l=10u m=440

.ends bias

