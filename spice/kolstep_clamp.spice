.subckt kolstep_clamp vdd vddio vss wr_en iout

* input inverter, vdd domain
xinp wr_en_b wr_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinn wr_en_b wr_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* level shifter to vddio
xlsp1 lsa lsb vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlsp2 lsb lsa vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlsn1 lsa wr_en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlsn2 lsb wr_en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate driver, vddio domain
xd1p drv lsa vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd1n drv lsa vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2p gate drv vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xd2n gate drv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* clamp
xc1 iout gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xc2 iout gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xc3 iout gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xc4 iout gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xc5 iout gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58

* estimated wire load
cw_gate gate vss 20f
cw_iout iout vss 30f
.ends kolstep_clamp
