* one complementary pair
* input inverter pfet w=1 nfet w=0.5: inv_in, 5 fF, tt: 43 ps rise, 40 ps fall
* pass gate nfet w=0.5 pfet w=1: pass_gate, 5 fF, tt: 37 ps rise, 31 ps fall
* output pfet w=2 nfet w=0.42: inv_out, 10 fF, tt: 42 ps rise, 79 ps fall
.subckt kolstep_drivers_pair vdd vss in outp outn
xinp inb in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinn inb in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpassn ind vdd in vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpassp ind vss in vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* skewed outputs, fast rise and slow fall, so that both switches of a leg overlap on an edge
xoutpp outp inb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoutpn outp inb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoutnp outn ind vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoutnn outn ind vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
