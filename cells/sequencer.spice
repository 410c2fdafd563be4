* ------------------------------------------------------------------------------
* sequencer.spice  frame divider, transfer gating and switch drivers
* ------------------------------------------------------------------------------

.subckt sequencer VDD VSS P1 P2 DPOS DNEG TEST SAE SAL BTE BTEB BTL BTLB XBB XBBB
+ XEF XLF XER XLR CTI CTIB CTS CTSB SLCK CLKREC

* ------------------------------------------------------------------------------
* Rising-edge delays
* ------------------------------------------------------------------------------
* P1X and P2X fall slowly and rise fast. Switches close on the slow edge and
* open on the fast one, which widens every gap by the delay.

* P1
xd1n  P1X    P1    VSS   VSS  sg13_lv_nmos w=0.15u l=1u     $ long: sets the closing delay
xd1p  P1X    P1    VDD   VDD  sg13_lv_pmos w=1u    l=0.13u  $ 1u: fast rise at the end of P1
xd2n  P1D    P1X   VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u  $ 0.5u: one latch clock
xd2p  P1D    P1X   VDD   VDD  sg13_lv_pmos w=1u    l=0.13u  $ 1u: one latch clock

* P2
xd3n  P2X    P2    VSS   VSS  sg13_lv_nmos w=0.15u l=1.5u   $ long: sets the closing delay
xd3p  P2X    P2    VDD   VDD  sg13_lv_pmos w=2u    l=0.13u  $ 2u: sampling edges at the end of P2
xd4n  P2D    P2X   VSS   VSS  sg13_lv_nmos w=1u    l=0.13u  $ 1u: latch clock and one gate
xd4p  P2D    P2X   VDD   VDD  sg13_lv_pmos w=1u    l=0.13u  $ 1u: low threshold keeps SAL from dipping

* ------------------------------------------------------------------------------
* Frame divider
* ------------------------------------------------------------------------------
* Two ratioed latches form a two-bit Johnson counter (Q1 Q2 = 10, 11, 01, 00
* in H1 to H4). L1 loads not Q2 while P1D is high, L2 loads Q1 while P2D is
* high. One bit changes at a time, so every two-input decode is glitch-free.

* latch L1
xl1n  Q1     Q1B   VSS   VSS  sg13_lv_nmos w=0.3u  l=0.13u  $ min: holds the low side
xl1p  Q1     Q1B   VDD   VDD  sg13_lv_pmos w=0.3u  l=0.13u  $ weak: the stacks overpower it
xl2n  Q1B    Q1    VSS   VSS  sg13_lv_nmos w=0.3u  l=0.13u  $ min: holds the low side
xl2p  Q1B    Q1    VDD   VDD  sg13_lv_pmos w=0.3u  l=0.13u  $ weak: the stacks overpower it
xl3n  Q1B    Q2B   L1    VSS  sg13_lv_nmos w=1u    l=0.13u  $ 1u: 5x the weak PMOS in series
xl4n  Q1     Q2    L1    VSS  sg13_lv_nmos w=1u    l=0.13u  $ 1u: 5x the weak PMOS in series
xl5n  L1     P1D   VSS   VSS  sg13_lv_nmos w=1u    l=0.13u  $ 1u: shared clock device

* latch L2
xl6n  Q2     Q2B   VSS   VSS  sg13_lv_nmos w=0.3u  l=0.13u  $ min: holds the low side
xl6p  Q2     Q2B   VDD   VDD  sg13_lv_pmos w=0.3u  l=0.13u  $ weak: the stacks overpower it
xl7n  Q2B    Q2    VSS   VSS  sg13_lv_nmos w=0.3u  l=0.13u  $ min: holds the low side
xl7p  Q2B    Q2    VDD   VDD  sg13_lv_pmos w=0.3u  l=0.13u  $ weak: the stacks overpower it
xl8n  Q2B    Q1    L2    VSS  sg13_lv_nmos w=1u    l=0.13u  $ 1u: 5x the weak PMOS in series
xl9n  Q2     Q1B   L2    VSS  sg13_lv_nmos w=1u    l=0.13u  $ 1u: 5x the weak PMOS in series
xl10n L2     P2D   VSS   VSS  sg13_lv_nmos w=1u    l=0.13u  $ 1u: shared clock device

