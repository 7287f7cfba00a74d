.subckt kolstep_mirror vddio vss iin imir iout

* cascode gate
xmb imir imir vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=7 l=8 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ L 8, tt: 1.36 uA/um at 1.85 V

* input
xmin din iin vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=26 l=5 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58  $ gm/ID 4, L 4, tt: 0.969 uA/um, taken to L 5 at the same W/L
xcin iin imir din vddio sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ gm/ID 8, L 1, tt: 1.382 uA/um

* output units
xmout1 dout iin vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=26 l=5 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xmout2 dout iin vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=26 l=5 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xmout3 dout iin vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=26 l=5 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xmout4 dout iin vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=26 l=5 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xmout5 dout iin vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=26 l=5 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xmout6 dout iin vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=26 l=5 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xmout7 dout iin vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=26 l=5 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xmout8 dout iin vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=26 l=5 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xmout9 dout iin vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=26 l=5 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xmout10 dout iin vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=26 l=5 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xmout11 dout iin vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=26 l=5 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xmout12 dout iin vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=26 l=5 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xmout13 dout iin vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=26 l=5 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xmout14 dout iin vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=26 l=5 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xmout15 dout iin vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=26 l=5 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xmout16 dout iin vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=26 l=5 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xmout17 dout iin vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=26 l=5 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xmout18 dout iin vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=26 l=5 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xmout19 dout iin vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=26 l=5 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xmout20 dout iin vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=26 l=5 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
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

* keep-alive
* The diode always carries about 0.8 uA, so its gate pole stays fast at the last SET levels and
* from code 0. Twenty matched sinks take the mirrored copy back out of dout, ahead of the output cascodes.
xmka nka imir vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L 8 at 1.85 V, narrow, about 0.8 uA
xnka nka nka vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ gm/ID 9, L 8, tt: 0.3 uA/um
xnkin iin nka vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnkout1 dout nka vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnkout2 dout nka vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnkout3 dout nka vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnkout4 dout nka vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnkout5 dout nka vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnkout6 dout nka vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnkout7 dout nka vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnkout8 dout nka vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnkout9 dout nka vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnkout10 dout nka vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnkout11 dout nka vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnkout12 dout nka vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnkout13 dout nka vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnkout14 dout nka vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnkout15 dout nka vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnkout16 dout nka vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnkout17 dout nka vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnkout18 dout nka vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnkout19 dout nka vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnkout20 dout nka vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends kolstep_mirror
