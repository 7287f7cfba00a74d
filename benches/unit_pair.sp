kolstep ladder unit pair, current mismatch at the ladder operating point

.param ir_ua=10.17

vvdd vdd 0 {vdd}

* gate from a diode-connected unit at the ladder input current
iir vdd gate {ir_ua*1u}
rir vdd gate 100meg
xdiode gate gate 0 0 sky130_fd_pr__nfet_01v8 w=2.7 l=10 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98

* the pair, drains at the leg drain potential
vdrain drain 0 0.9
va drain da 0
vb drain db 0
xunita da gate 0 0 sky130_fd_pr__nfet_01v8 w=2.7 l=10 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98
xunitb db gate 0 0 sky130_fd_pr__nfet_01v8 w=2.7 l=10 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98

.control
set num_threads=1
op
let ia = i(va)
let ib = i(vb)
let unit_mismatch_pct = 200*(ia - ib)/(ia + ib)
let unit_current_ua = 1e6*(ia + ib)/2
echo "unit_mismatch_pct = $&unit_mismatch_pct"
echo "unit_current_ua = $&unit_current_ua"
.endc
.end
