* bottom-plate switch for one CDAC bit, one size for every bit
.subckt bp_switch bot vin vrefp vrefn smp d vdd vss

* input transmission gate
* lvt pair, because a regular-Vt pair near mid-rail is 380 kohm um at ss_cold.
* The nfet gate is smp itself, so the input gate is the first to open at smp falling.
xtgn bot smp vin vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W 2: 14 kohm worst case at ss_cold, 54 ns on the MSB
xtgp bot sb vin vrefp sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L 0.5: 0.3 nA/um off at tt

* reference switches
xrefp bot pg vrefp vrefp sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ W/L 8/0.18: 0.55 kohm, L 0.18 for 60x less off leakage at ff_hot
xrefn bot ng vrefn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ W 3: 0.27 kohm, carries bit 8 while bit 9 moves

* hold phase, on vrefp
* The TG pfet gate swings to vrefp, not vdd. With its gate at 1.71 V and bot at vrefp the lvt pfet
* would leak 1 uA/um from vrefp into vin at ff, 85 C.
xsbn sb smp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the TG pfet gate and one NAND input
xsbp sb smp vrefp vrefp sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.49 as=0.49 pd=3.94 ps=3.94

* vrefp gate, NAND of d and sb
* Strong pull-up and weak series pull-down, so that the vrefp switch opens fast and closes slowly.
xpgpd pg d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ opens vrefp ahead of the vrefn close at d falling
xpgps pg sb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ smp rising only
xpgnd pg d pgs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak 2-stack, slow close of vrefp
xpgns pgs sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* vrefn gate, NOR of d and smp
* Strong parallel pull-down and weak series pull-up, so that the vrefn switch opens fast and closes slowly.
xngpd ngs d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak 2-stack, slow close of vrefn
xngps ng smp ngs vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xngnd ng d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens vrefn ahead of the vrefp close at d rising
xngns ng smp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ smp rising only

* wire loads, estimate
cw_sb sb vss 1.5f
cw_pg pg vss 2f
cw_ng ng vss 2f
cw_pgs pgs vss 0.2f
cw_ngs ngs vss 0.2f
.ends bp_switch
