.subckt kolstep_bias vdd vddio vss iref icas imir icmp trimref trimcas
* vdd is not used inside, every device is g5v0d10v5

* cascode gate
* fed by an always-on device, so vcn is up with vddio and the loop needs no start-up circuit
xmst vcn vss vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ VGS 3.3, L 8, tt: 7.26 uA/um, 1.6 uA at W 0.42 L 20 in triode
xmnb vcn vcn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ gm/ID 3.4, L 8, tt: 1.88 uA/um

* reference
* the xmk clamps stop the channel charge of the mirror gates from pumping the cascode
* sources far above vddio while iref ramps up, and they are off in operation
xmr1 nref iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=20 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ gm/ID 10, L 8, tt: 0.196 uA/um, taken to L 20 for 2.5 uA at W 32
xmr2 nref iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=20 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmr3 nref iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=20 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmr4 nref iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=20 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmcr iref vcn nref vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ gm/ID 15, L 1, tt: 0.634 uA/um
xmkref nref nref vcn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* imir
* four times the reference units' W/L for a 40 uA imir, whose exact value only sets imir's level
xmimir1 nimir iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=5 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ 9.8 to 10.3 uA at the reference units' VGS over the corners
xmimir2 nimir iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=5 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmimir3 nimir iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=5 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmimir4 nimir iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=5 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmcimir imir vcn nimir vss sky130_fd_pr__nfet_g5v0d10v5 w=64 l=1 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58  $ xmcr's 0.63 uA/um, so nimir sits at nref
xmkimir nimir nimir vcn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* icmp
xmicmp1 nicmp iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=20 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmicmp2 nicmp iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=20 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmicmp3 nicmp iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=20 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmicmp4 nicmp iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=20 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmcicmp icmp vcn nicmp vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmkicmp nicmp nicmp vcn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* icas feed
xmpref1 npref iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=20 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmpref2 npref iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=20 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmpref3 npref iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=20 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmpref4 npref iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=20 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmcpref pref vcn npref vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmkpref npref npref vcn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim reference
xmtrimref1 ntrimref iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=20 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmtrimref2 ntrimref iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=20 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmctrimref trimref vcn ntrimref vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmktrimref ntrimref ntrimref vcn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim cascode gate
xmtrimcas1 ntrimcas iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=20 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmctrimcas trimcas vcn ntrimcas vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmktrimcas ntrimcas ntrimcas vcn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* icas cascode gate
xmvcp1 nvcp iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=20 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmcvcp vcp vcn nvcp vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmkvcp nvcp nvcp vcn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* icas source
xmpb vcp vcp vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ gm/ID 3.7, L 4, tt: 1.14 uA/um
xmp0 pmid0 pref vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ gm/ID 10, L 2, tt: 0.309 uA/um
xmpc0 pref vcp pmid0 vddio sky130_fd_pr__pfet_g5v0d10v5 w=38 l=1 nf=1 ad=11.02 as=11.02 pd=76.58 ps=76.58  $ gm/ID 15, L 1, tt: 0.261 uA/um
xmp1 pmid1 pref vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmpc1 icas vcp pmid1 vddio sky130_fd_pr__pfet_g5v0d10v5 w=38 l=1 nf=1 ad=11.02 as=11.02 pd=76.58 ps=76.58

cw_iref iref vss 10f
cw_vcn vcn vss 20f
.ends kolstep_bias
