* kolstep W-2W ladder with its switch pairs
* unit w=4.2 l=10: gm/ID 4.1, L 8 at the same W/L, tt: 3.03 uA/um, vgs 0.98 V
* unit pelgrom sigma 0.21% at 42 um2, and ladder gate node 3.3 pF with its wire load
* switch w=2 l=0.15: 26 mV drop at 10 uA with its source at 0.6 V, ss_cold

.subckt kolstep_ladder vdd vss gate dtop op om bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn6 bn5 bn4 bn3 bn2 bn1 bn0

* input diode, its drain held by the replica switch and the input cascode
xdiode din gate vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=10 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
xreplica dtop vdd din vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* legs
xleg6 d6 gate vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=10 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
xleg5 d5 gate n1 vss sky130_fd_pr__nfet_01v8 w=4.2 l=10 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
xleg4 d4 gate n2 vss sky130_fd_pr__nfet_01v8 w=4.2 l=10 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
xleg3 d3 gate n3 vss sky130_fd_pr__nfet_01v8 w=4.2 l=10 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
xleg2 d2 gate n4 vss sky130_fd_pr__nfet_01v8 w=4.2 l=10 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
xleg1 d1 gate n5 vss sky130_fd_pr__nfet_01v8 w=4.2 l=10 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
xleg0 d0 gate n6 vss sky130_fd_pr__nfet_01v8 w=4.2 l=10 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
xlegt dt gate n6 vss sky130_fd_pr__nfet_01v8 w=4.2 l=10 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98

* series elements, two units each
xser1a n1 gate vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=10 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
xser1b n1 gate vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=10 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
xser2a n2 gate n1 vss sky130_fd_pr__nfet_01v8 w=4.2 l=10 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
xser2b n2 gate n1 vss sky130_fd_pr__nfet_01v8 w=4.2 l=10 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
xser3a n3 gate n2 vss sky130_fd_pr__nfet_01v8 w=4.2 l=10 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
xser3b n3 gate n2 vss sky130_fd_pr__nfet_01v8 w=4.2 l=10 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
xser4a n4 gate n3 vss sky130_fd_pr__nfet_01v8 w=4.2 l=10 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
xser4b n4 gate n3 vss sky130_fd_pr__nfet_01v8 w=4.2 l=10 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
xser5a n5 gate n4 vss sky130_fd_pr__nfet_01v8 w=4.2 l=10 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
xser5b n5 gate n4 vss sky130_fd_pr__nfet_01v8 w=4.2 l=10 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
xser6a n6 gate n5 vss sky130_fd_pr__nfet_01v8 w=4.2 l=10 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
xser6b n6 gate n5 vss sky130_fd_pr__nfet_01v8 w=4.2 l=10 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98

* switch pairs
xsp6 op bp6 d6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsm6 om bn6 d6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp5 op bp5 d5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsm5 om bn5 d5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp4 op bp4 d4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsm4 om bn4 d4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp3 op bp3 d3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsm3 om bn3 d3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp2 op bp2 d2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsm2 om bn2 d2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp1 op bp1 d1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsm1 om bn1 d1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp0 op bp0 d0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsm0 om bn0 d0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* termination pair, fixed into om
xspt op vss dt vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsmt om vdd dt vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire load
cw_gate gate vss 25f
cw_op op vss 15f
cw_om om vss 15f

.ends kolstep_ladder
