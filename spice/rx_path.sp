* ============================================================================
* rx_path.sp  one half-rate path: summer, slicers, latches, deserialiser
* ============================================================================
* The same path serves even and odd. The lane hands the odd path its clocks
* turned by 180 degrees, so ci is always the path's own sampling clock.
* The dvt_ parameters are the delvtrand of the input devices on inp (_p)
* and inn (_n) of the summer and the two slicers, 0 on a die without mismatch.

.subckt rx_path inp inn d1p d1n q qb clkd clka ci cib cq cqb ck3g ck1g5
+ tap1_5 tap1_4 tap1_3 tap1_2 tap1_1 tap1_0
+ tap2_5 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0
+ dacd_7 dacd_6 dacd_5 dacd_4 dacd_3 dacd_2 dacd_1 dacd_0
+ daca_7 daca_6 daca_5 daca_4 daca_3 daca_2 daca_1 daca_0
+ sel_1 sel_0 word_3 word_2 word_1 word_0 err_3 err_2 err_1 err_0
+ vbn vdd_sum vdd_slc vdd_des vss
+ dvt_sum_p=0 dvt_sum_n=0 dvt_data_p=0 dvt_data_n=0 dvt_aux_p=0 dvt_aux_n=0

* summer with tap 1 from the other path and tap 2 from its own
xsum inp inn d1p d1n qd qdb
+ tap1_5 tap1_4 tap1_3 tap1_2 tap1_1 tap1_0
+ tap2_5 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0
+ sump sumn vbn vdd_sum vss summer dvtp=dvt_sum_p dvtn=dvt_sum_n

* data slicer
xsad sump sumn clkd sadp sadn
+ dacd_7 dacd_6 dacd_5 dacd_4 dacd_3 dacd_2 dacd_1 dacd_0
+ vbn vdd_slc vss strongarm dvtp=dvt_data_p dvtn=dvt_data_n
xlad sadp sadn q qb qd qdb vdd_slc vss sr_latch

* auxiliary slicer on the same summer node
xsaa sump sumn clka saap saan
+ daca_7 daca_6 daca_5 daca_4 daca_3 daca_2 daca_1 daca_0
+ vbn vdd_slc vss strongarm dvtp=dvt_aux_p dvtn=dvt_aux_n
xlaa saap saan qa qab qad qadb vdd_slc vss sr_latch

* deserialiser
xdes qd qad ci cib cq cqb ck3g ck1g5 sel_1 sel_0
+ word_3 word_2 word_1 word_0 err_3 err_2 err_1 err_0 vdd_des vss deser

* wires between blocks
cw_sump sump vss {1f * wire_scale}
cw_sumn sumn vss {1f * wire_scale}
cw_sadp sadp vss {1f * wire_scale}
cw_sadn sadn vss {1f * wire_scale}
cw_saap saap vss {1f * wire_scale}
cw_saan saan vss {1f * wire_scale}
cw_qd   qd   vss {1f * wire_scale}
cw_qdb  qdb  vss {1f * wire_scale}
cw_qad  qad  vss {1f * wire_scale}
cw_qa   qa   vss {1f * wire_scale}
cw_qab  qab  vss {1f * wire_scale}
.ends rx_path
