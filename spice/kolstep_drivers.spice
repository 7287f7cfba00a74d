* one complementary pair
.subckt kolstep_drivers_pair vdd vss in outp outn

* input load and filter
* Unfiltered, each stage kicked its output tens of mV beyond the rails through its gate-drain
* overlap, since its input edge took about 50 ps into a node of a few fF. The filter and the
* loaded inner nodes give every stage an edge of several hundred ps.
xcpin in vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6  $ 65 to 87 fF: a buf_2 on the pin overshoots 11 mV at ff_hot
xrin in ina vss sky130_fd_pr__res_high_po_0p35 l=20  $ about 20 kOhm
xcina ina vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2  $ 7.5 to 11 fF, edge about 0.5 ns at ff_hot

* input inverter and matched pass gate
xinp inb ina vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinn inb ina vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ W 1 pulls inb down ahead of ind, crossing 1.55 V or more
xpassn ind vdd ina vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpassp ind vss ina vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcinb inb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ 17 to 23 fF against about 1 fF of output-stage overlap
xcind ind vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* skewed outputs, fast rise and slow fall, so that both switches of a leg overlap on an edge
xoutpp outp inb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoutpn outp inb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoutnp outn ind vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoutnn outn ind vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output load
xcoutp outp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4  $ 30 to 40 fF: a high switch gate was kicked 21 mV up as its partner rose
xcoutn outn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* estimated wire load
cw_outp outp vss 5f
cw_outn outn vss 5f
.ends kolstep_drivers_pair

.subckt kolstep_drivers vdd vss b6 b5 b4 b3 b2 b1 b0 t4 t3 t2 t1 t0 half bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn6 bn5 bn4 bn3 bn2 bn1 bn0 tp4 tp3 tp2 tp1 tp0 tn4 tn3 tn2 tn1 tn0 hp hn

* code bits
xb6 vdd vss b6 bp6 bn6 kolstep_drivers_pair
xb5 vdd vss b5 bp5 bn5 kolstep_drivers_pair
xb4 vdd vss b4 bp4 bn4 kolstep_drivers_pair
xb3 vdd vss b3 bp3 bn3 kolstep_drivers_pair
xb2 vdd vss b2 bp2 bn2 kolstep_drivers_pair
xb1 vdd vss b1 bp1 bn1 kolstep_drivers_pair
xb0 vdd vss b0 bp0 bn0 kolstep_drivers_pair

* trim bits
xt4 vdd vss t4 tp4 tn4 kolstep_drivers_pair
xt3 vdd vss t3 tp3 tn3 kolstep_drivers_pair
xt2 vdd vss t2 tp2 tn2 kolstep_drivers_pair
xt1 vdd vss t1 tp1 tn1 kolstep_drivers_pair
xt0 vdd vss t0 tp0 tn0 kolstep_drivers_pair
xhalf vdd vss half hp hn kolstep_drivers_pair

.ends kolstep_drivers
