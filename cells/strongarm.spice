* ------------------------------------------------------------------------------
* strongarm.spice  rail-to-rail StrongARM comparator with SR latch
* ------------------------------------------------------------------------------

.subckt strongarm VDD VSS INP INM CLK OUTP OUTN

* clock complement
xci1  CLKB  CLK   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u   $ 0.5u: drives one tail and two resets
xci2  CLKB  CLK   VDD   VDD  sg13_lv_pmos w=1u   l=0.13u   $ 1u: balanced edges

* NMOS input pair, for inputs above about 0.6 V
* The NMOS pair is nearly off at 0.44 V at ss_cold, so the PMOS stage below
* carries the low threshold through the two fold devices.
xtn   TAIL  CLK   VSS   VSS  sg13_lv_nmos w=1u   l=1u      $ long: low pair current for gain and kickback
xn1   X     INP   TAIL  VSS  sg13_lv_nmos w=4u   l=1u ng=2    $ 4 um2: 2.8 mV sigma offset
xn2   Y     INM   TAIL  VSS  sg13_lv_nmos w=4u   l=1u ng=2    $ 4 um2: 2.8 mV sigma offset

* PMOS dynamic preamplifier, for inputs below about 0.6 V
xtp   PT    CLKB  VDD   VDD  sg13_lv_pmos w=2u   l=0.13u   $ 2u: sets the preamp ramp against its load
xp1   AP    INP   PT    VDD  sg13_lv_pmos w=4u   l=0.5u ng=2  $ 2 um2: 2.2 mV sigma offset
xp2   BP    INM   PT    VDD  sg13_lv_pmos w=4u   l=0.5u ng=2  $ 2 um2: 2.2 mV sigma offset
xrp1  AP    CLKB  VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u   $ min: reset only
xrp2  BP    CLKB  VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u   $ min: reset only
xf1   X     BP    TAIL  VSS  sg13_lv_nmos w=2u   l=0.3u    $ 0.6 um2: offset divided by the preamp gain
xf2   Y     AP    TAIL  VSS  sg13_lv_nmos w=2u   l=0.3u    $ 0.6 um2: offset divided by the preamp gain

* cross-coupled latch
xn3   SN    SP    X     VSS  sg13_lv_nmos w=2u   l=0.3u    $ 0.6 um2: keeps the latch offset small
xn4   SP    SN    Y     VSS  sg13_lv_nmos w=2u   l=0.3u    $ 0.6 um2: keeps the latch offset small
xp3   SN    SP    VDD   VDD  sg13_lv_pmos w=2u   l=0.3u    $ 0.6 um2: keeps the latch offset small
xp4   SP    SN    VDD   VDD  sg13_lv_pmos w=2u   l=0.3u    $ 0.6 um2: keeps the latch offset small

* reset
xr1   SN    CLK   VDD   VDD  sg13_lv_pmos w=0.5u l=0.13u   $ 0.5u: reset in a few ns
xr2   SP    CLK   VDD   VDD  sg13_lv_pmos w=0.5u l=0.13u   $ 0.5u: reset in a few ns
xr3   X     CLK   VDD   VDD  sg13_lv_pmos w=0.5u l=0.13u   $ 0.5u: clears the pair drains
xr4   Y     CLK   VDD   VDD  sg13_lv_pmos w=0.5u l=0.13u   $ 0.5u: clears the pair drains

* output inverters
* The latch inputs must load SN and SP equally whatever the stored decision.
* A NAND latch hung directly on SN and SP gave about 20 mV of hysteresis.
xb1   SNB   SN    VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u   $ min: equal light load on SN
xb2   SNB   SN    VDD   VDD  sg13_lv_pmos w=0.6u l=0.13u   $ 0.6u: balanced threshold
xb3   SPB   SP    VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u   $ min: equal light load on SP
xb4   SPB   SP    VDD   VDD  sg13_lv_pmos w=0.6u l=0.13u   $ 0.6u: balanced threshold

* SR latch, NOR
xs1   S1    OUTN  VDD   VDD  sg13_lv_pmos w=1u   l=0.13u   $ 1u: series pair drives the output load
xs2   OUTP  SPB   S1    VDD  sg13_lv_pmos w=1u   l=0.13u   $ 1u: series pair drives the output load
xs3   OUTP  OUTN  VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u   $ 0.5u: drives the sequencer input
xs4   OUTP  SPB   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u   $ 0.5u: drives the sequencer input
xs5   S2    OUTP  VDD   VDD  sg13_lv_pmos w=1u   l=0.13u   $ 1u: series pair drives the output load
xs6   OUTN  SNB   S2    VDD  sg13_lv_pmos w=1u   l=0.13u   $ 1u: series pair drives the output load
xs7   OUTN  OUTP  VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u   $ 0.5u: drives the sequencer input
xs8   OUTN  SNB   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u   $ 0.5u: drives the sequencer input

.ends strongarm
