.subckt kolstep_comparator vdd vddio vss icmp inp inm cmp

* bias
xmbias icmp icmp vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=19 l=2 nf=1 ad=5.51 as=5.51 pd=38.58 ps=38.58  $ gm/ID 8, L 2, tt: 0.523 uA/um
xmtail tail icmp vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=19 l=2 nf=1 ad=5.51 as=5.51 pd=38.58 ps=38.58

* input pair, bulk on the tail
xminp d1 inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=30 l=2 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ gm/ID 12.4, L 2, tt: 0.167 uA/um
xminm o1 inm tail tail sky130_fd_pr__pfet_g5v0d10v5 w=30 l=2 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* mirror load
xmld d1 d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ gm/ID 6, L 8, tt: 0.602 uA/um
xmlo o1 d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cw_o1 o1 vss 3f  $ estimated wire load

* second stage
* The gain device runs at the load's current density at L 1, so its gate sits at the diode voltage
* at the trip point and keeps the systematic offset small. A long device would load o1 and slow a 1.5 mV decision.
xmsrc o2 icmp vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=9.5 l=2 nf=1 ad=2.755 as=2.755 pd=19.58 ps=19.58  $ half the tail, 5 uA
xmgain o2 o1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.9 l=1 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ gm/ID 6, L 1, tt: 5.72 uA/um

* down-shifter to vdd
* The keeper holds x hard at vdd once it is high, so edges of o2 coupled through the shifter's
* gate-drain overlap can't lift x above the rail. Its input-referred hysteresis is a few uV.
xmshift x o2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ small overlap to o2
xmpull x vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L 4, ss_cold: 2.3 uA/um, about 1 uA
xmkeep x xb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffer
xmn1 xb x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L 0.5, tt: a few uA, gate swamps the overlap
xmp1 xb x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn2 cmp xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L 0.15, tt: 422 uA/um
xmp2 cmp xb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ L 0.15, tt: 126 uA/um
cw_cmp cmp vss 5f  $ estimated wire load

.ends kolstep_comparator
