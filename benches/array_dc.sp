kolstep array, dc code sweep through the drivers

.param ir_ua=10.17

vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}

* code as a dc level, split into bits and buffered by kit cells
vcode code 0 0
bcode0 level0 0 v = {vdd}*(floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))
rcode0 level0 a0 1k
xbuf0 a0 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
bcode1 level1 0 v = {vdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
rcode1 level1 a1 1k
xbuf1 a1 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
bcode2 level2 0 v = {vdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
rcode2 level2 a2 1k
xbuf2 a2 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
bcode3 level3 0 v = {vdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
rcode3 level3 a3 1k
xbuf3 a3 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
bcode4 level4 0 v = {vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
rcode4 level4 a4 1k
xbuf4 a4 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_2
bcode5 level5 0 v = {vdd}*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
rcode5 level5 a5 1k
xbuf5 a5 0 0 vdd vdd b5 sky130_fd_sc_hd__buf_2
bcode6 level6 0 v = {vdd}*(floor((v(code)+0.5)/64) - 2*floor((v(code)+0.5)/128))
rcode6 level6 a6 1k
xbuf6 a6 0 0 vdd vdd b6 sky130_fd_sc_hd__buf_2

* trim inputs held low
xdrv vdd 0 b6 b5 b4 b3 b2 b1 b0 0 0 0 0 0 0
+ bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ tp4 tp3 tp2 tp1 tp0 tn4 tn3 tn2 tn1 tn0 hp hn kolstep_drivers

* reference current with a finite source resistance, sensed at the pin
iir vddio irsrc {ir_ua*1u}
rir irsrc 0 100meg
vir irsrc ir 0

* small-signal probe of the ladder gate node, idle during the sweep
iac 0 ir dc 0 ac 1

* cascode bias sink fed from vddio
iicas vddio icas 10u
ricas vddio icas 1meg

* stand-in for the output mirror input, held at 2.0 V
viop iop 0 2.0

xdut vdd vddio 0 ir icas bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn6 bn5 bn4 bn3 bn2 bn1 bn0 iop kolstep_array

* The array may be simulated as a flat extraction with renumbered devices, so it is
* probed only at its pins and at its top-level nets op and om.
.save v(code) v(ir) v(icas) v(xdut.op) v(xdut.om) i(viop) i(vir)

* An event-driven instance makes each sweep try each point from the last solution. Under the
* HSPICE compatibility that the kit's models need, a sweep with none reruns the whole operating
* point search, gmin stepping included, at every point.
aprobe [vdd] [vdd_d] array_probe
.model array_probe adc_bridge in_low={vdd/2} in_high={vdd/2}

.control
set num_threads=1

* gate node capacitance at code 0
ac lin 1 1k 1k
let gate_cap_pf = 1e12*imag(1/v(ir))/(2*pi*1e3)
echo "gate_cap_pf = $&gate_cap_pf"

dc vcode 0 127 1

let iout = -i(viop)
let codes_checked = length(iout)
let lsb = (iout[127] - iout[0])/127
let ir_a = i(vir)
let fs_ratio = iout[127]/(127/64*ir_a[127])
let dnl = (iout[1,127] - iout[0,126])/lsb - 1
let dnl_min_lsb = vecmin(dnl)
let inl = (iout - iout[0] - lsb*v(code))/lsb
let inl_max_lsb = vecmax(abs(inl))

* op carries no current at code 0, so its range starts at code 1
let ir_all = v(ir)
let ir_v = ir_all[127]
let vcas_all = v(icas)
let vcas_v = vcas_all[127]
let op_v = v(xdut.op)
let op_v_min = vecmin(op_v[1,127])
let op_v_max = vecmax(op_v[1,127])
let om_v = v(xdut.om)
let om_v_min = vecmin(om_v[0,126])
let om_v_max = vecmax(om_v[0,126])

echo "codes_checked = $&codes_checked"
echo "fs_ratio = $&fs_ratio"
echo "dnl_min_lsb = $&dnl_min_lsb"
echo "inl_max_lsb = $&inl_max_lsb"
echo "ir_v = $&ir_v"
echo "vcas_v = $&vcas_v"
echo "op_v_min = $&op_v_min"
echo "op_v_max = $&op_v_max"
echo "om_v_min = $&om_v_min"
echo "om_v_max = $&om_v_max"
.endc
.end
