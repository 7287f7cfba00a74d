.subckt kolstep_mirror vddio vss iin imir iout

* cascode gate
* The bit line's swing kicks imir through the output cascodes' overlap when wr_en rises. A 40 uA
* diode brings it back within the pulse, and its larger VSG leaves the output units enough
* source-drain room to stay saturated through the kick.
xmb imir imir vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 2 uA/um, units' VDS - VDSAT 176 mV at ss_cold, headroom 1.02 V at ff_hot (mirror_margins)

* input: the unit's gate is gin, driven by the follower below; the cascode's drain is the input iin
xmin din gin vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=26 l=5 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58  $ gm/ID 4, L 4, tt: 0.969 uA/um, taken to L 5 at the same W/L
xcin iin imir din vddio sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ gm/ID 8, L 1, tt: 1.382 uA/um

* output units, on the gate line gate
xmout1 dout gate vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=26 l=5 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xmout2 dout gate vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=26 l=5 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xmout3 dout gate vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=26 l=5 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xmout4 dout gate vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=26 l=5 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xmout5 dout gate vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=26 l=5 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xmout6 dout gate vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=26 l=5 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xmout7 dout gate vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=26 l=5 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xmout8 dout gate vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=26 l=5 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xmout9 dout gate vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=26 l=5 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xmout10 dout gate vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=26 l=5 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xmout11 dout gate vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=26 l=5 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xmout12 dout gate vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=26 l=5 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xmout13 dout gate vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=26 l=5 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xmout14 dout gate vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=26 l=5 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xmout15 dout gate vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=26 l=5 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xmout16 dout gate vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=26 l=5 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xmout17 dout gate vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=26 l=5 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xmout18 dout gate vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=26 l=5 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xmout19 dout gate vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=26 l=5 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xmout20 dout gate vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=26 l=5 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
* The output cascodes are drawn as the 20 fingers of one device, so each drain stripe is shared
* by two fingers and each inner source stripe too. Each finger gets its share of the stripes.
xcout1 iout imir dout vddio sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 nf=1 ad=2.175 as=4.35 pd=15.29 ps=30.58
xcout2 iout imir dout vddio sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 nf=1 ad=2.175 as=2.175 pd=15.29 ps=15.29
xcout3 iout imir dout vddio sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 nf=1 ad=2.175 as=2.175 pd=15.29 ps=15.29
xcout4 iout imir dout vddio sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 nf=1 ad=2.175 as=2.175 pd=15.29 ps=15.29
xcout5 iout imir dout vddio sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 nf=1 ad=2.175 as=2.175 pd=15.29 ps=15.29
xcout6 iout imir dout vddio sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 nf=1 ad=2.175 as=2.175 pd=15.29 ps=15.29
xcout7 iout imir dout vddio sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 nf=1 ad=2.175 as=2.175 pd=15.29 ps=15.29
xcout8 iout imir dout vddio sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 nf=1 ad=2.175 as=2.175 pd=15.29 ps=15.29
xcout9 iout imir dout vddio sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 nf=1 ad=2.175 as=2.175 pd=15.29 ps=15.29
xcout10 iout imir dout vddio sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 nf=1 ad=2.175 as=2.175 pd=15.29 ps=15.29
xcout11 iout imir dout vddio sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 nf=1 ad=2.175 as=2.175 pd=15.29 ps=15.29
xcout12 iout imir dout vddio sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 nf=1 ad=2.175 as=2.175 pd=15.29 ps=15.29
xcout13 iout imir dout vddio sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 nf=1 ad=2.175 as=2.175 pd=15.29 ps=15.29
xcout14 iout imir dout vddio sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 nf=1 ad=2.175 as=2.175 pd=15.29 ps=15.29
xcout15 iout imir dout vddio sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 nf=1 ad=2.175 as=2.175 pd=15.29 ps=15.29
xcout16 iout imir dout vddio sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 nf=1 ad=2.175 as=2.175 pd=15.29 ps=15.29
xcout17 iout imir dout vddio sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 nf=1 ad=2.175 as=2.175 pd=15.29 ps=15.29
xcout18 iout imir dout vddio sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 nf=1 ad=2.175 as=2.175 pd=15.29 ps=15.29
xcout19 iout imir dout vddio sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 nf=1 ad=2.175 as=2.175 pd=15.29 ps=15.29
xcout20 iout imir dout vddio sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 nf=1 ad=2.175 as=4.35 pd=15.29 ps=30.58

* gate drive
* The native follower xnf drives the input unit's own gate gin from iin, so the input loop sees
* that gate alone and settles both ways without the 4.7 pF of the output gates. Those follow gin
* through xrg, about 9.9 kOhm at tt, which keeps them out of the loop, and with no DC current
* they sit at gin's voltage exactly, so the follower's offset does not reach the gain. xnf pulls
* the gates up as hard as the step needs; xnb pulls them down with about 60 uA, which with xrg
* keeps the step from idle to full scale from overshooting. xcc sets the loop's crossover.
* xns keeps about 10 nA in the input at code 0, 0.2 uA at iout, so the loop stays defined there.
* The drawing puts gin on the inner stripes of xnf and xnb and iin on the top plate of xcc.
xnf vddio iin gin vss sky130_fd_pr__nfet_03v3_nvt w=40 l=0.5 nf=4 ad=8.7 as=5.8 pd=61.74 ps=41.16  $ native, VGS -0.25 to 0.03 V at full scale over corners
xnb gin nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=120 l=1 nf=6 ad=17.4 as=23.2 pd=121.74 ps=162.32  $ 24 times xnbd, about 60 uA
xnbd nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpb nb imir vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08  $ a sixteenth of xmb, about 2.5 uA
xns iin nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 10 nA
xrg gin gate vss sky130_fd_pr__res_high_po_0p35 l=9  $ 9.1 to 10.6 kOhm over corners
xcc iin vddio sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25  $ 0.3 pF

.ends kolstep_mirror
