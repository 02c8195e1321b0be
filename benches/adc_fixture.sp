* supplies and references
Vdd vdd 0 {vdd}
Vrefp vrefp_src 0 {vrefp}
Rrefp vrefp_src vrefp 10
Vrefn vrefn_src 0 0
Rrefn vrefn_src vrefn 10
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 10

* clock and reset
Vclk clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 2.2u 0 2.202u {vdd})
Rrst rst_src rst_n 50
Rstart start_src start 50

* inputs through the source impedance
Rinp vinp_src vinp 1k
Rinm vinm_src vinm 1k

Xadc vinp vinm vrefp vrefn vcm clk rst_n start data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 done cal_done cal_fail trim4 trim3 trim2 trim1 trim0 vdd 0 descant_adc

* device bypass, as in the offset fixture
.option bypass=1

* KLU solver: same codes and trim code as Sparse, power within 0.4% (tt), 1.29 times less CPU in one pair of runs
.option klu

* Charge floor of the truncation-error test, as in the comparator benches: at the default 1e-14 C the
* ring's race timed out falsely within about 0.2 mV of balance (runs/tolerance). A sine gated on the race in
* its place was not kept (runs/tolerance_race, and the design-failure note on the charge floor).
.option chgtol=1e-17
