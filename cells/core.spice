* ------------------------------------------------------------------------------
* core.spice  integrator core: samplers, OTA, loop capacitors, switches
* ------------------------------------------------------------------------------

.subckt core VDD VSS RXIN VREF OUT FB IB_OTA TEST VFORCE SAE SAL BTE BTEB BTL BTLB
+ XBB XBBB XEF XLF XER XLR CTI CTIB CTS CTSB

* ------------------------------------------------------------------------------
* Early channel
* ------------------------------------------------------------------------------

* Cu_E, four 0.25 pF units, top plate on TE
xcue1  TE    BE    cap_cmim w=12.86u l=12.86u
xcue2  TE    BE    cap_cmim w=12.86u l=12.86u
xcue3  TE    BE    cap_cmim w=12.86u l=12.86u
xcue4  TE    BE    cap_cmim w=12.86u l=12.86u

* top-plate sampling switch
xsae   TE    SAE   VREF  VSS  sg13_lv_nmos w=4u   l=0.13u  $ 4u: VREF is low, NMOS alone

* bottom-plate switch
* Both halves are near threshold at mid-rail at ss_cold, where the pair is
* still about 1.5 kohm, enough for 9 tau in H4. The joined bottom plates
* float in the transfer, so the half-size dummies take back the channel charge.
xbten  BE    BTE   RXIN  VSS  sg13_lv_nmos w=16u  l=0.13u  $ 16u: track at ss_cold
xbtep  BE    BTEB  RXIN  VDD  sg13_lv_pmos w=32u  l=0.13u  $ 32u: track at ss_cold
xbtend BE    BTEB  BE    VSS  sg13_lv_nmos w=8u   l=0.13u  $ half of xbten
xbtepd BE    BTE   BE    VDD  sg13_lv_pmos w=16u  l=0.13u  $ half of xbtep

* ------------------------------------------------------------------------------
* Late channel
* ------------------------------------------------------------------------------

* Cu_L, four 0.25 pF units, top plate on TL
xcul1  TL    BL    cap_cmim w=12.86u l=12.86u
xcul2  TL    BL    cap_cmim w=12.86u l=12.86u
xcul3  TL    BL    cap_cmim w=12.86u l=12.86u
xcul4  TL    BL    cap_cmim w=12.86u l=12.86u

* top-plate sampling switch
xsal   TL    SAL   VREF  VSS  sg13_lv_nmos w=4u   l=0.13u  $ mirror of xsae

* bottom-plate switch
xbtln  BL    BTL   RXIN  VSS  sg13_lv_nmos w=16u  l=0.13u  $ mirror of xbten
xbtlp  BL    BTLB  RXIN  VDD  sg13_lv_pmos w=32u  l=0.13u  $ mirror of xbtep
xbtlnd BL    BTLB  BL    VSS  sg13_lv_nmos w=8u   l=0.13u  $ half of xbtln
xbtlpd BL    BTL   BL    VDD  sg13_lv_pmos w=16u  l=0.13u  $ half of xbtlp

* ------------------------------------------------------------------------------
* Bottom-plate join
* ------------------------------------------------------------------------------

* dummies on both plates, half size
xxbbn  BE    XBB   BL    VSS  sg13_lv_nmos w=32u  l=0.13u  $ 32u: transfer at ss_cold
xxbbp  BE    XBBB  BL    VDD  sg13_lv_pmos w=64u  l=0.13u  $ 64u: transfer at ss_cold
xxbend BE    XBBB  BE    VSS  sg13_lv_nmos w=16u  l=0.13u  $ half of xxbbn
xxbepd BE    XBB   BE    VDD  sg13_lv_pmos w=32u  l=0.13u  $ half of xxbbp
xxblnd BL    XBBB  BL    VSS  sg13_lv_nmos w=16u  l=0.13u  $ half of xxbbn
xxblpd BL    XBB   BL    VDD  sg13_lv_pmos w=32u  l=0.13u  $ half of xxbbp

* ------------------------------------------------------------------------------
* Transfer switches
* ------------------------------------------------------------------------------

* Two fingers with the shared drain on SUM halve its junction.
xsef   SUM   XEF   TE    VSS  sg13_lv_nmos w=6u   l=0.13u ng=2  $ 6u: transfer at ss_cold
xslf   SUM   XLF   TL    VSS  sg13_lv_nmos w=6u   l=0.13u ng=2  $ mirror of xsef
xser   TE    XER   VREF  VSS  sg13_lv_nmos w=6u   l=0.13u ng=2  $ 6u: transfer at ss_cold
xslr   TL    XLR   VREF  VSS  sg13_lv_nmos w=6u   l=0.13u ng=2  $ mirror of xser

* SUM dummies of the flipping switches
* Their gates come from local inverters, so each dummy turns on one gate
* after its switch has opened and takes back the half of the channel charge
* that went to SUM.
xsefd  SUM   XEFB  SUM   VSS  sg13_lv_nmos w=3u   l=0.13u  $ half of xsef
xslfd  SUM   XLFB  SUM   VSS  sg13_lv_nmos w=3u   l=0.13u  $ half of xslf
xefbn  XEFB  XEF   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u  $ one 6 fF gate
xefbp  XEFB  XEF   VDD   VDD  sg13_lv_pmos w=1u   l=0.13u  $ one 6 fF gate
xlfbn  XLFB  XLF   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u  $ one 6 fF gate
xlfbp  XLFB  XLF   VDD   VDD  sg13_lv_pmos w=1u   l=0.13u  $ one 6 fF gate

