* trim capacitors on one top plate, 16, 8, 4, 2 and 1 units
.subckt trim_array top t4 t3 t2 t1 t0 vrefp vrefn vdd vss

* bit 4
xc4_0 top p4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ minimum MIM, 2.645 fF, 0.63 mV on the top plate
xc4_1 top p4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_2 top p4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_3 top p4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_4 top p4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_5 top p4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_6 top p4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_7 top p4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_8 top p4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_9 top p4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_10 top p4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_11 top p4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_12 top p4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_13 top p4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_14 top p4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_15 top p4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xinvn4 tb4 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xinvp4 tb4 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoutn4 p4 tb4 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, 50 fF plate in 1 ns
xoutp4 p4 tb4 vrefp vrefp sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L 0.18 for off leakage, gate at vdd below vrefp

* bit 3
xc3_0 top p3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_1 top p3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_2 top p3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_3 top p3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_4 top p3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_5 top p3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_6 top p3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_7 top p3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xinvn3 tb3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xinvp3 tb3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoutn3 p3 tb3 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, 50 fF plate in 1 ns
xoutp3 p3 tb3 vrefp vrefp sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L 0.18 for off leakage, gate at vdd below vrefp

* bit 2
xc2_0 top p2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc2_1 top p2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc2_2 top p2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc2_3 top p2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xinvn2 tb2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xinvp2 tb2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoutn2 p2 tb2 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, 50 fF plate in 1 ns
xoutp2 p2 tb2 vrefp vrefp sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L 0.18 for off leakage, gate at vdd below vrefp

* bit 1
xc1_0 top p1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc1_1 top p1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xinvn1 tb1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xinvp1 tb1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoutn1 p1 tb1 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, 50 fF plate in 1 ns
xoutp1 p1 tb1 vrefp vrefp sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L 0.18 for off leakage, gate at vdd below vrefp

* bit 0
xc0_0 top p0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xinvn0 tb0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xinvp0 tb0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoutn0 p0 tb0 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, 50 fF plate in 1 ns
xoutp0 p0 tb0 vrefp vrefp sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L 0.18 for off leakage, gate at vdd below vrefp

* wire loads and plate parasitics, estimate
cw_tb4 tb4 vss 0.5f
cw_tb3 tb3 vss 0.5f
cw_tb2 tb2 vss 0.5f
cw_tb1 tb1 vss 0.5f
cw_tb0 tb0 vss 0.5f
* plate parasitics, estimate: met3 plate 0.15 fF a unit plus 5 fF of routing
cpar_p4 p4 vss 7.4f
cpar_p3 p3 vss 6.2f
cpar_p2 p2 vss 5.6f
cpar_p1 p1 vss 5.3f
cpar_p0 p0 vss 5.15f
cpar_top top vss 5f
.ends trim_array