* ------------------------------------------------------------------------------
* Sampling phases and slicer clock
* ------------------------------------------------------------------------------
* SAE and SAL fall one gate after P2X rises, so the two sampling instants
* stay half a frame apart. Q2 rises in H2 only after P2X is well below the
* threshold of the SAL pull-down, so SAL does not dip.

* SAE = not P2X and not Q1 (H4)
xe1n  SAE    P2X   VSS   VSS  sg13_lv_nmos w=1u    l=0.13u  $ 1u: sampling edge into 18 fF
xe2n  SAE    Q1    VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u  $ 0.5u: edge is not timed
xe1p  E1     Q1    VDD   VDD  sg13_lv_pmos w=1u    l=0.13u  $ 2x: series stack
xe2p  SAE    P2X   E1    VDD  sg13_lv_pmos w=1u    l=0.13u  $ 2x: series stack

* SAL = not P2X or not Q2 (H4 to the end of H2)
xs1n  SAL    P2X   S1    VSS  sg13_lv_nmos w=2u    l=0.13u  $ 2x: matches the SAE edge
xs2n  S1     Q2    VSS   VSS  sg13_lv_nmos w=2u    l=0.13u  $ 2x: matches the SAE edge
xs1p  SAL    P2X   VDD   VDD  sg13_lv_pmos w=0.5u  l=0.13u  $ 0.5u: closing edge is not timed
xs2p  SAL    Q2    VDD   VDD  sg13_lv_pmos w=0.5u  l=0.13u  $ 0.5u: closing edge is not timed

* SLCK = P2D and Q1 (H2)
xn1n  SLCKN  P2D   N1    VSS  sg13_lv_nmos w=1u    l=0.13u  $ 2x: series stack
xn2n  N1     Q1    VSS   VSS  sg13_lv_nmos w=1u    l=0.13u  $ 2x: series stack
xn1p  SLCKN  P2D   VDD   VDD  sg13_lv_pmos w=0.5u  l=0.13u  $ 0.5u: one inverter
xn2p  SLCKN  Q1    VDD   VDD  sg13_lv_pmos w=0.5u  l=0.13u  $ 0.5u: one inverter
xo3n  SLCK   SLCKN VSS   VSS  sg13_lv_nmos w=1u    l=0.13u  $ 1u: two comparator clocks, 60 fF
xo3p  SLCK   SLCKN VDD   VDD  sg13_lv_pmos w=2u    l=0.13u  $ 2u: sharp evaluate edge

* ------------------------------------------------------------------------------
* Bottom-plate phases
* ------------------------------------------------------------------------------
* Decoded straight from the counter, so they close one latch delay after
* the phase start and the complements switch in the same stage.

* BTE = not Q1 and not Q2 (H4 to H1)
xb1n  BTE    Q1    VSS   VSS  sg13_lv_nmos w=1u    l=0.13u  $ 1u: opening edge into 75 fF
xb2n  BTE    Q2    VSS   VSS  sg13_lv_nmos w=1u    l=0.13u  $ 1u: opening edge into 75 fF
xb1p  B1     Q1    VDD   VDD  sg13_lv_pmos w=2u    l=0.13u  $ 2x: series stack
xb2p  BTE    Q2    B1    VDD  sg13_lv_pmos w=2u    l=0.13u  $ 2x: series stack
xb3n  BTEB   Q1B   B2    VSS  sg13_lv_nmos w=1.5u  l=0.13u  $ 2x: series stack
xb4n  B2     Q2B   VSS   VSS  sg13_lv_nmos w=1.5u  l=0.13u  $ 2x: series stack
xb3p  BTEB   Q1B   VDD   VDD  sg13_lv_pmos w=1.5u  l=0.13u  $ 1.5u: opening edge into 75 fF
xb4p  BTEB   Q2B   VDD   VDD  sg13_lv_pmos w=1.5u  l=0.13u  $ 1.5u: opening edge into 75 fF

* BTL = not (Q2 and Q1B) (H4 to H3)
xc1n  BTL    Q2    C1    VSS  sg13_lv_nmos w=1.5u  l=0.13u  $ 2x: series stack
xc2n  C1     Q1B   VSS   VSS  sg13_lv_nmos w=1.5u  l=0.13u  $ 2x: series stack
xc1p  BTL    Q2    VDD   VDD  sg13_lv_pmos w=1.5u  l=0.13u  $ 1.5u: closing edge into 75 fF
xc2p  BTL    Q1B   VDD   VDD  sg13_lv_pmos w=1.5u  l=0.13u  $ 1.5u: closing edge into 75 fF
xc3n  BTLB   Q2B   VSS   VSS  sg13_lv_nmos w=1u    l=0.13u  $ 1u: closing edge into 75 fF
xc4n  BTLB   Q1    VSS   VSS  sg13_lv_nmos w=1u    l=0.13u  $ 1u: closing edge into 75 fF
xc3p  C2     Q2B   VDD   VDD  sg13_lv_pmos w=2u    l=0.13u  $ 2x: series stack
xc4p  BTLB   Q1    C2    VDD  sg13_lv_pmos w=2u    l=0.13u  $ 2x: series stack

