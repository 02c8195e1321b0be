* epc_curve: decision time and comparison energy at one differential input

.param vdiff = 1m
* top switches open here; past the run's end the plates stay driven
.param release = 1
* simulator tolerances and step limit, swept by the tolerance study; chgtol as in the other comparator benches
.param reltol = 1e-3
.param tmax = 10n
.param chgtol = 1e-17
* period of the race gate's sine, 0 for none (below)
.param race = 0

* supplies
vepc vdd_epc 0 {vdd}
vgen vdd_gen 0 {vdd}
vref vdd_ref 0 {vdd}
vrp vrefp 0 {vrefp}

* inputs through the top-plate switches, top plates
vinp inp_src 0 {vcm+vdiff/2}
vinm inm_src 0 {vcm-vdiff/2}
rinp inp_src inp_sw 1k
rinm inm_src inm_sw 1k
vsmp smp_src 0 pwl(0 {vdd} {release} {vdd} {release+2n} 0)
rsmp smp_src smp_top 50
xswp inp inp_sw smp_top vrefp 0 top_switch
xswm inm inm_sw smp_top vrefp 0 top_switch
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

* Race gate: a sine on a node of its own while START is high and ready low, so that the truncation-error test
* keeps the steps short in the race only. Its period is swept by the tolerance study; with race = 0 it stays 0.
Brace race_gate 0 V = ({race} > 0 && v(start) > {vdd/2} && v(ready) < {vdd/2}) ? sin(6.283185307*time/{max(race,1e-12)}) : 0
Crace race_gate 0 1p

.option reltol={reltol} chgtol={chgtol}
.tran 1n 4150n 0 {tmax}

.control
set num_threads=1
option klu
* trtol stays at 1, as in the other comparator benches. The default of 7
* loses the ring's timing and can flip the sign of a small decision.
option trtol=1
save start ready comp vdd_ref inp inm vepc#branch

* one comparison, and the next reset at the clock edge of 4100 ns
run
let half = v(vdd_ref)[0]/2
let supply = v(vdd_ref)[0]
meas tran t_start when v(start)=$&half rise=1 td=100n
meas tran t_reset when v(start)=$&half fall=1 td=$&t_start

* the input that the ring sees, read from the plates as START rises
let at_input = t_start - 1n
meas tran plate_p find v(inp) at=$&at_input
meas tran plate_m find v(inm) at=$&at_input
let vdiff_mv = (plate_p - plate_m)*1e3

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

* CPU time of this run, for the tolerance study
echo
shell python3 $ROOT/benches/cpu_seconds.py
.endc
.end
