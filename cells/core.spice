* ------------------------------------------------------------------------------
* core.spice  integrator core: samplers, OTA, loop capacitors, switches
* ------------------------------------------------------------------------------

.subckt core VDD VSS RXIN VREF VREFS OUT FB IB_OTA TEST VFORCE SAE SAL BTE BTEB BTL BTLB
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
xsae   TE     SAE    VREFS  VSS  sg13_lv_nmos w=4u   l=0.13u        $ 4u: VREFS is low, NMOS alone

* bottom-plate switch
* Both halves are near threshold at mid-rail at ss_cold, where the pair is
* still about 1.5 kohm, enough for 9 tau in H4. The joined bottom plates
* float in the transfer, and half of any charge left on them reaches SUM,
* so half-size dummies take back the channel charge. Their gates come from
* local inverters: BTEB rises about 0.3 ns before BTE falls, and a dummy
* driven by the complement would fill its channel from RXIN while the
* switch is still on (about 7 mV per mark at 0.33 V).
xbten  BE     BTE    RXIN   VSS  sg13_lv_nmos w=16u  l=0.13u        $ 16u: track at ss_cold
xbtep  BE     BTEB   RXIN   VDD  sg13_lv_pmos w=32u  l=0.13u        $ 32u: track at ss_cold
xbtend BE     BTED   BE     VSS  sg13_lv_nmos w=8u   l=0.13u        $ half of xbten
xbtepd BE     BTEBD  BE     VDD  sg13_lv_pmos w=16u  l=0.13u        $ half of xbtep
xbedn  BTED   BTE    VSS    VSS  sg13_lv_nmos w=0.5u l=0.13u        $ 15 fF, edge is not timed
xbedp  BTED   BTE    VDD    VDD  sg13_lv_pmos w=1u   l=0.13u        $ 15 fF, edge is not timed
xbebdn BTEBD  BTEB   VSS    VSS  sg13_lv_nmos w=0.5u l=0.13u        $ 30 fF, edge is not timed
xbebdp BTEBD  BTEB   VDD    VDD  sg13_lv_pmos w=1u   l=0.13u        $ 30 fF, edge is not timed

* ------------------------------------------------------------------------------
* Late channel
* ------------------------------------------------------------------------------

* Cu_L, four 0.25 pF units, top plate on TL
xcul1  TL    BL    cap_cmim w=12.86u l=12.86u
xcul2  TL    BL    cap_cmim w=12.86u l=12.86u
xcul3  TL    BL    cap_cmim w=12.86u l=12.86u
xcul4  TL    BL    cap_cmim w=12.86u l=12.86u

* top-plate sampling switch
xsal   TL     SAL    VREFS  VSS  sg13_lv_nmos w=4u   l=0.13u        $ mirror of xsae

* bottom-plate switch
xbtln  BL     BTL    RXIN   VSS  sg13_lv_nmos w=16u  l=0.13u        $ mirror of xbten
xbtlp  BL     BTLB   RXIN   VDD  sg13_lv_pmos w=32u  l=0.13u        $ mirror of xbtep
xbtlnd BL     BTLD   BL     VSS  sg13_lv_nmos w=8u   l=0.13u        $ half of xbtln
xbtlpd BL     BTLBD  BL     VDD  sg13_lv_pmos w=16u  l=0.13u        $ half of xbtlp
xbldn  BTLD   BTL    VSS    VSS  sg13_lv_nmos w=0.5u l=0.13u        $ mirror of xbedn
xbldp  BTLD   BTL    VDD    VDD  sg13_lv_pmos w=1u   l=0.13u        $ mirror of xbedp
xblbdn BTLBD  BTLB   VSS    VSS  sg13_lv_nmos w=0.5u l=0.13u        $ mirror of xbebdn
xblbdp BTLBD  BTLB   VDD    VDD  sg13_lv_pmos w=1u   l=0.13u        $ mirror of xbebdp

* ------------------------------------------------------------------------------
* Bottom-plate join
* ------------------------------------------------------------------------------

