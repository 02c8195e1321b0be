* supplies and references
Vdd vdd 0 {vdd}
Vrefp vrefp_src 0 {vrefp}
Rrefp vrefp_src vrefp 10
Vrefn vrefn_src 0 0
Rrefn vrefn_src vrefn 10
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 10

* clock
Vclk clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
Rclk clk_src clk 50

* test input on the load bottom plates, altered by the script while the top plates float
Vbp bp_src 0 dc {vcm}
Rbp bp_src bp 10
Vbn bn_src 0 dc {vcm}
Rbn bn_src bn 10

* top plates as in the offset fixture, with the top switches and trim arrays of the converter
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

* gate drivers, every trim plate held on vrefn
Xdrivers 0 smp_top_i cmp_i 0 0 0 0 0 0 0 0 0 0 smp smp_top cmp tp4 tp3 tp2 tp1 tp0 tn4 tn3 tn2 tn1 tn0 vdd 0 drivers

* comparator, inp on the N top plate as in the converter
Xstart clk cmp ring_start vdd 0 start_gen
Xepc top_n top_p ring_start ready comp vdd 0 epc

* wire loads of the converter top level
Cw_smp_top smp_top 0 8f
Cw_cmp cmp 0 3f
Cw_top_p top_p 0 10f
Cw_top_n top_n 0 10f
Cw_ring_start ring_start 0 3f
Cw_ready ready 0 2f
Cw_comp comp 0 2f

* KLU, and the charge floor and trtol of the comparator benches, whose decision times were shown to converge
* at these settings (runs/tolerance)
.option klu
.option chgtol=1e-17 trtol=1
