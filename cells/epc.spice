* edge-pursuit comparator: starved ring, collapse detector, output sampler

* starved inverter cell
.subckt epc_cell in out lim vdd vss
xpl pu lim vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
* W/L 6/0.35 lvt: 50 uA at 0.8 V source-gate (ss, -40 C), area for offset
xps out in pu vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
* W/L 1.5/0.3: trip-point matching against node load
xns out in nd vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W/L 1/0.3: trip-point matching against node load
xnl nd lim vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* W/L 2/0.5: 27 uA at vcm (ss, -40 C), area for offset
.ends

* starved NAND injector, START low forces out high
.subckt epc_injector in start out lim vdd vss
xpl pu lim vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
* limiters and switches as in epc_cell
xps out in pu vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpr out start vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* reset device bypasses the limiter so that any input level resets the ring
xns out in ns vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnt ns start nd vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl nd lim vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* XOR of two ring nodes that sit five stages apart, high when they differ
* Every ring node sees one inverter and nothing else, so that both edges meet
* the same load at every position.
.subckt epc_pair a b x ab bb vdd vss
xia a ab vdd vss epc_inv
xib b bb vdd vss epc_inv
xja ab ac vdd vss epc_inv
xjb bb bc vdd vss epc_inv
xp1 t ac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp2 t bc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp3 x ab t vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp4 x bb t vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn1 x ac s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn2 s1 bc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn3 x ab s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn4 s2 bb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum devices: logic only, off the inputs
.ends

* static inverter, minimum size
.subckt epc_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends

* transmission gate, on when en is high
.subckt epc_tg a y en enb vdd vss
xp y enb a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn y en a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends

.subckt epc inp inm start ready comp vdd vss

* ring: even positions on inp, odd positions on inm
xi0 r9 start r0 inp vdd vss epc_injector
xc1 r0 r1 inm vdd vss epc_cell
xc2 r1 r2 inp vdd vss epc_cell
xc3 r2 r3 inm vdd vss epc_cell
xc4 r3 r4 inp vdd vss epc_cell
xi5 r4 start r5 inm vdd vss epc_injector
xc6 r5 r6 inp vdd vss epc_cell
xc7 r6 r7 inm vdd vss epc_cell
xc8 r7 r8 inp vdd vss epc_cell
xc9 r8 r9 inm vdd vss epc_cell

* dummy stages at both ends of both rows of the drawn ring, held with in and lim at vss
xdum1 vss dum1 vss vdd vss epc_cell
xdum2 vss dum2 vss vdd vss epc_cell
xdum3 vss dum3 vss vdd vss epc_cell
xdum4 vss dum4 vss vdd vss epc_cell

* collapse detector: a pair that agrees marks an edge in transit
xd0 r0 r5 x0 n0 n5 vdd vss epc_pair
xd1 r1 r6 x1 n1 n6 vdd vss epc_pair
xd2 r2 r7 x2 n2 n7 vdd vss epc_pair
xd3 r3 r8 x3 n3 n8 vdd vss epc_pair
xd4 r4 r9 x4 n4 n9 vdd vss epc_pair
xe1 edge x0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xe2 edge x1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xe3 edge x2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xe4 edge x3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xe5 edge x4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xe6 edge x0 e1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xe7 e1 x1 e2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xe8 e2 x2 e3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xe9 e3 x3 e4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xe10 e4 x4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* hand-off filter: an edge charges hold at once, a collapse drains it slowly
xf1 edge edgeb vdd vss epc_inv
xf2 hold edgeb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xf3 hold edgeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* W/L 0.42/2 into 20 fF: about 1 ns at tt, 1.2 ns at ss_cold
xcf hold vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xf4 hold quiet vdd vss epc_inv

* ready = start and quiet
xr1 readyb start vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr2 readyb quiet vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr3 readyb start r1n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr4 r1n quiet vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr5 ready readyb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr6 ready readyb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* W 1/0.5: output bridge and sampler clock

* output sampler: flip-flop on ready rising, data n5 = not r5
xm1 n5 m readyb ready vdd vss epc_tg
xm2 m mb vdd vss epc_inv
xm3 mb mf vdd vss epc_inv
xm4 mf m ready readyb vdd vss epc_tg
xl1 mb s ready readyb vdd vss epc_tg
xl2 s sb vdd vss epc_inv
xl3 sb sf vdd vss epc_inv
xl4 sf s readyb ready vdd vss epc_tg
xo1 sb comp vdd vss epc_inv

* dummy master latch on n0
* Without it the sampler's load on n5 alone gives a systematic offset of
* about 0.15 mV between the two edges.
xy1 n0 my readyb ready vdd vss epc_tg
xy2 my mby vdd vss epc_inv
xy3 mby mfy vdd vss epc_inv
xy4 mfy my ready readyb vdd vss epc_tg
.ends