* dummies on both plates, half size
xxbbn  BE     XBBD   BL     VSS  sg13_lv_nmos w=32u  l=0.13u        $ 32u: transfer at ss_cold
xxbbp  BE     XBBBD  BL     VDD  sg13_lv_pmos w=64u  l=0.13u        $ 64u: transfer at ss_cold
xxbend BE     XBBBD  BE     VSS  sg13_lv_nmos w=16u  l=0.13u        $ half of xxbbn
xxbepd BE     XBBD   BE     VDD  sg13_lv_pmos w=32u  l=0.13u        $ half of xxbbp
xxblnd BL     XBBBD  BL     VSS  sg13_lv_nmos w=16u  l=0.13u        $ half of xxbbn
xxblpd BL     XBBD   BL     VDD  sg13_lv_pmos w=32u  l=0.13u        $ half of xxbbp

* join opened late
* Charge left on the joined plates while a top plate is still on SUM passes
* through Cu into C1. XBB can reach the pins 150 ps ahead of XEF, so the
* long first stage holds the join on for about 0.4 ns more.
xxbin  XBBN   XBB    VSS    VSS  sg13_lv_nmos w=1u   l=0.5u         $ long: 0.4 ns delay
xxbip  XBBN   XBB    VDD    VDD  sg13_lv_pmos w=2u   l=0.5u         $ long: 0.4 ns delay
xxbdn  XBBD   XBBN   VSS    VSS  sg13_lv_nmos w=4u   l=0.13u        $ 170 fF of join gates
xxbdp  XBBD   XBBN   VDD    VDD  sg13_lv_pmos w=8u   l=0.13u        $ 170 fF of join gates
xxbbin XBBBN  XBBB   VSS    VSS  sg13_lv_nmos w=1u   l=0.5u         $ long: 0.4 ns delay
xxbbip XBBBN  XBBB   VDD    VDD  sg13_lv_pmos w=2u   l=0.5u         $ long: 0.4 ns delay
xxbbdn XBBBD  XBBBN  VSS    VSS  sg13_lv_nmos w=4u   l=0.13u        $ 170 fF of join gates
xxbbdp XBBBD  XBBBN  VDD    VDD  sg13_lv_pmos w=8u   l=0.13u        $ 170 fF of join gates

* ------------------------------------------------------------------------------
* Transfer switches
* ------------------------------------------------------------------------------

* Two fingers with the shared drain on SUM halve its junction.
xsef   SUM    XEF    TE     VSS  sg13_lv_nmos w=6u   l=0.13u ng=2   $ 6u: transfer at ss_cold
xslf   SUM    XLF    TL     VSS  sg13_lv_nmos w=6u   l=0.13u ng=2   $ mirror of xsef
xser   TE     XERD   VREF   VSS  sg13_lv_nmos w=6u   l=0.13u ng=2   $ 6u: transfer at ss_cold
xslr   TL     XLRD   VREF   VSS  sg13_lv_nmos w=6u   l=0.13u ng=2   $ mirror of xser

* VREF side two gates late
* Charge that xser or xslr leaves on a floating top plate while the other
* plate is still on SUM would pass through both Cu into C1, so the VREF-side
* switches open after the SUM side.
xerin  XERN   XER    VSS    VSS  sg13_lv_nmos w=0.5u l=0.13u        $ one 6 fF gate
xerip  XERN   XER    VDD    VDD  sg13_lv_pmos w=1u   l=0.13u        $ one 6 fF gate
xerdn  XERD   XERN   VSS    VSS  sg13_lv_nmos w=0.5u l=0.13u        $ 12 fF gate
xerdp  XERD   XERN   VDD    VDD  sg13_lv_pmos w=1u   l=0.13u        $ 12 fF gate
xlrin  XLRN   XLR    VSS    VSS  sg13_lv_nmos w=0.5u l=0.13u        $ mirror of xerin
xlrip  XLRN   XLR    VDD    VDD  sg13_lv_pmos w=1u   l=0.13u        $ mirror of xerip
xlrdn  XLRD   XLRN   VSS    VSS  sg13_lv_nmos w=0.5u l=0.13u        $ mirror of xerdn
xlrdp  XLRD   XLRN   VDD    VDD  sg13_lv_pmos w=1u   l=0.13u        $ mirror of xerdp

