* top-plate switch to vcm
.subckt top_switch top vcm smp_top vdd vss

* transmission gate, lvt pair
* Minimum-area lvt pair: a regular-Vt pair at 0.9 V is 380 kohm um at ss_cold.
xtgn top smp_top vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W 1: 130 ns on 7.5 pF at ss_cold, small injection
xtgp top gb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 0.35: lvt pfet minimum

* gate complement
xinvn gb smp_top vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xinvp gb smp_top vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26

* wire load, estimate
cw_gb gb vss 1f
.ends top_switch
