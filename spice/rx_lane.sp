* ============================================================================
* rx_lane.sp  Cinra receiver lane from pads to words
* ============================================================================
* One supply per energy group: vdd_term (termination bias and reference),
* vdd_ctle, vdd_sum, vdd_slc, vdd_clk and vdd_des.

.subckt rx_lane padp padn ckip ckin ckqp ckqn iref rstb cal_en
+ ctle_3 ctle_2 ctle_1 ctle_0
+ pi_5 pi_4 pi_3 pi_2 pi_1 pi_0
+ tap1e_5 tap1e_4 tap1e_3 tap1e_2 tap1e_1 tap1e_0
+ tap2e_5 tap2e_4 tap2e_3 tap2e_2 tap2e_1 tap2e_0
+ tap1o_5 tap1o_4 tap1o_3 tap1o_2 tap1o_1 tap1o_0
+ tap2o_5 tap2o_4 tap2o_3 tap2o_2 tap2o_1 tap2o_0
+ dacde_7 dacde_6 dacde_5 dacde_4 dacde_3 dacde_2 dacde_1 dacde_0
+ dacae_7 dacae_6 dacae_5 dacae_4 dacae_3 dacae_2 dacae_1 dacae_0
+ dacdo_7 dacdo_6 dacdo_5 dacdo_4 dacdo_3 dacdo_2 dacdo_1 dacdo_0
+ dacao_7 dacao_6 dacao_5 dacao_4 dacao_3 dacao_2 dacao_1 dacao_0
+ sele_1 sele_0 selo_1 selo_0
+ worde_3 worde_2 worde_1 worde_0 erre_3 erre_2 erre_1 erre_0
+ wordo_3 wordo_2 wordo_1 wordo_0 erro_3 erro_2 erro_1 erro_0
+ ck1g5
+ vdd_term vdd_ctle vdd_sum vdd_slc vdd_clk vdd_des vss
+ dvt_sum_p_e=0 dvt_sum_n_e=0 dvt_data_p_e=0 dvt_data_n_e=0 dvt_aux_p_e=0 dvt_aux_n_e=0
+ dvt_sum_p_o=0 dvt_sum_n_o=0 dvt_data_p_o=0 dvt_data_n_o=0 dvt_aux_p_o=0 dvt_aux_n_o=0

* ----------------------------------------------------------------------------
* Front end
* ----------------------------------------------------------------------------
xbias iref vbn vdd_term vss bias
xterm padp padn tp tn cal_en vbn vdd_term vss rx_term
xctle tp tn cp cn ctle_3 ctle_2 ctle_1 ctle_0 vbn vdd_ctle vss ctle

* ----------------------------------------------------------------------------
* Clocks
* ----------------------------------------------------------------------------
xclk ckip ckin ckqp ckqn ci cib cq cqb vbn vdd_clk vss clkbuf
xpi ci cib cq cqb pi_5 pi_4 pi_3 pi_2 pi_1 pi_0 ck ckb vbn vdd_clk vss pi
xdiv ci cib ck3g ck1g5 rstb vdd_clk vss divider

* ----------------------------------------------------------------------------
* Paths
* ----------------------------------------------------------------------------
xeven cp cn qo qob qe qeb ci ck ci cib cq cqb ck3g ck1g5
+ tap1e_5 tap1e_4 tap1e_3 tap1e_2 tap1e_1 tap1e_0
+ tap2e_5 tap2e_4 tap2e_3 tap2e_2 tap2e_1 tap2e_0
+ dacde_7 dacde_6 dacde_5 dacde_4 dacde_3 dacde_2 dacde_1 dacde_0
+ dacae_7 dacae_6 dacae_5 dacae_4 dacae_3 dacae_2 dacae_1 dacae_0
+ sele_1 sele_0 worde_3 worde_2 worde_1 worde_0 erre_3 erre_2 erre_1 erre_0
+ vbn vdd_sum vdd_slc vdd_des vss rx_path
+ dvt_sum_p=dvt_sum_p_e dvt_sum_n=dvt_sum_n_e dvt_data_p=dvt_data_p_e dvt_data_n=dvt_data_n_e
+ dvt_aux_p=dvt_aux_p_e dvt_aux_n=dvt_aux_n_e

xodd cp cn qe qeb qo qob cib ckb cib ci cqb cq ck3g ck1g5
+ tap1o_5 tap1o_4 tap1o_3 tap1o_2 tap1o_1 tap1o_0
+ tap2o_5 tap2o_4 tap2o_3 tap2o_2 tap2o_1 tap2o_0
+ dacdo_7 dacdo_6 dacdo_5 dacdo_4 dacdo_3 dacdo_2 dacdo_1 dacdo_0
+ dacao_7 dacao_6 dacao_5 dacao_4 dacao_3 dacao_2 dacao_1 dacao_0
+ selo_1 selo_0 wordo_3 wordo_2 wordo_1 wordo_0 erro_3 erro_2 erro_1 erro_0
+ vbn vdd_sum vdd_slc vdd_des vss rx_path
+ dvt_sum_p=dvt_sum_p_o dvt_sum_n=dvt_sum_n_o dvt_data_p=dvt_data_p_o dvt_data_n=dvt_data_n_o
+ dvt_aux_p=dvt_aux_p_o dvt_aux_n=dvt_aux_n_o

* ----------------------------------------------------------------------------
* Wires between blocks
* ----------------------------------------------------------------------------
cw_vbn  vbn  vss {1f * wire_scale}
cw_tp   tp   vss {1f * wire_scale}
cw_tn   tn   vss {1f * wire_scale}
cw_cp   cp   vss {1f * wire_scale}
cw_cn   cn   vss {1f * wire_scale}
cw_ci   ci   vss {1f * wire_scale}
cw_cib  cib  vss {1f * wire_scale}
cw_cq   cq   vss {1f * wire_scale}
cw_cqb  cqb  vss {1f * wire_scale}
cw_ck   ck   vss {1f * wire_scale}
cw_ckb  ckb  vss {1f * wire_scale}
cw_ck3g ck3g vss {1f * wire_scale}
cw_ck1g5 ck1g5 vss {1f * wire_scale}
cw_qe   qe   vss {1f * wire_scale}
cw_qeb  qeb  vss {1f * wire_scale}
cw_qo   qo   vss {1f * wire_scale}
cw_qob  qob  vss {1f * wire_scale}
.ends rx_lane
