* ready delay: ready reaches the engine only after the sampler has latched comp
.subckt ready_delay in out vdd vss
* small first stage, little load on the comparator's ready
xp1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* L 2: 4.3 ns at ss_cold and 2.9 ns at ff_hot for the whole cell, against 0.43 ns from ready to comp in
* the sampler at ss_cold
xp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* W 1/0.5: the engine's bridge and its wire
xp4 out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4 out n3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Cw_n2 n2 vss 0.5f
Cw_n3 n3 vss 0.5f
.ends ready_delay
