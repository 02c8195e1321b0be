* bp_settle: MSB bottom-plate settling to a mid-rail input from either reference

* supplies and references
vdd vdd 0 {vdd}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 0
vtop top 0 {vcm}

* input through the source impedance
vin vin_src 0 {vcm}
rin vin_src vin 1k

* two sample phases, from vrefp and from vrefn
vsmp smp 0 pwl(0 0 100n 0 102n {vdd} 2100n {vdd} 2102n 0 2600n 0 2602n {vdd} 4600n {vdd} 4602n 0)
vd d 0 pwl(0 {vdd} 2200n {vdd} 2202n 0)

* MSB switch on its CDAC half, other bits on vrefn
xbp bot vin vrefp vrefn smp d vdd 0 bp_switch
xcdac top bot 0 0 0 0 0 0 0 0 0 0 0 cdac_half

.control
set num_threads=1
* Gear, because trapezoidal integration rings on the input node by 0.1 mV once the plate has settled.
option method=gear
save smp bot vin vdd vrefp
tran 1n 4700n 0 10n
let half = v(vdd)[0]/2
let band = 2*v(vrefp)[0]/1024/4
let upper = v(vin)[0] + band
let lower = v(vin)[0] - band

* time from smp rising to within a quarter LSB
* a plate still outside the band when smp falls reads as the whole sample phase
let end_p = 2101n
let end_n = 4601n
let settle_p = end_p
let settle_n = end_n
meas tran smp_p when v(smp)=$&half rise=1
meas tran settle_p when v(bot)=$&upper fall=1 td=100n to=$&end_p
meas tran smp_n when v(smp)=$&half rise=2
meas tran settle_n when v(bot)=$&lower rise=1 td=2600n to=$&end_n
let t_p = (settle_p - smp_p)*1e9
let t_n = (settle_n - smp_n)*1e9
echo "settle_ns = $&t_p"
echo "settle_ns = $&t_n"

* CPU time of this run, for the CI budget
echo
shell python3 $ROOT/benches/cpu_seconds.py
.endc
.end
