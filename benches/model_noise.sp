* supply
Vdd vdd 0 {vdd}

* One stage for each edge direction, its input on a rail and its output held at mid-supply, where the
* edge crosses the next stage's threshold. A stage whose input is tied to its output would sit at a few uA
* with both limiters in triode, far from the race's bias. Each branch's current is read through a
* noiseless current-controlled source, so the input-referred density is the branch's current noise over
* its transconductance from the limiter gate.
vlim_fall lim_fall 0 dc {vcm} ac 1
Vin_fall in_fall 0 {vdd}
Xfall in_fall out_fall lim_fall vdd 0 epc_cell
Vsense_fall out_fall mid 0
Hfall sense_fall 0 Vsense_fall 1

vlim_rise lim_rise 0 dc {vcm} ac 1
Vin_rise in_rise 0 0
Xrise in_rise out_rise lim_rise vdd 0 epc_cell
Vsense_rise out_rise mid 0
Hrise sense_rise 0 Vsense_rise 1

Vmid mid 0 {vdd/2}

.control
set num_threads=1
* ngspice 45 refuses .noise under KLU, so the solver is pinned to Sparse
option sparse
* sqrnoise would turn the spectra into V^2/Hz, and the reader expects V/sqrt(Hz)
unset sqrnoise
op
print i(vsense_fall) i(vsense_rise)
* each .noise leaves its spectra in one plot and its totals in the next
noise v(sense_fall) vlim_fall dec 20 10 10g
setplot noise1
wrdata noise_fall.txt inoise_spectrum
noise v(sense_rise) vlim_rise dec 20 10 10g
setplot noise3
wrdata noise_rise.txt inoise_spectrum
.endc