* SUM dummies of the flipping switches
* Their gates come from local inverters, so each dummy turns on one gate
* after its switch has opened and takes back the half of the channel charge
* that went to SUM.
xsefd  SUM    XEFB   SUM    VSS  sg13_lv_nmos w=3u   l=0.13u        $ half of xsef
xslfd  SUM    XLFB   SUM    VSS  sg13_lv_nmos w=3u   l=0.13u        $ half of xslf
xefbn  XEFB   XEF    VSS    VSS  sg13_lv_nmos w=0.5u l=0.13u        $ one 6 fF gate
xefbp  XEFB   XEF    VDD    VDD  sg13_lv_pmos w=1u   l=0.13u        $ one 6 fF gate
xlfbn  XLFB   XLF    VSS    VSS  sg13_lv_nmos w=0.5u l=0.13u        $ one 6 fF gate
xlfbp  XLFB   XLF    VDD    VDD  sg13_lv_pmos w=1u   l=0.13u        $ one 6 fF gate

* ------------------------------------------------------------------------------
* Amplifier bias
* ------------------------------------------------------------------------------

* reference diode and mirrors, 4u/1u a unit
xmb    IB_OTA IB_OTA VDD    VDD  sg13_lv_pmos w=4u   l=1u           $ unit
xmt    TAIL   IB_OTA VDD    VDD  sg13_lv_pmos w=4u   l=1u    m=6    $ 6 units: pair gm
xm7    OUT    IB_OTA SP     VDD  sg13_lv_pmos w=4u   l=1u    m=18   $ 18 units: output slew
xm8    VCAS   IB_OTA VDD    VDD  sg13_lv_pmos w=4u   l=1u           $ unit
xm9    VCAS   VCAS   VSS    VSS  sg13_lv_nmos w=1u   l=2u           $ cascode gate near 0.5 V

* ------------------------------------------------------------------------------
* Amplifier input stage
* ------------------------------------------------------------------------------

* Pair bulk on its own source, for tail headroom with the inputs at 0.4 V
* and a 1.14 V supply.
xm1    D1     SUM    TAIL   TAIL sg13_lv_pmos w=24u  l=0.6u         $ 24u: gm at ss_cold
xm2    X      VREF   TAIL   TAIL sg13_lv_pmos w=24u  l=0.6u         $ 24u: gm at ss_cold
xm3    D1     D1     VSS    VSS  sg13_lv_nmos w=3.5u l=1u           $ density of xm6, low offset
xm4    X      D1     VSS    VSS  sg13_lv_nmos w=3.5u l=1u           $ density of xm6, low offset

* ------------------------------------------------------------------------------
* Amplifier output stage
* ------------------------------------------------------------------------------

* The NMOS has an Early voltage of only a few volts at any length here, so
* the driver is cascoded to reach 60 dB.
xm6    C6     X      SN     VSS  sg13_lv_nmos w=3u   l=0.4u  m=7    $ 7 x 3u: second pole
xm6c   OUT    VCAS   C6     VSS  sg13_lv_nmos w=32u  l=0.3u         $ 32u: second pole at OUT = 0.25 V, ss_cold

* enable, open with EN low so that OUT can be forced
xmen   SN     EN     VSS    VSS  sg13_lv_nmos w=10u  l=0.13u        $ 10u: 10 mV drop
xmenb  SP     ENB    VDD    VDD  sg13_lv_pmos w=20u  l=0.13u        $ 20u: 10 mV drop

* ------------------------------------------------------------------------------
* Amplifier compensation
* ------------------------------------------------------------------------------

