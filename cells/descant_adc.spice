* descant-edge converter top level: two CDAC halves, switches, trim arrays, EPC, start_gen, ready delay, drivers, engine
.subckt descant_adc vinp vinm vrefp vrefn vcm clk rst_n start data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 done cal_done cal_fail trim4 trim3 trim2 trim1 trim0 vdd vss

* engine and its bridges
Xengine clk rst_n start ready_engine comp smp_i smp_top_i cmp_i d9_i d8_i d7_i d6_i d5_i d4_i d3_i d2_i d1_i d0_i tp4_i tp3_i tp2_i tp1_i tp0_i tn4_i tn3_i tn2_i tn1_i tn0_i data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 done cal_done cal_fail trim4 trim3 trim2 trim1 trim0 sar_engine_io
Xdrivers smp_i smp_top_i cmp_i tp4_i tp3_i tp2_i tp1_i tp0_i tn4_i tn3_i tn2_i tn1_i tn0_i smp smp_top cmp tp4 tp3 tp2 tp1 tp0 tn4 tn3 tn2 tn1 tn0 vdd vss drivers
Xdac_drivers d9_i d8_i d7_i d6_i d5_i d4_i d3_i d2_i d1_i d0_i dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 vdd vss dac_drivers

* P half
Xcdac_p top_p bot_p9 bot_p8 bot_p7 bot_p6 bot_p5 bot_p4 bot_p3 bot_p2 bot_p1 bot_p0 bot_pd vss cdac_half
Xbp_p9 bot_p9 vinp vrefp vrefn smp dp9 vdd vss bp_switch
Xbp_p8 bot_p8 vinp vrefp vrefn smp dp8 vdd vss bp_switch
Xbp_p7 bot_p7 vinp vrefp vrefn smp dp7 vdd vss bp_switch
Xbp_p6 bot_p6 vinp vrefp vrefn smp dp6 vdd vss bp_switch
Xbp_p5 bot_p5 vinp vrefp vrefn smp dp5 vdd vss bp_switch
Xbp_p4 bot_p4 vinp vrefp vrefn smp dp4 vdd vss bp_switch
Xbp_p3 bot_p3 vinp vrefp vrefn smp dp3 vdd vss bp_switch
Xbp_p2 bot_p2 vinp vrefp vrefn smp dp2 vdd vss bp_switch
Xbp_p1 bot_p1 vinp vrefp vrefn smp dp1 vdd vss bp_switch
Xbp_p0 bot_p0 vinp vrefp vrefn smp dp0 vdd vss bp_switch
Xbp_pd bot_pd vinp vrefp vrefn smp vss vdd vss bp_switch
Xtop_p top_p vcm smp_top vrefp vss top_switch
Xtrim_p top_p tp4 tp3 tp2 tp1 tp0 vrefp vrefn vdd vss trim_array

* N half
Xcdac_n top_n bot_n9 bot_n8 bot_n7 bot_n6 bot_n5 bot_n4 bot_n3 bot_n2 bot_n1 bot_n0 bot_nd vss cdac_half
Xbp_n9 bot_n9 vinm vrefp vrefn smp dn9 vdd vss bp_switch
Xbp_n8 bot_n8 vinm vrefp vrefn smp dn8 vdd vss bp_switch
Xbp_n7 bot_n7 vinm vrefp vrefn smp dn7 vdd vss bp_switch
Xbp_n6 bot_n6 vinm vrefp vrefn smp dn6 vdd vss bp_switch
Xbp_n5 bot_n5 vinm vrefp vrefn smp dn5 vdd vss bp_switch
Xbp_n4 bot_n4 vinm vrefp vrefn smp dn4 vdd vss bp_switch
Xbp_n3 bot_n3 vinm vrefp vrefn smp dn3 vdd vss bp_switch
Xbp_n2 bot_n2 vinm vrefp vrefn smp dn2 vdd vss bp_switch
Xbp_n1 bot_n1 vinm vrefp vrefn smp dn1 vdd vss bp_switch
Xbp_n0 bot_n0 vinm vrefp vrefn smp dn0 vdd vss bp_switch
Xbp_nd bot_nd vinm vrefp vrefn smp vss vdd vss bp_switch
Xtop_n top_n vcm smp_top vrefp vss top_switch
Xtrim_n top_n tn4 tn3 tn2 tn1 tn0 vrefp vrefn vdd vss trim_array

* comparator: inp on the N top plate, so comp high keeps the trial bit
Xstart clk cmp ring_start vdd vss start_gen
Xepc top_n top_p ring_start ready comp vdd vss epc
Xready ready ready_engine vdd vss ready_delay

* wire load estimates for the long control and plate nets
Cw_smp smp vss 25f
Cw_smp_top smp_top vss 8f
Cw_cmp cmp vss 3f
Cw_top_p top_p vss 10f
Cw_top_n top_n vss 10f
Cw_ring_start ring_start vss 3f
Cw_ready ready vss 2f
Cw_comp comp vss 2f
Cw_ready_engine ready_engine vss 2f
.ends descant_adc