* ------------------------------------------------------------------------------
* Amplifier bias
* ------------------------------------------------------------------------------

* reference diode and mirrors, 4u/1u a unit
xmb    IB_OTA IB_OTA VDD VDD  sg13_lv_pmos w=4u   l=1u               $ unit
xmt    TAIL  IB_OTA VDD  VDD  sg13_lv_pmos w=4u   l=1u   m=6         $ 6 units: pair gm
xm7    OUT   IB_OTA SP   VDD  sg13_lv_pmos w=4u   l=1u   m=18        $ 18 units: output slew
xm8    VCAS  IB_OTA VDD  VDD  sg13_lv_pmos w=4u   l=1u               $ unit
xm9    VCAS  VCAS  VSS   VSS  sg13_lv_nmos w=1u   l=2u               $ cascode gate near 0.5 V

* ------------------------------------------------------------------------------
* Amplifier input stage
* ------------------------------------------------------------------------------

* Pair bulk on its own source, for tail headroom with the inputs at 0.4 V
* and a 1.14 V supply.
xm1    D1    SUM   TAIL  TAIL sg13_lv_pmos w=24u  l=0.6u             $ 24u: gm at ss_cold
xm2    X     VREF  TAIL  TAIL sg13_lv_pmos w=24u  l=0.6u             $ 24u: gm at ss_cold
xm3    D1    D1    VSS   VSS  sg13_lv_nmos w=3.5u l=1u               $ density of xm6, low offset
xm4    X     D1    VSS   VSS  sg13_lv_nmos w=3.5u l=1u               $ density of xm6, low offset

* ------------------------------------------------------------------------------
* Amplifier output stage
* ------------------------------------------------------------------------------

* The NMOS has an Early voltage of only a few volts at any length here, so
* the driver is cascoded to reach 60 dB.
xm6    C6    X     SN    VSS  sg13_lv_nmos w=3u   l=0.4u m=7         $ 7 x 3u: second pole
xm6c   OUT   VCAS  C6    VSS  sg13_lv_nmos w=16u  l=0.3u             $ 16u: headroom at low OUT

* enable, open with EN low so that OUT can be forced
xmen   SN    EN    VSS   VSS  sg13_lv_nmos w=10u  l=0.13u            $ 10u: 10 mV drop
xmenb  SP    ENB   VDD   VDD  sg13_lv_pmos w=20u  l=0.13u            $ 20u: 10 mV drop

* ------------------------------------------------------------------------------
* Amplifier compensation
* ------------------------------------------------------------------------------

* Rz about 4.5 kohm, well above 1/gm of the driver, puts the zero in the
* left half-plane near the output pole.
xrz    X     Z     VSS   rsil w=0.5u l=320u                          $ 4.5 kohm: zero
xcc    Z     OUT   cap_cmim w=13u l=13u                              $ 0.25 pF: crossover

* ------------------------------------------------------------------------------
* Integrating capacitor
* ------------------------------------------------------------------------------

* C1, two units, top plate on SUM
xc1a   SUM   FB    cap_cmim w=12.86u l=12.86u
xc1b   SUM   FB    cap_cmim w=12.86u l=12.86u

* ------------------------------------------------------------------------------
* Termination capacitor
* ------------------------------------------------------------------------------

* CT, six units, top plate on CTB
xct1   CTB   CTA   cap_cmim w=12.86u l=12.86u
xct2   CTB   CTA   cap_cmim w=12.86u l=12.86u
xct3   CTB   CTA   cap_cmim w=12.86u l=12.86u
xct4   CTB   CTA   cap_cmim w=12.86u l=12.86u
xct5   CTB   CTA   cap_cmim w=12.86u l=12.86u
xct6   CTB   CTA   cap_cmim w=12.86u l=12.86u

* across C1
* The PMOS well sits on FB, which CTA never strays far from, because with
* the well on VDD the body effect leaves the gate nearly off around 0.6 V at
* ss_cold. Half-size dummies take back the channel charge that would
* otherwise land on C1 at every mark.
xctin  CTA   CTI   FB    VSS  sg13_lv_nmos w=8u   l=0.13u            $ 8u: transfer at ss_cold
xctip  CTA   CTIB  FB    FB   sg13_lv_pmos w=16u  l=0.13u            $ 16u: transfer at ss_cold
xctb   SUM   CTI   CTB   VSS  sg13_lv_nmos w=4u   l=0.13u ng=2       $ 4u: near VREF, NMOS alone
xctind CTA   CTIB  CTA   VSS  sg13_lv_nmos w=4u   l=0.13u            $ half of xctin
xctipd CTA   CTI   CTA   FB   sg13_lv_pmos w=8u   l=0.13u            $ half of xctip
xctbd  SUM   CTIB  SUM   VSS  sg13_lv_nmos w=2u   l=0.13u            $ half of xctb