* Rz is drawn as 20 serpentine segments of 10 um and written segment by
* segment, so that the heads of each (about 18 ohm) are simulated as drawn.
* It stays near 3 kohm. Outside the transfer C1 alone loads OUT, and a larger
* Rz lifts the loop gain to a plateau near unity among the high poles. rsil
* rises about 18% from 27 C to 85 C, so the hot corners bind.
xrz1  X      Z1     VSS   rsil w=0.5u l=10u                         $ 20 x 10u: 3.1 kohm at 27 C
xrz2  Z1     Z2     VSS   rsil w=0.5u l=10u
xrz3  Z2     Z3     VSS   rsil w=0.5u l=10u
xrz4  Z3     Z4     VSS   rsil w=0.5u l=10u
xrz5  Z4     Z5     VSS   rsil w=0.5u l=10u
xrz6  Z5     Z6     VSS   rsil w=0.5u l=10u
xrz7  Z6     Z7     VSS   rsil w=0.5u l=10u
xrz8  Z7     Z8     VSS   rsil w=0.5u l=10u
xrz9  Z8     Z9     VSS   rsil w=0.5u l=10u
xrz10 Z9     Z10    VSS   rsil w=0.5u l=10u
xrz11 Z10    Z11    VSS   rsil w=0.5u l=10u
xrz12 Z11    Z12    VSS   rsil w=0.5u l=10u
xrz13 Z12    Z13    VSS   rsil w=0.5u l=10u
xrz14 Z13    Z14    VSS   rsil w=0.5u l=10u
xrz15 Z14    Z15    VSS   rsil w=0.5u l=10u
xrz16 Z15    Z16    VSS   rsil w=0.5u l=10u
xrz17 Z16    Z17    VSS   rsil w=0.5u l=10u
xrz18 Z17    Z18    VSS   rsil w=0.5u l=10u
xrz19 Z18    Z19    VSS   rsil w=0.5u l=10u
xrz20 Z19    Z      VSS   rsil w=0.5u l=10u
xcc    Z     OUT   cap_cmim w=16u l=16u                              $ 0.38 pF: crossover against settling

* ------------------------------------------------------------------------------
* Integrating capacitor
* ------------------------------------------------------------------------------

* C1, one unit, top plate on SUM
* One unit and not two: with CT/C1 = 6 the whole-stream scan of the loop
* model keeps every lock reading within 120 symbols (alotrack design notes,
* section 1).
xc1a   SUM   FB    cap_cmim w=12.86u l=12.86u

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
* ss_cold. The SUM side opens first and the FB side two gates later, so the
* FB-side charge stays on the floating CT and not on C1. The SUM dummy is
* driven one gate after its switch has opened. It is far smaller than half
* of xctb: when xctb opens, C1 alone is left on SUM, most of its channel
* charge goes to CTB, and a half-size dummy took back enough from SUM to
* leave -7.5 mV on every mark.
xctin  CTA    CTID   FB     VSS  sg13_lv_nmos w=8u   l=0.13u        $ 8u: transfer at ss_cold
xctip  CTA    CTIBD  FB     FB   sg13_lv_pmos w=16u  l=0.13u        $ 16u: transfer at ss_cold
xctb   SUM    CTI    CTB    VSS  sg13_lv_nmos w=4u   l=0.13u ng=2   $ 4u: near VREF, NMOS alone
xctind CTA    CTIBD  CTA    VSS  sg13_lv_nmos w=4u   l=0.13u        $ half of xctin
xctipd CTA    CTID   CTA    FB   sg13_lv_pmos w=8u   l=0.13u        $ half of xctip
xctbd  SUM    CTIN   SUM    VSS  sg13_lv_nmos w=0.7u l=0.13u        $ 0.7u: centres the mark step

* local delays of the CT phases
xctinn CTIN   CTI    VSS    VSS  sg13_lv_nmos w=0.5u l=0.13u        $ 10 fF
xctinp CTIN   CTI    VDD    VDD  sg13_lv_pmos w=1u   l=0.13u        $ 10 fF
xctidn CTID   CTIN   VSS    VSS  sg13_lv_nmos w=1u   l=0.13u        $ 30 fF
xctidp CTID   CTIN   VDD    VDD  sg13_lv_pmos w=2u   l=0.13u        $ 30 fF
xctbnn CTIBN  CTIB   VSS    VSS  sg13_lv_nmos w=0.5u l=0.13u        $ one gate
xctbnp CTIBN  CTIB   VDD    VDD  sg13_lv_pmos w=1u   l=0.13u        $ one gate
xctbdn CTIBD  CTIBN  VSS    VSS  sg13_lv_nmos w=1u   l=0.13u        $ 45 fF
xctbdp CTIBD  CTIBN  VDD    VDD  sg13_lv_pmos w=2u   l=0.13u        $ 45 fF

