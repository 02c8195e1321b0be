* epc_curve: decision time and comparison energy at one differential input

.param vdiff = 1m

* supplies
vepc vdd_epc 0 {vdd}
vgen vdd_gen 0 {vdd}
vref vdd_ref 0 {vdd}

* inputs, top plates
vinp inp_src 0 {vcm+vdiff/2}
vinm inm_src 0 {vcm-vdiff/2}
rinp inp_src inp 1k
rinm inm_src inm 1k
xcp inp 0 sky130_fd_pr__cap_mim_m3_1 w=60.6 l=60.6
xcm inm 0 sky130_fd_pr__cap_mim_m3_1 w=60.6 l=60.6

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
* trtol stays at 1, as in the other comparator benches. The default of 7
* loses the ring's timing and can flip the sign of a small decision.
option trtol=1
save start ready comp vdd_ref inp_src inm_src vepc#branch

* one comparison, and the next reset at the clock edge of 4100 ns
tran 1n 4150n 0 10n
let half = v(vdd_ref)[0]/2
let supply = v(vdd_ref)[0]
let vdiff_mv = (v(inp_src)[0] - v(inm_src)[0])*1e3
meas tran t_start when v(start)=$&half rise=1 td=100n
meas tran t_reset when v(start)=$&half fall=1 td=$&t_start

* A ready that never comes keeps this value, and so does one after the reset.
* Either is a time-out, whose energy runs to the reset.
let t_ready = 1
meas tran t_ready when v(ready)=$&half rise=1 td=100n
let timed_out = t_ready gt t_reset
if timed_out
  let t_end = t_reset
else
  let t_end = t_ready + 10n
end

* energy from START rising
meas tran charge integ vepc#branch from=$&t_start to=$&t_end
let energy_pj = -charge*supply*1e12

echo "vdiff_mv = $&vdiff_mv"
echo "timed_out = $&timed_out"
echo "energy_pj = $&energy_pj"

* time and sign of a decided comparison only
if timed_out eq 0
  let t_decide_ns = (t_ready - t_start)*1e9
  let at_sign = t_ready + 20n
  meas tran comp_level find v(comp) at=$&at_sign
  let decision = 2*(comp_level gt half) - 1
  echo "t_decide_ns = $&t_decide_ns"
  echo "decision = $&decision"
end
.endc
.end