* CLKREC = Q2
xr1n  CLKREC Q2B   VSS   VSS  sg13_lv_nmos w=1u    l=0.13u  $ 1u: pin load of 50 fF
xr1p  CLKREC Q2B   VDD   VDD  sg13_lv_pmos w=2u    l=0.13u  $ 2u: pin load of 50 fF

* ------------------------------------------------------------------------------
* Transfer window and sign
* ------------------------------------------------------------------------------

* mark
xm1n  MARKB  DPOS  VSS   VSS  sg13_lv_nmos w=0.3u  l=0.13u  $ min: light slicer load
xm2n  MARKB  DNEG  VSS   VSS  sg13_lv_nmos w=0.3u  l=0.13u  $ min: light slicer load
xm1p  M1     DPOS  VDD   VDD  sg13_lv_pmos w=0.6u  l=0.13u  $ 2x: series stack
xm2p  MARKB  DNEG  M1    VDD  sg13_lv_pmos w=0.6u  l=0.13u  $ 2x: series stack
xm3n  MARK   MARKB VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u  $ 0.5u: three gates
xm3p  MARK   MARKB VDD   VDD  sg13_lv_pmos w=1u    l=0.13u  $ 1u: three gates

* transfer window
* BTLN rises slowly through the long PMOS after BTL falls, which holds the
* transfer switches off until the late bottom-plate switch has opened. The
* window ends on P1 itself, one gate before XBB, so it opens well ahead of
* the switches that close in H4.
xw1n  BTLN   BTL   VSS   VSS  sg13_lv_nmos w=0.3u  l=0.13u  $ min: edge is not timed
xw2n  BTLN   TEST  VSS   VSS  sg13_lv_nmos w=0.3u  l=0.13u  $ min: static input
xw1p  WS     TEST  VDD   VDD  sg13_lv_pmos w=0.3u  l=0.13u  $ min: static input
xw2p  BTLN   BTL   WS    VDD  sg13_lv_pmos w=0.15u l=2u     $ long: delay after BTL opens
xw3n  WB     P1    W1    VSS  sg13_lv_nmos w=1u    l=0.13u  $ 2x: series stack
xw4n  W1     BTLN  VSS   VSS  sg13_lv_nmos w=1u    l=0.13u  $ 2x: series stack
xw3p  WB     P1    VDD   VDD  sg13_lv_pmos w=1.5u  l=0.13u  $ 1.5u: opening edge, three gates
xw4p  WB     BTLN  VDD   VDD  sg13_lv_pmos w=0.3u  l=0.13u  $ min: edge is not timed
xw5n  W      WB    VSS   VSS  sg13_lv_nmos w=1u    l=0.13u  $ 1u: four NAND gates
xw5p  W      WB    VDD   VDD  sg13_lv_pmos w=2u    l=0.13u  $ 2u: four NAND gates

* XBB = W and MARK, XBBB its complement in the same stage
xx1n  XBB    WB    VSS   VSS  sg13_lv_nmos w=2u    l=0.13u  $ 2u: opening edge into 210 fF
xx2n  XBB    MARKB VSS   VSS  sg13_lv_nmos w=2u    l=0.13u  $ 2u: opening edge into 210 fF
xx1p  X1     WB    VDD   VDD  sg13_lv_pmos w=5u    l=0.13u  $ 2x: series stack
xx2p  XBB    MARKB X1    VDD  sg13_lv_pmos w=5u    l=0.13u  $ 2x: series stack
xx3n  XBBB   W     X2    VSS  sg13_lv_nmos w=3u    l=0.13u  $ 2x: series stack
xx4n  X2     MARK  VSS   VSS  sg13_lv_nmos w=3u    l=0.13u  $ 2x: series stack
xx3p  XBBB   W     VDD   VDD  sg13_lv_pmos w=3u    l=0.13u  $ 3u: opening edge into 210 fF
xx4p  XBBB   MARK  VDD   VDD  sg13_lv_pmos w=3u    l=0.13u  $ 3u: opening edge into 210 fF

