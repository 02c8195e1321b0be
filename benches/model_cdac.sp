* supplies and references
Vdd vdd 0 {vdd}
Vrefp vrefp_src 0 {vrefp}
Rrefp vrefp_src vrefp 10
Vrefn vrefn_src 0 0
Rrefn vrefn_src vrefn 10

* common mode, one source for each top switch so that the charge sampled on a half can be read
Vcm_p cm_p_src 0 {vcm}
Rcm_p cm_p_src cm_p 10
Vcm_n cm_n_src 0 {vcm}
Rcm_n cm_n_src cm_n 10

* clock, for start_gen, which holds the ring in reset while cmp is low
Vclk clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
Rclk clk_src clk 50

* bottom plates: a step of both halves for the sampled charge, under each bit's own steps
Vsample_p common_p 0 pwl(0 {vcm} {charge_up} {vcm} {charge_up+2n} {vcm+charge_step} {charge_down} {vcm+charge_step} {charge_down+2n} {vcm})
Vsample_n common_n 0 pwl(0 {vcm} {charge_up} {vcm} {charge_up+2n} {vcm+charge_step} {charge_down} {vcm+charge_step} {charge_down+2n} {vcm})

* CDAC halves, top switches and trim arrays as in the converter
Xcdac_p top_p bot_p9 bot_p8 bot_p7 bot_p6 bot_p5 bot_p4 bot_p3 bot_p2 bot_p1 bot_p0 bot_pd 0 cdac_half
Xcdac_n top_n bot_n9 bot_n8 bot_n7 bot_n6 bot_n5 bot_n4 bot_n3 bot_n2 bot_n1 bot_n0 bot_nd 0 cdac_half
Xtop_p top_p cm_p smp_top vrefp 0 top_switch
Xtop_n top_n cm_n smp_top vrefp 0 top_switch
Xtrim_p top_p tp4 tp3 tp2 tp1 tp0 vrefp vrefn vdd 0 trim_array
Xtrim_n top_n tn4 tn3 tn2 tn1 tn0 vrefp vrefn vdd 0 trim_array

* gate drivers; the sample switches are not in this fixture
Xdrivers 0 smp_top_i cmp_i tp4_i tp3_i tp2_i tp1_i tp0_i tn4_i tn3_i tn2_i tn1_i tn0_i smp smp_top cmp tp4 tp3 tp2 tp1 tp0 tn4 tn3 tn2 tn1 tn0 vdd 0 drivers

* comparator in reset, a load on the top plates as in the converter
Xstart clk cmp ring_start vdd 0 start_gen
Xepc top_n top_p ring_start ready comp vdd 0 epc

* wire loads of the converter top level
Cw_smp_top smp_top 0 8f
Cw_cmp cmp 0 3f
Vcmp cmp_i 0 0
Cw_top_p top_p 0 10f
Cw_top_n top_n 0 10f
Cw_ring_start ring_start 0 3f
Cw_ready ready 0 2f
Cw_comp comp 0 2f

* KLU, as in the converter fixtures
.option klu