* ------------------------------------------------------------------------------
* Slow centre
* ------------------------------------------------------------------------------

* charge sharing of CT with Ccen in H4
* Small switches keep their charge on VCEN low. CTA floats with CTB when they
* open, so charge left on CTA does not reach C1. The dummies sit where the
* charge does count, on VCEN and on the floating CTB.
xcsn   CTA    CTS    VCEN   VSS  sg13_lv_nmos w=3u   l=0.13u        $ 3u: 4 tau of H4 share at ss_cold
xcsp   CTA    CTSB   VCEN   VCEN sg13_lv_pmos w=6u   l=0.13u        $ 6u: 4 tau of H4 share at ss_cold
xcsb   CTB    CTS    VREF   VSS  sg13_lv_nmos w=1.5u l=0.13u        $ 1.5u: 4 tau of H4 share at ss_cold
xcsnd  VCEN   CTSB   VCEN   VSS  sg13_lv_nmos w=1.5u l=0.13u        $ half of xcsn
xcspd  VCEN   CTS    VCEN   VCEN sg13_lv_pmos w=3u   l=0.13u        $ half of xcsp
xcsbd  CTB    CTSB   CTB    VSS  sg13_lv_nmos w=0.75u l=0.13u        $ half of xcsb

* Ccen, 14.25 pF as four 3.56 pF units, a share of 1/10.5 per mark
* MIM and not MOS: an NMOS gate at 0.6 V leaks about 5 nA/pF at ff_hot,
* which would move VCEN by tens of mV in 10 us. A MOS capacitor's voltage
* dependence would also move the share, and 5% on Ccen already costs the
* lock margin.
xcen1  VCEN  VSS   cap_cmim w=44.67u l=53.05u
xcen2  VCEN  VSS   cap_cmim w=44.67u l=53.05u
xcen3  VCEN  VSS   cap_cmim w=44.67u l=53.05u
xcen4  VCEN  VSS   cap_cmim w=44.67u l=53.05u

* ------------------------------------------------------------------------------
* Test preset
* ------------------------------------------------------------------------------

* Entry forces OUT and stops the output stage at once, and joins SUM and VCEN
* only after the chain (TEST and T8), so the open-loop amplifier never drives
* Ccen. Release frees SUM and VCEN at once, together with the sequencer's
* transfers, so a mark latched at release reaches C1. The output stage is
* enabled four long delays later (T4) and OUT let go after eight (T8), so C1
* keeps the forced charge and the amplifier is running before the loop
* closes. VCEN must be cut before the output stage wakes up: the amplifier
* then drives its full current into the force path and moves OUT by about
* 9 mV, which a later cut would leave on Ccen.
xi1n   T1     TEST   VSS    VSS  sg13_lv_nmos w=0.5u l=2u           $ long: release delay
xi1p   T1     TEST   VDD    VDD  sg13_lv_pmos w=1u   l=2u           $ long: release delay
xi2n   T2     T1     VSS    VSS  sg13_lv_nmos w=0.5u l=2u           $ long: release delay
xi2p   T2     T1     VDD    VDD  sg13_lv_pmos w=1u   l=2u           $ long: release delay
xi3n   T3     T2     VSS    VSS  sg13_lv_nmos w=0.5u l=2u           $ long: release delay
xi3p   T3     T2     VDD    VDD  sg13_lv_pmos w=1u   l=2u           $ long: release delay
xi4n   T4     T3     VSS    VSS  sg13_lv_nmos w=0.5u l=2u           $ long: release delay
xi4p   T4     T3     VDD    VDD  sg13_lv_pmos w=1u   l=2u           $ long: release delay
xi5n   T5     T4     VSS    VSS  sg13_lv_nmos w=0.5u l=2u           $ long: release delay
xi5p   T5     T4     VDD    VDD  sg13_lv_pmos w=1u   l=2u           $ long: release delay
xi6n   T6     T5     VSS    VSS  sg13_lv_nmos w=0.5u l=2u           $ long: release delay
xi6p   T6     T5     VDD    VDD  sg13_lv_pmos w=1u   l=2u           $ long: release delay
xi7n   T7     T6     VSS    VSS  sg13_lv_nmos w=0.5u l=2u           $ long: release delay
xi7p   T7     T6     VDD    VDD  sg13_lv_pmos w=1u   l=2u           $ long: release delay
xi8n   T8     T7     VSS    VSS  sg13_lv_nmos w=0.5u l=2u           $ long: release delay
xi8p   T8     T7     VDD    VDD  sg13_lv_pmos w=1u   l=2u           $ long: release delay

