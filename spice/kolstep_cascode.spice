* kolstep op and om cascodes with their local gate bias
* cascodes w=16 l=1: gm/ID 15, L 1, tt: 0.64 uA/um at 10 uA, vdsat 0.10 V
* level diode w=4.5 l=4: gm/ID 7.3, L 4, tt: 2.2 uA/um, vgs 0.80 V

.subckt kolstep_cascode vdd vss icas op om iop ir dtop

* gate bias from the 10 uA at icas
* the bias diode matches the cascodes, so op and om sit at the level diode's vgs at 10 uA
* The level is held near 0.8 V because the deepest legs sit at 0.6 V at ff_hot and
* must stay saturated, while the input cascode still needs its VDS below ir at ss_cold.
xbias icas icas level vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlevel level level vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=4 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58

* output cascodes
xcasp iop icas op vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcasm vdd icas om vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* input diode cascode
xcasi ir icas dtop vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

.ends kolstep_cascode
