* kolstep linearity, 128 codes into 2.2 kOhm
.param trim=14
.param ref_scale=1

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

* The core's blocks, wired as in kolstep_core, except that the array's switch gates take ideal
* copies of the code. ngspice starts each point of a DC sweep from a linear extrapolation of the
* last two, which after every bit toggle throws the switch drivers off their rails and sends the
* point into gmin stepping. The drivers still run here, and drive_error_mv holds their outputs to
* the ideal gate levels at every code.
xbias vdd vddio 0 iref icas imir icmp trimref trimcas kolstep_bias
xtrim vdd vddio 0 trimref trimcas tp4 tp3 tp2 tp1 tp0 tn4 tn3 tn2 tn1 tn0 hp hn ir kolstep_trim
xdrivers vdd 0 b6 b5 b4 b3 b2 b1 b0 t4 t3 t2 t1 t0 half
+ bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ tp4 tp3 tp2 tp1 tp0 tn4 tn3 tn2 tn1 tn0 hp hn kolstep_drivers
xarray vdd vddio 0 ir icas gp6 gp5 gp4 gp3 gp2 gp1 gp0 gn6 gn5 gn4 gn3 gn2 gn1 gn0 iop kolstep_array
xoutput vdd vddio 0 iop imir wr_en iout kolstep_output
xcomparator vdd vddio 0 icmp iout vtrim cmp kolstep_comparator
cw_ir ir 0 15f
cw_iop iop 0 20f
cw_icas icas 0 15f
cw_imir imir 0 15f
cw_icmp icmp 0 15f
cw_iout iout 0 60f
cw_trimref trimref 0 15f
cw_trimcas trimcas 0 15f
ccmp cmp 0 5f

* ideal switch gates
bgp6 gp6 0 v = v(b6s)
bgp5 gp5 0 v = v(b5s)
bgp4 gp4 0 v = v(b4s)
bgp3 gp3 0 v = v(b3s)
bgp2 gp2 0 v = v(b2s)
bgp1 gp1 0 v = v(b1s)
bgp0 gp0 0 v = v(b0s)
bgn6 gn6 0 v = {vdd} - v(b6s)
bgn5 gn5 0 v = {vdd} - v(b5s)
bgn4 gn4 0 v = {vdd} - v(b4s)
bgn3 gn3 0 v = {vdd} - v(b3s)
bgn2 gn2 0 v = {vdd} - v(b2s)
bgn1 gn1 0 v = {vdd} - v(b1s)
bgn0 gn0 0 v = {vdd} - v(b0s)

* An event-driven instance makes the sweep try each point from the last solution. Under the
* HSPICE compatibility that the kit's models need, a sweep with none reruns the whole operating
* point search, gmin stepping included, at every point.
aprobe [wr_en] [wr_en_d] linearity_probe
.model linearity_probe adc_bridge in_low={vdd/2} in_high={vdd/2}

vsense iout out 0
rload out 0 2.2k

.control
set num_threads=1
dc vcodesweep 0 127 1
let gray = v(codesweep)
let iout = i(vsense)

* largest distance of a driver output from the ideal level of its switch gate, at each code
let drive_error = 0 * gray
foreach k 6 5 4 3 2 1 0
  let x = abs(v(bp$k) - v(gp$k))
  let drive_error = (drive_error + x + abs(drive_error - x)) / 2
  let x = abs(v(bn$k) - v(gn$k))
  let drive_error = (drive_error + x + abs(drive_error - x)) / 2
end
set width=400
set numdgt=12
print gray iout drive_error > linearity.txt
.endc
.end
