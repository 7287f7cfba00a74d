* kolstep mirror input room at full scale, reference 15% high, trim code 16
.include $ROOT/spice/kolstep_core.spice
.include $ROOT/benches/tb_buffers.spice

vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}
vtb vdd_tb 0 {vdd}

iiref 0 iref 11.5u
rsource iref 0 1g

vcode codes 0 {vdd}
xcode vdd_tb codes codes codes codes codes codes codes b6 b5 b4 b3 b2 b1 b0 tb_code_buffers
vtrimcode tlow 0 0
vtrimhigh thigh 0 {vdd}
* trim code 16 (10000)
xtrimcode vdd_tb thigh tlow tlow tlow tlow tlow t4 t3 t2 t1 t0 half tb_trim_buffers

vtrim vtrim 0 1.2

* write enable held high, so the clamp stays off
vwr wr_ens 0 {vdd}
xbwr wr_ens 0 0 vdd_tb vdd_tb wr_en sky130_fd_sc_hd__buf_2

xdut vdd vddio 0 iref iout vtrim b6 b5 b4 b3 b2 b1 b0 t4 t3 t2 t1 t0 half wr_en cmp kolstep_core
ccmp cmp 0 5f

vsense iout load 0
rload load 0 2.2k

.control
set num_threads=1
* device suffixes sit in variables because ngspice reads a bracket after $name as an index
set vds = ".msky130_fd_pr__nfet_g5v0d10v5[vds]"
set vdsat = ".msky130_fd_pr__nfet_g5v0d10v5[vdsat]"
op
let iout_ua = 1e6*i(vsense)
let iop_v = v(xdut.iop)
let casp_margin_mv = 1000*(@m.xdut.xarray.xcascode.xcasp$vds - @m.xdut.xarray.xcascode.xcasp$vdsat)
echo "iout_ua = $&iout_ua"
echo "iop_v = $&iop_v"
echo "casp_margin_mv = $&casp_margin_mv"
.endc
.end
