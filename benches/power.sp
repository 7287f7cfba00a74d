* kolstep total power at code 127 into 2.2 kOhm
.include $ROOT/spice/kolstep_core.spice
.include $ROOT/benches/tb_buffers.spice

* the trapezoidal rule rings sample by sample on the output at ff_hot, so gear is used
.options method=gear maxord=2

vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}
vtb vdd_tb 0 {vdd}

iiref 0 iref 10u
rsource iref 0 1g

vcode codes 0 pwl(0 0 1u 0 1.001u {vdd})
xcode vdd_tb codes codes codes codes codes codes codes b6 b5 b4 b3 b2 b1 b0 tb_code_buffers
vtrimcode tlow 0 0
vtrimhigh thigh 0 {vdd}
xtrimcode vdd_tb tlow thigh thigh thigh tlow tlow t4 t3 t2 t1 t0 half tb_trim_buffers

vtrim vtrim 0 1.2

* write enable held high, so the clamp stays off
vwr wr_ens 0 {vdd}
xbwr wr_ens 0 0 vdd_tb vdd_tb wr_en sky130_fd_sc_hd__buf_2

xdut vdd vddio 0 iref iout vtrim b6 b5 b4 b3 b2 b1 b0 t4 t3 t2 t1 t0 half wr_en cmp kolstep_core
ccmp cmp 0 5f

vsense iout out 0
rload out 0 2.2k

.save i(vvdd) i(vvddio) v(vdd) v(vddio) v(iref) i(vsense)

.control
set num_threads=1
tran 2n 4u
let p_vdd = -v(vdd)*i(vvdd)
let p_vddio = -v(vddio)*i(vvddio)
let p_iref = 10u*v(iref)
let p_total = p_vdd + p_vddio + p_iref
meas tran total avg p_total from=3u to=4u
meas tran core avg p_vdd from=3u to=4u
meas tran io avg p_vddio from=3u to=4u
meas tran out avg i(vsense) from=3u to=4u
let total_mw = 1e3*total
let vdd_mw = 1e3*core
let vddio_mw = 1e3*io
let fs_ua = 1e6*out
echo "total_mw = $&total_mw"
echo "vdd_mw = $&vdd_mw"
echo "vddio_mw = $&vddio_mw"
echo "fs_ua = $&fs_ua"
.endc
.end