* ------------------------------------------------------------------------------
* Slow centre
* ------------------------------------------------------------------------------

* charge sharing of CT with Ccen in H4
* Small switches keep their charge on VCEN low. CTA floats with CTB when they
* open, so charge left on CTA does not reach C1. The dummies sit where the
* charge does count, on VCEN and on the floating CTB.
xcsn   CTA   CTS   VCEN  VSS  sg13_lv_nmos w=2u   l=0.13u            $ 2u: H4 share at ss_cold
xcsp   CTA   CTSB  VCEN  VCEN sg13_lv_pmos w=4u   l=0.13u            $ 4u: H4 share at ss_cold
xcsb   CTB   CTS   VREF  VSS  sg13_lv_nmos w=1u   l=0.13u            $ 1u: H4 share at ss_cold
xcsnd  VCEN  CTSB  VCEN  VSS  sg13_lv_nmos w=1u   l=0.13u            $ half of xcsn
xcspd  VCEN  CTS   VCEN  VCEN sg13_lv_pmos w=2u   l=0.13u            $ half of xcsp
xcsbd  CTB   CTSB  CTB   VSS  sg13_lv_nmos w=0.5u l=0.13u            $ half of xcsb

* Ccen, 12 pF as four 3 pF units
* MIM and not MOS: an NMOS gate at 0.6 V leaks about 5 nA/pF at ff_hot,
* which would move VCEN by tens of mV in 10 us.
xcen1  VCEN  VSS   cap_cmim w=44.67u l=44.67u
xcen2  VCEN  VSS   cap_cmim w=44.67u l=44.67u
xcen3  VCEN  VSS   cap_cmim w=44.67u l=44.67u
xcen4  VCEN  VSS   cap_cmim w=44.67u l=44.67u

* ------------------------------------------------------------------------------
* Test preset
* ------------------------------------------------------------------------------

* On release the summing node is let go first (T2), the output stage is
* enabled next (ENB, EN), and OUT and VCEN are let go last (T7, T8), so C1
* keeps the forced charge and the amplifier is running before the loop closes.
xi1n   T1    TEST  VSS   VSS  sg13_lv_nmos w=0.5u l=2u               $ long: release delay
xi1p   T1    TEST  VDD   VDD  sg13_lv_pmos w=1u   l=2u               $ long: release delay
xi2n   T2    T1    VSS   VSS  sg13_lv_nmos w=0.5u l=2u               $ long: release delay
xi2p   T2    T1    VDD   VDD  sg13_lv_pmos w=1u   l=2u               $ long: release delay
xi3n   T3    T2    VSS   VSS  sg13_lv_nmos w=0.5u l=2u               $ long: release delay
xi3p   T3    T2    VDD   VDD  sg13_lv_pmos w=1u   l=2u               $ long: release delay
xi4n   ENB   T3    VSS   VSS  sg13_lv_nmos w=0.5u l=2u               $ long: release delay
xi4p   ENB   T3    VDD   VDD  sg13_lv_pmos w=1u   l=2u               $ long: release delay
xi5n   EN    ENB   VSS   VSS  sg13_lv_nmos w=0.5u l=2u               $ long: release delay
xi5p   EN    ENB   VDD   VDD  sg13_lv_pmos w=1u   l=2u               $ long: release delay
xi6n   T6    EN    VSS   VSS  sg13_lv_nmos w=0.5u l=2u               $ long: release delay
xi6p   T6    EN    VDD   VDD  sg13_lv_pmos w=1u   l=2u               $ long: release delay
xi7n   T7    T6    VSS   VSS  sg13_lv_nmos w=0.5u l=2u               $ long: release delay
xi7p   T7    T6    VDD   VDD  sg13_lv_pmos w=1u   l=2u               $ long: release delay
xi8n   T8    T7    VSS   VSS  sg13_lv_nmos w=0.5u l=2u               $ long: release delay
xi8p   T8    T7    VDD   VDD  sg13_lv_pmos w=1u   l=2u               $ long: release delay

* summing node to VREF
xhold  SUM   T2    VREF  VSS  sg13_lv_nmos w=0.5u l=0.13u            $ min: static hold, light SUM

* OUT to VFORCE
xfon   OUT   T8    VFORCE VSS sg13_lv_nmos w=4u   l=0.13u            $ 4u: force at low OUT
xfop   OUT   T7    VFORCE VDD sg13_lv_pmos w=8u   l=0.13u            $ 8u: force at high OUT

* VCEN to OUT
* VCEN is forced from OUT and not from VFORCE, so outside test mode this
* switch sees only the millivolts between OUT and VCEN, with the NMOS gate
* well below its source and the PMOS well on VCEN.
xfcn   VCEN  T8    OUT   VSS  sg13_lv_nmos w=4u   l=0.13u            $ 4u: preset of 12 pF
xfcp   VCEN  T7    OUT   VCEN sg13_lv_pmos w=8u   l=0.13u            $ 8u: preset of 12 pF

.ends core
