* epc_delay: decision time at +1 mV and -1 mV on top-plate loads

* supplies
vepc vdd_epc 0 {vdd}
vgen vdd_gen 0 {vdd}
vref vdd_ref 0 {vdd}

* inputs, top plates
vinp inp_src 0 pwl(0 {vcm+0.5m} 4101n {vcm+0.5m} 4102n {vcm-0.5m})
vinm inm_src 0 pwl(0 {vcm-0.5m} 4101n {vcm-0.5m} 4102n {vcm+0.5m})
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

* limiter replicas at vcm, drains at mid-supply
vbias bias 0 {vcm}
vmid mid 0 {vdd/2}
vup up_d mid 0
vdown down_d mid 0
xup up_d bias vdd_ref vdd_ref sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdown down_d bias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
save start ready comp vdd_ref vup#branch vdown#branch
tran 1n 8100n 0 10n
let half = v(vdd_ref)[0]/2

* a comparison that never raises ready reads as the whole clock period
let ready_p = 4100n
let ready_m = 8100n
meas tran start_p when v(start)=$&half rise=1 td=100n
meas tran ready_p when v(ready)=$&half rise=1 td=100n
meas tran start_m when v(start)=$&half rise=1 td=4100n
meas tran ready_m when v(ready)=$&half rise=1 td=4100n
let t_p = (ready_p - start_p)*1e9
let t_m = (ready_m - start_m)*1e9
echo "t_decide_ns = $&t_p"
echo "t_decide_ns = $&t_m"

* the two edge paths, compared: difference of the two times over the shorter
let t_short = (t_p + t_m - abs(t_p - t_m))/2
let spread = abs(t_p - t_m)/t_short*100
echo "t_decide_spread_pct = $&spread"

* sign check 20 ns after ready
let at_p = ready_p + 20n
let at_m = ready_m + 20n
meas tran comp_p find v(comp) at=$&at_p
meas tran comp_m find v(comp) at=$&at_m
let sign_errors = (comp_p lt half) + (comp_m gt half)
echo "comp_sign_errors = $&sign_errors"

* limiter operating points
meas tran i_up find vup#branch at=10n
meas tran i_down find vdown#branch at=10n
let up_ua = i_up*1e6
let down_ua = -i_down*1e6
echo "limiter_up_ua = $&up_ua"
echo "limiter_down_ua = $&down_ua"

* CPU time of this run, for the CI budget
echo
shell python3 $ROOT/benches/cpu_seconds.py
.endc
.end
