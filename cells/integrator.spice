* ------------------------------------------------------------------------------
* integrator.spice  switched-capacitor integrator core with test preset
* ------------------------------------------------------------------------------

.subckt integrator VDD VSS VREF TE TL OUT FB XEF XLF XER XLR CTI CTIB CTS CTSB
+ TEST VFORCE IB_OTA

* ------------------------------------------------------------------------------
* Amplifier and integrating capacitor
* ------------------------------------------------------------------------------

xota   VDD   VSS   VREF  SUM   OUT   EN    ENB   IB_OTA  ota

* C1, 0.5 pF, top plate on the summing node
xc1    SUM   FB    cap_cmim w=18.2u l=18.2u

* ------------------------------------------------------------------------------
* Transfer switches
* ------------------------------------------------------------------------------

* Two fingers with the shared drain on SUM, which halves its junction.
xsef   SUM   XEF   TE    VSS  sg13_lv_nmos w=6u  l=0.13u ng=2
xslf   SUM   XLF   TL    VSS  sg13_lv_nmos w=6u  l=0.13u ng=2
xser   TE    XER   VREF  VSS  sg13_lv_nmos w=6u  l=0.13u ng=2
xslr   TL    XLR   VREF  VSS  sg13_lv_nmos w=6u  l=0.13u ng=2

* ------------------------------------------------------------------------------
* Termination capacitor
* ------------------------------------------------------------------------------

* CT, two 0.5 pF units, top plate on CTB
xct1   CTB   CTA   cap_cmim w=18.2u l=18.2u
xct2   CTB   CTA   cap_cmim w=18.2u l=18.2u

* across C1
* The PMOS wells sit on FB and VCEN, which CTA never strays far from, because
* with the well on VDD the body effect leaves the gate nearly off around
* 0.6 V at ss_cold. Half-size dummies on the capacitor side and on SUM take
* back the channel charge, which would otherwise land on C1 at every mark.
xctin  CTA   CTI   FB    VSS  sg13_lv_nmos w=8u  l=0.13u
xctip  CTA   CTIB  FB    FB   sg13_lv_pmos w=16u l=0.13u
xctb   SUM   CTI   CTB   VSS  sg13_lv_nmos w=4u  l=0.13u ng=2
xctind CTA   CTIB  CTA   VSS  sg13_lv_nmos w=4u  l=0.13u
xctipd CTA   CTI   CTA   FB   sg13_lv_pmos w=8u  l=0.13u
xctbd  SUM   CTIB  SUM   VSS  sg13_lv_nmos w=2u  l=0.13u

* charge sharing with Ccen
xcsn   CTA   CTS   VCEN  VSS  sg13_lv_nmos w=4u  l=0.13u
xcsp   CTA   CTSB  VCEN  VCEN sg13_lv_pmos w=8u  l=0.13u
xcsb   CTB   CTS   VREF  VSS  sg13_lv_nmos w=2u  l=0.13u
xcsnd  CTA   CTSB  CTA   VSS  sg13_lv_nmos w=2u  l=0.13u
xcspd  CTA   CTS   CTA   VCEN sg13_lv_pmos w=4u  l=0.13u
xcsbd  CTB   CTSB  CTB   VSS  sg13_lv_nmos w=1u  l=0.13u

* Ccen, 16 pF as four 4 pF units
* MIM and not MOS: an NMOS gate at 0.6 V leaks about 5 nA/pF at ff_hot,
* which would move VCEN by tens of mV in 10 us
xcen1  VCEN  VSS   cap_cmim w=51.58u l=51.58u
xcen2  VCEN  VSS   cap_cmim w=51.58u l=51.58u
xcen3  VCEN  VSS   cap_cmim w=51.58u l=51.58u
xcen4  VCEN  VSS   cap_cmim w=51.58u l=51.58u

* ------------------------------------------------------------------------------
* Test preset
* ------------------------------------------------------------------------------

* On release the summing node is let go first (T2), the output stage is
* enabled next (ENB, EN), and OUT and VCEN are let go last (T7, T8), so C1
* keeps the forced charge and the amplifier is running before the loop closes.
xi1n   T1    TEST  VSS   VSS  sg13_lv_nmos w=0.5u l=2u
xi1p   T1    TEST  VDD   VDD  sg13_lv_pmos w=1u   l=2u
xi2n   T2    T1    VSS   VSS  sg13_lv_nmos w=0.5u l=2u
xi2p   T2    T1    VDD   VDD  sg13_lv_pmos w=1u   l=2u
xi3n   T3    T2    VSS   VSS  sg13_lv_nmos w=0.5u l=2u
xi3p   T3    T2    VDD   VDD  sg13_lv_pmos w=1u   l=2u
xi4n   ENB   T3    VSS   VSS  sg13_lv_nmos w=0.5u l=2u
xi4p   ENB   T3    VDD   VDD  sg13_lv_pmos w=1u   l=2u
xi5n   EN    ENB   VSS   VSS  sg13_lv_nmos w=0.5u l=2u
xi5p   EN    ENB   VDD   VDD  sg13_lv_pmos w=1u   l=2u
xi6n   T6    EN    VSS   VSS  sg13_lv_nmos w=0.5u l=2u
xi6p   T6    EN    VDD   VDD  sg13_lv_pmos w=1u   l=2u
xi7n   T7    T6    VSS   VSS  sg13_lv_nmos w=0.5u l=2u
xi7p   T7    T6    VDD   VDD  sg13_lv_pmos w=1u   l=2u
xi8n   T8    T7    VSS   VSS  sg13_lv_nmos w=0.5u l=2u
xi8p   T8    T7    VDD   VDD  sg13_lv_pmos w=1u   l=2u

* summing node to VREF
xhold  SUM   T2    VREF  VSS  sg13_lv_nmos w=0.5u l=0.13u

* OUT and VCEN to VFORCE
xfon   OUT   T8    VFORCE VSS sg13_lv_nmos w=4u  l=0.13u
xfop   OUT   T7    VFORCE VDD sg13_lv_pmos w=8u  l=0.13u
xfcn   VCEN  T8    VFORCE VSS sg13_lv_nmos w=4u  l=0.13u
xfcp   VCEN  T7    VFORCE VDD sg13_lv_pmos w=8u  l=0.13u

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

* The summing node carries 16 fF of switch junction and overlap in the
* models plus the 3 fF of wire here, 19 fF against the 10 fF target. The
* flipped top plate adds 13 fF of switches and 4 fF of wire during the
* transfer. The OTA gate (about 55 fF) is left out of both figures.
csum   SUM   VSS   3f
cfb    FB    VSS   5f
ccta   CTA   VSS   5f
cctb   CTB   VSS   3f
cvcen  VCEN  VSS   10f
cxef   XEF   VSS   10f
cxlf   XLF   VSS   10f
cxer   XER   VSS   10f
cxlr   XLR   VSS   10f
ccti   CTI   VSS   10f
cctib  CTIB  VSS   10f
ccts   CTS   VSS   10f
cctsb  CTSB  VSS   10f

.ends integrator