* JOIN = TEST and T8
xjan   JOINB  TEST   JN     VSS  sg13_lv_nmos w=1u   l=0.13u        $ 2x: series stack
xjbn   JN     T8     VSS    VSS  sg13_lv_nmos w=1u   l=0.13u        $ 2x: series stack
xjap   JOINB  TEST   VDD    VDD  sg13_lv_pmos w=1u   l=0.13u        $ 1u: xfcp gate, edge is not timed
xjbp   JOINB  T8     VDD    VDD  sg13_lv_pmos w=1u   l=0.13u        $ 1u: xfcp gate, edge is not timed
xjin   JOIN   JOINB  VSS    VSS  sg13_lv_nmos w=0.5u l=0.13u        $ min: two small gates
xjip   JOIN   JOINB  VDD    VDD  sg13_lv_pmos w=1u   l=0.13u        $ min: two small gates

* EN = not (TEST or T4)
xean   EN     TEST   VSS    VSS  sg13_lv_nmos w=0.5u l=0.13u        $ min: edge is not timed
xebn   EN     T4     VSS    VSS  sg13_lv_nmos w=0.5u l=0.13u        $ min: edge is not timed
xeap   EP     TEST   VDD    VDD  sg13_lv_pmos w=2u   l=0.13u        $ 2x: series stack
xebp   EN     T4     EP     VDD  sg13_lv_pmos w=2u   l=0.13u        $ 2x: series stack
xein   ENB    EN     VSS    VSS  sg13_lv_nmos w=0.5u l=0.13u        $ 0.5u: xmenb gate
xeip   ENB    EN     VDD    VDD  sg13_lv_pmos w=1u   l=0.13u        $ 1u: xmenb gate

* FORCEB = not (TEST or T8)
xfan   FORCEB TEST   VSS    VSS  sg13_lv_nmos w=0.5u l=0.13u        $ min: edge is not timed
xfbn   FORCEB T8     VSS    VSS  sg13_lv_nmos w=0.5u l=0.13u        $ min: edge is not timed
xfap   FP     TEST   VDD    VDD  sg13_lv_pmos w=2u   l=0.13u        $ 2x: series stack
xfbp   FORCEB T8     FP     VDD  sg13_lv_pmos w=2u   l=0.13u        $ 2x: series stack
xfin   FORCE  FORCEB VSS    VSS  sg13_lv_nmos w=0.5u l=0.13u        $ 0.5u: xfon gate
xfip   FORCE  FORCEB VDD    VDD  sg13_lv_pmos w=1u   l=0.13u        $ 1u: xfon gate

* summing node to VREF
xhold  SUM    JOIN   VREF   VSS  sg13_lv_nmos w=0.5u l=0.13u        $ min: static hold, light SUM

* OUT to VFORCE
xfon   OUT    FORCE  VFORCE VSS  sg13_lv_nmos w=8u   l=0.13u        $ 8u: 2 kohm at ss_cold
xfop   OUT    FORCEB VFORCE VDD  sg13_lv_pmos w=16u  l=0.13u        $ 16u: 2 kohm at ss_cold

* VCEN to OUT
* VCEN is forced from OUT and not from VFORCE, so outside test mode this
* switch sees only the millivolts between OUT and VCEN, with the NMOS gate
* well below its source and the PMOS well on VCEN.
xfcn   VCEN   JOIN   OUT    VSS  sg13_lv_nmos w=4u   l=0.13u        $ 4u: 2.2 kohm at ss_cold
xfcp   VCEN   JOINB  OUT    VCEN sg13_lv_pmos w=8u   l=0.13u        $ 8u: 2.2 kohm at ss_cold

.ends core
