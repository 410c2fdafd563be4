* ------------------------------------------------------------------------------
* vco.spice  regulated V-to-I, starved ring, two-phase clock
* ------------------------------------------------------------------------------

.subckt vco VDD VSS VCTRL IBIAS P1 P2 VCO_OUT

* ------------------------------------------------------------------------------
* Bias from IBIAS
* ------------------------------------------------------------------------------
* 4u/2u: IBIAS diode, long for mirror accuracy
xmpb   IBIAS IBIAS VDD  VDD  sg13_lv_pmos w=4u   l=2u
* 1u/2u: quarter copy, 2.5 uA amplifier tail
xmpc   nb    IBIAS VDD  VDD  sg13_lv_pmos w=1u   l=2u
xmnb   nb    nb    VSS  VSS  sg13_lv_nmos w=1u   l=2u
xmnt   tn    nb    VSS  VSS  sg13_lv_nmos w=1u   l=2u

* ------------------------------------------------------------------------------
* V-to-I amplifier
* ------------------------------------------------------------------------------
* Two NMOS pairs share one tail, so the pair with the higher inputs takes the
* current. The second pair sees both inputs shifted up by matched PMOS
* followers and closes the loop down to VCTRL = 0.2 V, where the direct pair
* has no headroom. The follower loads clamp near VDD - Vth, so above that the
* direct pair takes over and neither pair runs out of drain headroom.

* 2u/0.5u: small gate load on x keeps the second pole above 60 MHz
xmna   ld    x     tn   VSS  sg13_lv_nmos w=2u   l=0.5u
xmnc   ga    VCTRL tn   VSS  sg13_lv_nmos w=2u   l=0.5u
xmsa   ld    xs    tn   VSS  sg13_lv_nmos w=2u   l=0.5u
xmsc   ga    cs    tn   VSS  sg13_lv_nmos w=2u   l=0.5u
* 4u/0.5u: low Vsg leaves drain headroom for x up to 1.0 V at ss_cold
xmla   ld    ld    VDD  VDD  sg13_lv_pmos w=4u   l=0.5u
xmlc   ga    ld    VDD  VDD  sg13_lv_pmos w=4u   l=0.5u

* level-shift followers
* 4u/0.5u: shift of about Vth at 2 uA, own well against body effect
xmfx   VSS   x     xs   xs   sg13_lv_pmos w=4u   l=0.5u
xmfc   VSS   VCTRL cs   cs   sg13_lv_pmos w=4u   l=0.5u
* 1u/1u: diode load sets the clamp and a follower pole near 150 MHz
xmix   xs    xs    VDD  VDD  sg13_lv_pmos w=1u   l=1u
xmic   cs    cs    VDD  VDD  sg13_lv_pmos w=1u   l=1u

* pass device, control resistor, Miller capacitor
* 20u/1u: stays near saturation at 16 uA with x = 0.95 V at ss_cold
xmpp   x     ga    VDD  VDD  sg13_lv_pmos w=10u  l=1u m=2
* 130u/0.5u (68 kohm): Kvco of 14 MHz/V at tt, K/Kc 0.18 to 0.20 over corners
xrv    x     VSS   VSS       rppd w=0.5u l=130u b=0
* 0.29 pF: crossover 6 to 10 MHz with at least 65 deg over corners
xcm    ga    x               cap_cmim w=14u l=14u

* ------------------------------------------------------------------------------
* Current summing and starve bias
* ------------------------------------------------------------------------------
* 20u/1u: matched copy of the pass device
xmpm   vn    ga    VDD  VDD  sg13_lv_pmos w=10u  l=1u m=2
* Fixed part from a resistor of the same kind as xrv, so its share of the
* summed current does not move with the sheet resistance. A mirror of IBIAS
* scaled as 1/R^2 and rose with temperature, which put the 20 MHz control
* anywhere from 0.2 V to 0.9 V.
* 135u/0.5u (70 kohm): about 10 uA, 20 MHz at 0.57 V at tt, 0.43 to 0.78 V over corners
xrf    VDD   vn    VSS       rppd w=0.5u l=135u b=0
* 4u/1u and 2u/1u: ring current is half the summed current
xmnd   vn    vn    VSS  VSS  sg13_lv_nmos w=4u   l=1u
xmnm   vp    vn    VSS  VSS  sg13_lv_nmos w=2u   l=1u
xmpd   vp    vp    VDD  VDD  sg13_lv_pmos w=8u   l=1u

* ------------------------------------------------------------------------------
* Five-stage starved ring
* ------------------------------------------------------------------------------
* 8u/1u and 2u/1u: equal rise and fall currents for a 50% duty cycle
* 4u/1u and 2u/1u: gate load of about 60 fF a node, 5 ns a stage at 10 uA
xps1   a1    vp    VDD  VDD  sg13_lv_pmos w=8u   l=1u
xpi1   r1    r5    a1   VDD  sg13_lv_pmos w=4u   l=1u
xni1   r1    r5    b1   VSS  sg13_lv_nmos w=2u   l=1u
xns1   b1    vn    VSS  VSS  sg13_lv_nmos w=2u   l=1u

xps2   a2    vp    VDD  VDD  sg13_lv_pmos w=8u   l=1u
xpi2   r2    r1    a2   VDD  sg13_lv_pmos w=4u   l=1u
xni2   r2    r1    b2   VSS  sg13_lv_nmos w=2u   l=1u
xns2   b2    vn    VSS  VSS  sg13_lv_nmos w=2u   l=1u