* CTI and CTIB, one stage after XBBB and XBB
xi1n  CTI    XBBB  VSS   VSS  sg13_lv_nmos w=1u    l=0.13u  $ 1u: 50 fF
xi1p  CTI    XBBB  VDD   VDD  sg13_lv_pmos w=2u    l=0.13u  $ 2u: 50 fF
xi2n  CTIB   XBB   VSS   VSS  sg13_lv_nmos w=1u    l=0.13u  $ 1u: 55 fF
xi2p  CTIB   XBB   VDD   VDD  sg13_lv_pmos w=2u    l=0.13u  $ 2u: 55 fF

* XEF and XLR on DPOS
xp1n  GPB    W     P3    VSS  sg13_lv_nmos w=0.6u  l=0.13u  $ 2x: series stack
xp2n  P3     DPOS  VSS   VSS  sg13_lv_nmos w=0.6u  l=0.13u  $ 2x: series stack
xp1p  GPB    W     VDD   VDD  sg13_lv_pmos w=0.6u  l=0.13u  $ 0.6u: two inverters
xp2p  GPB    DPOS  VDD   VDD  sg13_lv_pmos w=0.6u  l=0.13u  $ 0.6u: two inverters
xp3n  XEF    GPB   VSS   VSS  sg13_lv_nmos w=0.6u  l=0.13u  $ 0.6u: 22 fF
xp3p  XEF    GPB   VDD   VDD  sg13_lv_pmos w=1.2u  l=0.13u  $ 1.2u: 22 fF
xp4n  XLR    GPB   VSS   VSS  sg13_lv_nmos w=0.6u  l=0.13u  $ 0.6u: 22 fF
xp4p  XLR    GPB   VDD   VDD  sg13_lv_pmos w=1.2u  l=0.13u  $ 1.2u: 22 fF

* XLF and XER on DNEG
xq1n  GNB    W     Q3    VSS  sg13_lv_nmos w=0.6u  l=0.13u  $ 2x: series stack
xq2n  Q3     DNEG  VSS   VSS  sg13_lv_nmos w=0.6u  l=0.13u  $ 2x: series stack
xq1p  GNB    W     VDD   VDD  sg13_lv_pmos w=0.6u  l=0.13u  $ 0.6u: two inverters
xq2p  GNB    DNEG  VDD   VDD  sg13_lv_pmos w=0.6u  l=0.13u  $ 0.6u: two inverters
xq3n  XLF    GNB   VSS   VSS  sg13_lv_nmos w=0.6u  l=0.13u  $ 0.6u: 22 fF
xq3p  XLF    GNB   VDD   VDD  sg13_lv_pmos w=1.2u  l=0.13u  $ 1.2u: 22 fF
xq4n  XER    GNB   VSS   VSS  sg13_lv_nmos w=0.6u  l=0.13u  $ 0.6u: 22 fF
xq4p  XER    GNB   VDD   VDD  sg13_lv_pmos w=1.2u  l=0.13u  $ 1.2u: 22 fF

* ------------------------------------------------------------------------------
* Charge sharing of CT
* ------------------------------------------------------------------------------

* CTSB = not ((SAE and MARK) or TEST)
xt1n  CTSB   SAE   T1    VSS  sg13_lv_nmos w=1u    l=0.13u  $ 2x: series stack
xt2n  T1     MARK  VSS   VSS  sg13_lv_nmos w=1u    l=0.13u  $ 2x: series stack
xt3n  CTSB   TEST  VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u  $ 0.5u: static input
xt1p  T2     SAE   VDD   VDD  sg13_lv_pmos w=2u    l=0.13u  $ 2x: series with TEST
xt2p  T2     MARK  VDD   VDD  sg13_lv_pmos w=2u    l=0.13u  $ 2x: series with TEST
xt3p  CTSB   TEST  T2    VDD  sg13_lv_pmos w=2u    l=0.13u  $ 2x: series stack
xt4n  CTS    CTSB  VSS   VSS  sg13_lv_nmos w=0.6u  l=0.13u  $ 0.6u: 30 fF
xt4p  CTS    CTSB  VDD   VDD  sg13_lv_pmos w=1.2u  l=0.13u  $ 1.2u: 30 fF

.ends sequencer
