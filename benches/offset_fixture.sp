* supplies and references
Vdd vdd 0 {vdd}
Vrefp vrefp_src 0 {vrefp}
Rrefp vrefp_src vrefp 10
Vrefn vrefn_src 0 0
Rrefn vrefn_src vrefn 10
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 10

* clock, reset and conversion request, held high for back-to-back conversions
Vclk clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 2.2u 0 2.202u {vdd})
Rrst rst_src rst_n 50
Vstart start_src 0 pwl(0 0 {t_start} 0 {t_start+2e-9} {vdd})
Rstart start_src start 50

* test input on the load bottom plates, stepped by the script between pauses
Vbp bp_src 0 dc {vcm}
Rbp bp_src bp 1k
Vbn bn_src 0 dc {vcm}
Rbn bn_src bn 1k

* engine and drivers
Xengine clk rst_n start ready_engine comp smp_i smp_top_i cmp_i d9_i d8_i d7_i d6_i d5_i d4_i d3_i d2_i d1_i d0_i tp4_i tp3_i tp2_i tp1_i tp0_i tn4_i tn3_i tn2_i tn1_i tn0_i data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 done cal_done cal_fail trim4 trim3 trim2 trim1 trim0 sar_engine_io
Xdrivers smp_i smp_top_i cmp_i tp4_i tp3_i tp2_i tp1_i tp0_i tn4_i tn3_i tn2_i tn1_i tn0_i smp smp_top cmp tp4 tp3 tp2 tp1 tp0 tn4 tn3 tn2 tn1 tn0 vdd 0 drivers

* top plates: load caps, top switches, trim arrays
* The 1024 units of a CDAC half (1.75 um): the kit's MIM with m=1024 for the capacitance at every cap corner
* (the model's edge offset on each side of a unit follows the corner, as in the half) and mult=1024 for the
* mismatch of 1024 units (the model divides its draw by the square root of area times mult), with the half's
* top routing and bottom-plate parasitics (cdac_half estimates)
xload_p top_p bp sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 m=1024 mult=1024
xload_n top_n bn sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 m=1024 mult=1024
Ctop_p top_p 0 80f
Ctop_n top_n 0 80f
Cbot_p bp 0 520f
Cbot_n bn 0 520f
Xtop_p top_p vcm smp_top vrefp 0 top_switch
Xtop_n top_n vcm smp_top vrefp 0 top_switch
Xtrim_p top_p tp4 tp3 tp2 tp1 tp0 vrefp vrefn vdd 0 trim_array
Xtrim_n top_n tn4 tn3 tn2 tn1 tn0 vrefp vrefn vdd 0 trim_array

* comparator
Xstart clk cmp ring_start vdd 0 start_gen
Xepc top_n top_p ring_start ready comp vdd 0 epc
Xready ready ready_engine vdd 0 ready_delay

* device bypass: about 15% less CPU on this long search (same trim code and plate steps to 0.04% in a trial run)
.option bypass=1

* KLU solver: same trim code and trip point within 0.1 mV as Sparse (tt, nominal). Its CPU gain ranged
* from 1.0 to 1.3 times in runs side by side, depending on the load beside them.
.option klu

* Charge floor of the truncation-error test, as in the comparator benches: at the default 1e-14 C the
* ring's race timed out falsely within about 0.2 mV of balance (runs/tolerance). A sine gated on the race in
* its place was not kept (runs/tolerance_race, and the design-failure note on the charge floor).
.option chgtol=1e-17