xps3   a3    vp    VDD  VDD  sg13_lv_pmos w=8u   l=1u
xpi3   r3    r2    a3   VDD  sg13_lv_pmos w=4u   l=1u
xni3   r3    r2    b3   VSS  sg13_lv_nmos w=2u   l=1u
xns3   b3    vn    VSS  VSS  sg13_lv_nmos w=2u   l=1u

xps4   a4    vp    VDD  VDD  sg13_lv_pmos w=8u   l=1u
xpi4   r4    r3    a4   VDD  sg13_lv_pmos w=4u   l=1u
xni4   r4    r3    b4   VSS  sg13_lv_nmos w=2u   l=1u
xns4   b4    vn    VSS  VSS  sg13_lv_nmos w=2u   l=1u

xps5   a5    vp    VDD  VDD  sg13_lv_pmos w=8u   l=1u
xpi5   r5    r4    a5   VDD  sg13_lv_pmos w=4u   l=1u
xni5   r5    r4    b5   VSS  sg13_lv_nmos w=2u   l=1u
xns5   b5    vn    VSS  VSS  sg13_lv_nmos w=2u   l=1u

* ------------------------------------------------------------------------------
* Squaring and pin buffer
* ------------------------------------------------------------------------------
* 1u/1u: trip point that gives P1 and P2 equal widths
xpq1   ckb   r5    VDD  VDD  sg13_lv_pmos w=1u   l=0.13u
xnq1   ckb   r5    VSS  VSS  sg13_lv_nmos w=1u   l=0.13u
xpq2   ck    ckb   VDD  VDD  sg13_lv_pmos w=2u   l=0.13u
xnq2   ck    ckb   VSS  VSS  sg13_lv_nmos w=1u   l=0.13u
* 2u/1u: drives about 50 fF of pin and counter input
xpo1   ob    ck    VDD  VDD  sg13_lv_pmos w=1u   l=0.13u
xno1   ob    ck    VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
xpo2   VCO_OUT ob  VDD  VDD  sg13_lv_pmos w=2u   l=0.13u
xno2   VCO_OUT ob  VSS  VSS  sg13_lv_nmos w=1u   l=0.13u

* ------------------------------------------------------------------------------
* Non-overlap generator
* ------------------------------------------------------------------------------
* n1 = nor(ckb, d2), n2 = nor(ck, d1)
* 2u: stacked PMOS roughly matched to one NMOS pull-down
xpn1a  s1    ckb   VDD  VDD  sg13_lv_pmos w=2u   l=0.13u
xpn1b  n1    d2    s1   VDD  sg13_lv_pmos w=2u   l=0.13u
xnn1a  n1    ckb   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
xnn1b  n1    d2    VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
xpn2a  s2    ck    VDD  VDD  sg13_lv_pmos w=2u   l=0.13u
xpn2b  n2    d1    s2   VDD  sg13_lv_pmos w=2u   l=0.13u
xnn2a  n2    ck    VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
xnn2b  n2    d1    VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u

* phase drivers
* 8u/4u: edges under 0.3 ns into 220 fF of sequencer input and wire
xpb1a  m1    n1    VDD  VDD  sg13_lv_pmos w=2u   l=0.13u
xnb1a  m1    n1    VSS  VSS  sg13_lv_nmos w=1u   l=0.13u
xpb1b  P1    m1    VDD  VDD  sg13_lv_pmos w=8u   l=0.13u
xnb1b  P1    m1    VSS  VSS  sg13_lv_nmos w=4u   l=0.13u
xpb2a  m2    n2    VDD  VDD  sg13_lv_pmos w=2u   l=0.13u
xnb2a  m2    n2    VSS  VSS  sg13_lv_nmos w=1u   l=0.13u
xpb2b  P2    m2    VDD  VDD  sg13_lv_pmos w=8u   l=0.13u
xnb2b  P2    m2    VSS  VSS  sg13_lv_nmos w=4u   l=0.13u

* Gap delay. A starved inverter on the ring bias makes the gap a fixed share
* of the stage delay, so it stays between 1.3 and 3.4 ns from ff_hot to
* ss_cold instead of following the much wider spread of a gate delay.
* 8u/1u and 2u/1u: same current as a ring stage
* 2u/1u and 1u/1u: load and squaring, about 1.7 ns at 20 MHz
xpg1a  e1    vp    VDD  VDD  sg13_lv_pmos w=8u   l=1u
xpg1b  f1    P1    e1   VDD  sg13_lv_pmos w=1u   l=0.13u
xng1b  f1    P1    h1   VSS  sg13_lv_nmos w=0.5u l=0.13u
xng1a  h1    vn    VSS  VSS  sg13_lv_nmos w=2u   l=1u
xpg1c  d1    f1    VDD  VDD  sg13_lv_pmos w=2u   l=1u
xng1c  d1    f1    VSS  VSS  sg13_lv_nmos w=1u   l=1u
xpg2a  e2    vp    VDD  VDD  sg13_lv_pmos w=8u   l=1u
xpg2b  f2    P2    e2   VDD  sg13_lv_pmos w=1u   l=0.13u
xng2b  f2    P2    h2   VSS  sg13_lv_nmos w=0.5u l=0.13u
xng2a  h2    vn    VSS  VSS  sg13_lv_nmos w=2u   l=1u
xpg2c  d2    f2    VDD  VDD  sg13_lv_pmos w=2u   l=1u
xng2c  d2    f2    VSS  VSS  sg13_lv_nmos w=1u   l=1u

.ends vco
