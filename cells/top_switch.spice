* top-plate switch to vcm
.subckt top_switch top vcm smp_top vrefp vss

* The top plate swings from about -0.05 V to 1.8 V during a conversion, beyond the 1.71 V supply.
* Off-state leakage at ff, 85 C with the plate at 1.76 V (pfet) or -0.05 V (nfet), operating points:
* lvt pfet W/L 1/0.35 with its gate at 1.71 V 486 nA, at 1.8 V 106 nA; W/L 1/1 with its gate at 1.8 V 1.5 nA;
* lvt nfet W/L 2/0.15 with its gate at 0 V 2.3 nA. So the nfet carries the switch and the pfet is long.
* The pair is 14.5 kohm at vcm at ss_cold (17.3 kohm for the earlier 1/0.15 and 1/0.35 pair).
xtgn top smp_top vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W 2: 15.9 kohm alone at ss_cold, 2.3 nA off
xtgp top gb vcm vrefp sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 1: 1.5 nA off; its gate charge partly cancels the nfet's at smp_top falling

* gate complement, swinging to vrefp so that the pfet stays off with the plate above vdd
xinvn gb smp_top vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xinvp gb smp_top vrefp vrefp sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ off with smp_top at 1.71 V (0.09 V below vrefp)

* wire load, estimate
cw_gb gb vss 1f
.ends top_switch
