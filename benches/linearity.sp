* kolstep linearity, 128 codes into 2.2 kOhm
.param trim=14
.param ref_scale=1

.include $ROOT/spice/kolstep_core.spice
.include $ROOT/benches/tb_buffers.spice

vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}
vtb vdd_tb 0 {vdd}

* reference with a 1 GOhm source impedance
iiref 0 iref {10u*ref_scale}
rsource iref 0 1g

* Gray-coded code generator, swept by the DC analysis
* one switch pair moves at each step, so each point starts near its neighbour's solution
vcodesweep codesweep 0 0
bb6 b6s 0 v = {vdd}*abs((floor(v(codesweep)/64 + 1e-6) - 2*floor(v(codesweep)/128 + 1e-6)) - (floor(v(codesweep)/128 + 1e-6) - 2*floor(v(codesweep)/256 + 1e-6)))
bb5 b5s 0 v = {vdd}*abs((floor(v(codesweep)/32 + 1e-6) - 2*floor(v(codesweep)/64 + 1e-6)) - (floor(v(codesweep)/64 + 1e-6) - 2*floor(v(codesweep)/128 + 1e-6)))
bb4 b4s 0 v = {vdd}*abs((floor(v(codesweep)/16 + 1e-6) - 2*floor(v(codesweep)/32 + 1e-6)) - (floor(v(codesweep)/32 + 1e-6) - 2*floor(v(codesweep)/64 + 1e-6)))
bb3 b3s 0 v = {vdd}*abs((floor(v(codesweep)/8 + 1e-6) - 2*floor(v(codesweep)/16 + 1e-6)) - (floor(v(codesweep)/16 + 1e-6) - 2*floor(v(codesweep)/32 + 1e-6)))
bb2 b2s 0 v = {vdd}*abs((floor(v(codesweep)/4 + 1e-6) - 2*floor(v(codesweep)/8 + 1e-6)) - (floor(v(codesweep)/8 + 1e-6) - 2*floor(v(codesweep)/16 + 1e-6)))
bb1 b1s 0 v = {vdd}*abs((floor(v(codesweep)/2 + 1e-6) - 2*floor(v(codesweep)/4 + 1e-6)) - (floor(v(codesweep)/4 + 1e-6) - 2*floor(v(codesweep)/8 + 1e-6)))
bb0 b0s 0 v = {vdd}*abs((floor(v(codesweep)/1 + 1e-6) - 2*floor(v(codesweep)/2 + 1e-6)) - (floor(v(codesweep)/2 + 1e-6) - 2*floor(v(codesweep)/4 + 1e-6)))
xcode vdd_tb b6s b5s b4s b3s b2s b1s b0s b6 b5 b4 b3 b2 b1 b0 tb_code_buffers

vt4 t4s 0 dc {vdd*(floor(trim/16) - 2*floor(trim/32))}
vt3 t3s 0 dc {vdd*(floor(trim/8) - 2*floor(trim/16))}
vt2 t2s 0 dc {vdd*(floor(trim/4) - 2*floor(trim/8))}
vt1 t1s 0 dc {vdd*(floor(trim/2) - 2*floor(trim/4))}
vt0 t0s 0 dc {vdd*(trim - 2*floor(trim/2))}
vhalf halfs 0 dc 0
xtrimcode vdd_tb t4s t3s t2s t1s t0s halfs t4 t3 t2 t1 t0 half tb_trim_buffers

vtrim vtrim 0 1.2

* write enable held high, so the clamp stays off
vwr wr_ens 0 {vdd}
xbwr wr_ens 0 0 vdd_tb vdd_tb wr_en sky130_fd_sc_hd__buf_2

xdut vdd vddio 0 iref iout vtrim b6 b5 b4 b3 b2 b1 b0 t4 t3 t2 t1 t0 half wr_en cmp kolstep_core
ccmp cmp 0 5f

vsense iout out 0
rload out 0 2.2k

.control
set num_threads=1
dc vcodesweep 0 127 1
let gray = v(codesweep)
let iout = i(vsense)
set width=400
set numdgt=12
print gray iout > linearity.txt
.endc
.end
