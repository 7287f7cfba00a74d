* kolstep W-2W ladder with its switch pairs

.subckt kolstep_ladder vdd vss gate dtop op om bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn6 bn5 bn4 bn3 bn2 bn1 bn0

* unit w=2.7 l=10: gm/ID 3.2, L 8 at the same W/L, tt: 4.7 uA/um, vgs 1.11 V
* switch w=2 l=0.15: 26 mV drop at 10 uA with its source at 0.6 V, ss_cold

* input diode, its drain held by the replica switch and the input cascode
xdiode din gate vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=10 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98
xreplica dtop vdd din vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* legs
xleg6 d6 gate vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=10 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98
xleg5 d5 gate n1 vss sky130_fd_pr__nfet_01v8 w=2.7 l=10 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98
xleg4 d4 gate n2 vss sky130_fd_pr__nfet_01v8 w=2.7 l=10 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98
xleg3 d3 gate n3 vss sky130_fd_pr__nfet_01v8 w=2.7 l=10 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98
xleg2 d2 gate n4 vss sky130_fd_pr__nfet_01v8 w=2.7 l=10 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98
xleg1 d1 gate n5 vss sky130_fd_pr__nfet_01v8 w=2.7 l=10 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98
xleg0 d0 gate n6 vss sky130_fd_pr__nfet_01v8 w=2.7 l=10 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98
xlegt dt gate n6 vss sky130_fd_pr__nfet_01v8 w=2.7 l=10 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98

* series elements, two units each
xser1a n1 gate vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=10 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98
xser1b n1 gate vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=10 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98
xser2a n2 gate n1 vss sky130_fd_pr__nfet_01v8 w=2.7 l=10 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98
xser2b n2 gate n1 vss sky130_fd_pr__nfet_01v8 w=2.7 l=10 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98
xser3a n3 gate n2 vss sky130_fd_pr__nfet_01v8 w=2.7 l=10 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98
xser3b n3 gate n2 vss sky130_fd_pr__nfet_01v8 w=2.7 l=10 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98
xser4a n4 gate n3 vss sky130_fd_pr__nfet_01v8 w=2.7 l=10 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98
xser4b n4 gate n3 vss sky130_fd_pr__nfet_01v8 w=2.7 l=10 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98
xser5a n5 gate n4 vss sky130_fd_pr__nfet_01v8 w=2.7 l=10 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98
xser5b n5 gate n4 vss sky130_fd_pr__nfet_01v8 w=2.7 l=10 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98
xser6a n6 gate n5 vss sky130_fd_pr__nfet_01v8 w=2.7 l=10 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98
xser6b n6 gate n5 vss sky130_fd_pr__nfet_01v8 w=2.7 l=10 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98

* series trim stacks
* The kit's source-referenced nfet_01v8 model gives two units in series less current than one
* unit of twice the length, and the loss grows down the ladder. Each stack adds a little
* conductance across series elements 2 to 6, built from units and half units (w=1.35, same l).
* Stack lengths were set in the array_dc sweep so that no lower bit exceeds its ideal weight
* at ss_cold, where the loss is smallest, because excess weight there gives negative DNL at
* the carries. The bits stay 1 to 9% light at ff_hot.
xser2s1 n2s1 gate n1 vss sky130_fd_pr__nfet_01v8 w=2.7 l=10 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98
xser2s2 n2s2 gate n2s1 vss sky130_fd_pr__nfet_01v8 w=1.35 l=10 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xser2s3 n2s3 gate n2s2 vss sky130_fd_pr__nfet_01v8 w=1.35 l=10 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xser2s4 n2s4 gate n2s3 vss sky130_fd_pr__nfet_01v8 w=1.35 l=10 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xser2s5 n2s5 gate n2s4 vss sky130_fd_pr__nfet_01v8 w=1.35 l=10 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xser2s6 n2 gate n2s5 vss sky130_fd_pr__nfet_01v8 w=1.35 l=10 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xser3s1 n3s1 gate n2 vss sky130_fd_pr__nfet_01v8 w=1.35 l=10 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xser3s2 n3s2 gate n3s1 vss sky130_fd_pr__nfet_01v8 w=1.35 l=10 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xser3s3 n3 gate n3s2 vss sky130_fd_pr__nfet_01v8 w=1.35 l=10 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xser4s1 n4s1 gate n3 vss sky130_fd_pr__nfet_01v8 w=2.7 l=10 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98
xser4s2 n4s2 gate n4s1 vss sky130_fd_pr__nfet_01v8 w=1.35 l=10 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xser4s3 n4 gate n4s2 vss sky130_fd_pr__nfet_01v8 w=1.35 l=10 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xser5s1 n5s1 gate n4 vss sky130_fd_pr__nfet_01v8 w=2.7 l=10 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98
xser5s2 n5s2 gate n5s1 vss sky130_fd_pr__nfet_01v8 w=1.35 l=10 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xser5s3 n5 gate n5s2 vss sky130_fd_pr__nfet_01v8 w=1.35 l=10 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xser6s1 n6s1 gate n5 vss sky130_fd_pr__nfet_01v8 w=2.7 l=10 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98
xser6s2 n6s2 gate n6s1 vss sky130_fd_pr__nfet_01v8 w=1.35 l=10 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xser6s3 n6s3 gate n6s2 vss sky130_fd_pr__nfet_01v8 w=1.35 l=10 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xser6s4 n6 gate n6s3 vss sky130_fd_pr__nfet_01v8 w=1.35 l=10 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28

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

.ends kolstep_ladder
