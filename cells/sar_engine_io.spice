* sar_engine through d_cosim, with bridges to analog nodes
.subckt sar_engine_io clk rst_n start ready comp smp_i smp_top_i cmp_i d9_i d8_i d7_i d6_i d5_i d4_i d3_i d2_i d1_i d0_i tp4_i tp3_i tp2_i tp1_i tp0_i tn4_i tn3_i tn2_i tn1_i tn0_i data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 done cal_done cal_fail trim4 trim3 trim2 trim1 trim0

* inputs, 100 ps after the threshold
.model engine_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=100p fall_delay=100p)
ain [clk rst_n start ready comp] [d_clk d_rst_n d_start d_ready d_comp] engine_in

* The library's shim keeps the previous outputs in one static table, so a deck can hold only
* one instance of this subcircuit. The 1 ns delay stands in for clock to output.
.model engine d_cosim(simulation="$ROOT/build/cosim/sar_engine_cosim.so" delay=1n)
aengine [d_clk d_rst_n d_start d_ready d_comp]
+ [d_smp d_smp_top d_cmp d_d9 d_d8 d_d7 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0
+  d_tp4 d_tp3 d_tp2 d_tp1 d_tp0 d_tn4 d_tn3 d_tn2 d_tn1 d_tn0
+  d_data9 d_data8 d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0
+  d_done d_cal_done d_cal_fail d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] engine

* outputs, 1 ns ramps from 0 to vdd
.model engine_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=1n t_fall=1n)
aout [d_smp d_smp_top d_cmp d_d9 d_d8 d_d7 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0
+  d_tp4 d_tp3 d_tp2 d_tp1 d_tp0 d_tn4 d_tn3 d_tn2 d_tn1 d_tn0
+  d_data9 d_data8 d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0
+  d_done d_cal_done d_cal_fail d_trim4 d_trim3 d_trim2 d_trim1 d_trim0]
+ [smp_i smp_top_i cmp_i d9_i d8_i d7_i d6_i d5_i d4_i d3_i d2_i d1_i d0_i
+  tp4_i tp3_i tp2_i tp1_i tp0_i tn4_i tn3_i tn2_i tn1_i tn0_i
+  data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+  done cal_done cal_fail trim4 trim3 trim2 trim1 trim0] engine_out
.ends sar_engine_io
