* kolstep output compliance at code 127, output swept 0 to 1.8 V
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

* An event-driven instance makes the sweep try each point from the last solution. Under the
* HSPICE compatibility that the kit's models need, a sweep with none reruns the whole operating
* point search, gmin stepping included, at every point.
aprobe [wr_en] [wr_en_d] compliance_probe
.model compliance_probe adc_bridge in_low={vdd/2} in_high={vdd/2}

.control
set num_threads=1
dc vout 0 1.8 0.05
let iout = i(vout)
let points = length(iout)
let i_zero = iout[0]
let change = 100*(vecmax(iout) - vecmin(iout))/i_zero
let fs = 1e6*i_zero
echo "fs_change_pct = $&change"
echo "fs_at_0v_ua = $&fs"
echo "points_checked = $&points"
.endc
.end
