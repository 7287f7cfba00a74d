* kolstep output compliance curve at code 127, output swept 0 to 1.8 V
.include $ROOT/spice/kolstep_core.spice
.include $ROOT/benches/tb_buffers.spice

vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}
vtb vdd_tb 0 {vdd}

iiref 0 iref 10u
rsource iref 0 1g

vcode codes 0 {vdd}
xcode vdd_tb codes codes codes codes codes codes codes b6 b5 b4 b3 b2 b1 b0 tb_code_buffers
vtrimcode tlow 0 0
vtrimhigh thigh 0 {vdd}
* reset trim code 14 (01110)
xtrimcode vdd_tb tlow thigh thigh thigh tlow tlow t4 t3 t2 t1 t0 half tb_trim_buffers

vtrim vtrim 0 1.2

* write enable held high, so the clamp stays off
vwr wr_ens 0 {vdd}
xbwr wr_ens 0 0 vdd_tb vdd_tb wr_en sky130_fd_sc_hd__buf_2

xdut vdd vddio 0 iref iout vtrim b6 b5 b4 b3 b2 b1 b0 t4 t3 t2 t1 t0 half wr_en cmp kolstep_core
ccmp cmp 0 5f

vout iout 0 0

.control
set num_threads=1
dc vout 0 1.8 0.05
let vout_v = v(iout)
let iout_a = i(vout)
set width=400
set numdgt=12
print vout_v iout_a > compliance_curve.txt

let points = length(iout_a)
let i_zero = iout_a[0]
let change = 100*(vecmax(iout_a) - vecmin(iout_a))/i_zero
let fs = 1e6*i_zero
echo "fs_change_pct = $&change"
echo "fs_at_0v_ua = $&fs"
echo "points_checked = $&points"
.endc
.end
