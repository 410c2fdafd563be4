* ------------------------------------------------------------------------------
* slicer.spice  ternary slicer of two StrongARM comparators
* ------------------------------------------------------------------------------

.subckt slicer VDD VSS RXIN VTHP VTHN CLK DPOS DNEG

* positive mark
xpos  VDD VSS RXIN VTHP CLK DPOS DPOSN strongarm

* negative mark
xneg  VDD VSS VTHN RXIN CLK DNEG DNEGN strongarm

.ends slicer
