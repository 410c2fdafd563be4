* ------------------------------------------------------------------------------
* quiet_line.inc  quiet line, slicer thresholds and output loads
* ------------------------------------------------------------------------------

* quiet line at the common mode
vtx    tx 0 0.6
rline  tx line_a 50
rline0 line_a line_n0 100
cline0 line_n0 0 52.75p
rline1 line_n0 line_n1 100
cline1 line_n1 0 52.75p
rline2 line_n1 line_n2 100
cline2 line_n2 0 52.75p
rline3 line_n2 rxin 100
cline3 rxin 0 52.75p

* slicer thresholds at half the received peak of 0.329 V
vthp  vthp_src 0 0.7644
rthp  vthp_src vthp 1k
cthp  vthp 0 1p
vthn  vthn_src 0 0.4356
rthn  vthn_src vthn 1k
cthn  vthn 0 1p

* next-stage loads
cclkrec clkrec 0 20f
cdpos   dpos 0 20f
cdneg   dneg 0 20f
cvco    vco_out 0 20f
