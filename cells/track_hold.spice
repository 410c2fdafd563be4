* ------------------------------------------------------------------------------
* track_hold.spice  early and late bottom-plate samplers
* ------------------------------------------------------------------------------

.subckt track_hold VDD VSS RXIN VREF TE TL SAE SAL BTE BTEB BTL BTLB XBB XBBB

* ------------------------------------------------------------------------------
* Early channel
* ------------------------------------------------------------------------------

* Cu_E, two 0.49 pF units
xcue1  TE    BE    cap_cmim w=18.02u l=18.02u
xcue2  TE    BE    cap_cmim w=18.02u l=18.02u

* top-plate sampling switch
xsae   TE    SAE   VREF  VSS  sg13_lv_nmos w=4u  l=0.13u

* bottom-plate switch
* 16u/32u because both halves are near threshold at mid-rail at ss_cold,
* where the pair is still about 1.5 kohm, enough for 9 tau in H4. The joined
* bottom plates float in the transfer, so whatever charge the switch leaves
* on them is transferred too. Half-size dummies take it back.
xbten  BE    BTE   RXIN  VSS  sg13_lv_nmos w=16u l=0.13u
xbtep  BE    BTEB  RXIN  VDD  sg13_lv_pmos w=32u l=0.13u
xbtend BE    BTEB  BE    VSS  sg13_lv_nmos w=8u  l=0.13u
xbtepd BE    BTE   BE    VDD  sg13_lv_pmos w=16u l=0.13u

* ------------------------------------------------------------------------------
* Late channel
* ------------------------------------------------------------------------------

* Cu_L, two 0.49 pF units
xcul1  TL    BL    cap_cmim w=18.02u l=18.02u
xcul2  TL    BL    cap_cmim w=18.02u l=18.02u

* top-plate sampling switch
xsal   TL    SAL   VREF  VSS  sg13_lv_nmos w=4u  l=0.13u

* bottom-plate switch
xbtln  BL    BTL   RXIN  VSS  sg13_lv_nmos w=16u l=0.13u
xbtlp  BL    BTLB  RXIN  VDD  sg13_lv_pmos w=32u l=0.13u
xbtlnd BL    BTLB  BL    VSS  sg13_lv_nmos w=8u  l=0.13u
xbtlpd BL    BTL   BL    VDD  sg13_lv_pmos w=16u l=0.13u

* ------------------------------------------------------------------------------
* Bottom-plate join
* ------------------------------------------------------------------------------

* Sized for the transfer at ss_cold, with dummies on both plates so that the
* result does not depend on whether XBB or XEF opens first.
xxbbn  BE    XBB   BL    VSS  sg13_lv_nmos w=32u l=0.13u
xxbbp  BE    XBBB  BL    VDD  sg13_lv_pmos w=64u l=0.13u
xxbend BE    XBBB  BE    VSS  sg13_lv_nmos w=16u l=0.13u
xxbepd BE    XBB   BE    VDD  sg13_lv_pmos w=32u l=0.13u
xxblnd BL    XBBB  BL    VSS  sg13_lv_nmos w=16u l=0.13u
xxblpd BL    XBB   BL    VDD  sg13_lv_pmos w=32u l=0.13u

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

* bottom plate to substrate with its wire, the same on both channels
cbe    BE    VSS   20f
cbl    BL    VSS   20f
cte    TE    VSS   4f
ctl    TL    VSS   4f
crxin  RXIN  VSS   20f
cvref  VREF  VSS   20f
csae   SAE   VSS   10f
csal   SAL   VSS   10f
cbte   BTE   VSS   10f
cbteb  BTEB  VSS   10f
cbtl   BTL   VSS   10f
cbtlb  BTLB  VSS   10f
cxbb   XBB   VSS   10f
cxbbb  XBBB  VSS   10f

.ends track_hold
