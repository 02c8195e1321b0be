* epc_energy: comparison energy at 0.5 mV over that at 20 mV, both signs

* supplies
vepc vdd_epc 0 {vdd}
vgen vdd_gen 0 {vdd}
vref vdd_ref 0 {vdd}

* inputs, top plates
vinp inp_src 0 pwl(0 {vcm+0.25m} 4101n {vcm+0.25m} 4102n {vcm-0.25m} 8101n {vcm-0.25m} 8102n {vcm+10m} 12101n {vcm+10m} 12102n {vcm-10m})
vinm inm_src 0 pwl(0 {vcm-0.25m} 4101n {vcm-0.25m} 4102n {vcm+0.25m} 8101n {vcm+0.25m} 8102n {vcm-10m} 12101n {vcm-10m} 12102n {vcm+10m})
rinp inp_src inp 1k
rinm inm_src inm 1k
* A CDAC half's 1024 units of 1.75 um: the kit's MIM with m=1024 for the capacitance at every cap corner (the
* model's edge offset on each side of a unit follows the corner, as in the half) and mult=1024 for the
* mismatch of 1024 units (the model divides its draw by the square root of area times mult)
xcp inp 0 sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 m=1024 mult=1024
xcm inm 0 sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 m=1024 mult=1024

* clock and cmp
vclk clk_src 0 pulse(0 {vdd} 100n 2n 2n 1998n 4000n)
rclk clk_src clk 50
vcmp cmp_src 0 pwl(0 0 101n 0 103n {vdd})
rcmp cmp_src cmp 50

xgen clk cmp start vdd_gen 0 start_gen
xepc inp inm start ready comp vdd_epc 0 epc
cready ready 0 5f
ccomp comp 0 5f

.control
set num_threads=1
option klu
* Keep trtol at 1. With the default of 7 and a 1 ns step limit the ring's
* timing is lost, and a -1 mV decision came out with the wrong sign.
option trtol=1
* chgtol 1e-17: the ring's node charges are a few fC, below the default charge floor of 1e-14 C in the
* truncation-error test, so that floor set the step. With it the race timed out falsely below 0.2 mV. At 1e-17
* decision times stay within 5% of reltol 1e-4 at the same floor from 20 uV (tt) and 50 uV (ss_cold), runs/tolerance.
* A sine gated on the race in its place (runs/tolerance_race) was not kept: at a 300 or 100 ps period it moved
* the ss_cold decisions at +-20 uV by more than 5%, and at 100 ps it cost more than this floor at ss_cold.
option chgtol=1e-17
save start ready vdd_ref vepc#branch
tran 1n 12600n 0 10n
let half = v(vdd_ref)[0]/2
let supply = v(vdd_ref)[0]

* energy from START rising to 10 ns after ready
let k = 0
let energy = vector(4)
while k < 4
  let from = 100n + 4u*k
  meas tran t_start when v(start)=$&half rise=1 td=$&from
  meas tran t_ready when v(ready)=$&half rise=1 td=$&from
  let t_end = t_ready + 10n
  meas tran charge integ vepc#branch from=$&t_start to=$&t_end
  let energy[k] = -charge*supply*1e12
  let k = k + 1
end

let e_p05 = energy[0]
let e_m05 = energy[1]
let e_p20 = energy[2]
let e_m20 = energy[3]
echo "energy_p05_pj = $&e_p05"
echo "energy_m05_pj = $&e_m05"
echo "energy_p20_pj = $&e_p20"
echo "energy_m20_pj = $&e_m20"
let ratio_p = e_p05/e_p20
let ratio_m = e_m05/e_m20
echo "energy_ratio = $&ratio_p"
echo "energy_ratio = $&ratio_m"

* CPU time of this run, for the CI budget
echo
shell python3 $ROOT/benches/cpu_seconds.py
.endc
.end
