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

* Gray-coded code generator, swept by the DC analysis in eighths of a step
* One switch pair moves at each step, and the points between two codes hand its current from
* one switch to the other (below). The step away from code 0 takes sixteen points, because op
* carries no current at code 0 and floats on leakage. The drivers take the next code halfway,
* so nothing changes abruptly at a code, and only the codes are printed.
vcodesweep codesweep 0 0
.func step_of(s) = max(s/2, s - 1)
.func code_of(s) = floor(step_of(s) + 1e-6)
.func driver_code(s) = floor(step_of(s) + 0.5 + 1e-6)
.func gray_bit(k, w) = abs((floor(k/w + 1e-6) - 2*floor(k/(2*w) + 1e-6)) - (floor(k/(2*w) + 1e-6) - 2*floor(k/(4*w) + 1e-6)))
bb6 b6s 0 v = {vdd}*gray_bit(driver_code(v(codesweep)), 64)
bb5 b5s 0 v = {vdd}*gray_bit(driver_code(v(codesweep)), 32)
bb4 b4s 0 v = {vdd}*gray_bit(driver_code(v(codesweep)), 16)
bb3 b3s 0 v = {vdd}*gray_bit(driver_code(v(codesweep)), 8)
bb2 b2s 0 v = {vdd}*gray_bit(driver_code(v(codesweep)), 4)
bb1 b1s 0 v = {vdd}*gray_bit(driver_code(v(codesweep)), 2)
bb0 b0s 0 v = {vdd}*gray_bit(driver_code(v(codesweep)), 1)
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

* ideal switch gates, handed over between codes
* At -40 C a switch that carries a few legs' current runs in weak inversion with its source close
* to om, so a switch turned on in one step starts from almost no current, and the Newton step
* from there throws its leg node, the ladder and the mirror input far off. Between two codes the
* gate that turns off falls to 1.25 V while the other rises to just below it, and then the two
* swap. There both switches and their leg stay saturated at every corner, so the current moves
* across without flowing from op to om. The first iteration at each point takes a gate from its
* slope at the last point, so each gate has its own function of the sweep, in the sweep's
* direction, rather than the mirror image of the other.
.param crossing=1.25
.func fall_above(f) = pwl(f, 0, 1, 0.125, 0.55, 0.25, 0.2, 0.375, 0.05, 0.5, 0, 1, 0)
.func fall_below(f) = pwl(f, 0, 1, 0.5, 1, 0.625, 0.965, 0.75, 0.83, 0.875, 0.4, 1, 0)
.func rise_above(f) = pwl(f, 0, 0, 0.5, 0, 0.625, 0.05, 0.75, 0.2, 0.875, 0.55, 1, 1)
.func rise_below(f) = pwl(f, 0, 0, 0.125, 0.4, 0.25, 0.83, 0.375, 0.965, 0.5, 1, 1, 1)
.func gate_off(f) = {crossing}*fall_below(f) + ({vdd} - {crossing})*fall_above(f)
.func gate_on(f) = {crossing}*rise_below(f) + ({vdd} - {crossing})*rise_above(f)
.func gate(now, next, f) = now*next*{vdd} + now*(1 - next)*gate_off(f) + (1 - now)*next*gate_on(f)
.func gate_p(s, w) = gate(gray_bit(code_of(s), w), gray_bit(code_of(s) + 1, w), step_of(s) - code_of(s))
.func gate_n(s, w) = gate(1 - gray_bit(code_of(s), w), 1 - gray_bit(code_of(s) + 1, w), step_of(s) - code_of(s))
bgp6 gp6 0 v = gate_p(v(codesweep), 64)
bgp5 gp5 0 v = gate_p(v(codesweep), 32)
bgp4 gp4 0 v = gate_p(v(codesweep), 16)
bgp3 gp3 0 v = gate_p(v(codesweep), 8)
bgp2 gp2 0 v = gate_p(v(codesweep), 4)
bgp1 gp1 0 v = gate_p(v(codesweep), 2)
bgp0 gp0 0 v = gate_p(v(codesweep), 1)
bgn6 gn6 0 v = gate_n(v(codesweep), 64)
bgn5 gn5 0 v = gate_n(v(codesweep), 32)
bgn4 gn4 0 v = gate_n(v(codesweep), 16)
bgn3 gn3 0 v = gate_n(v(codesweep), 8)
bgn2 gn2 0 v = gate_n(v(codesweep), 4)
bgn1 gn1 0 v = gate_n(v(codesweep), 2)
bgn0 gn0 0 v = gate_n(v(codesweep), 1)

* An event-driven instance makes the sweep try each point from the last solution. Under the
* HSPICE compatibility that the kit's models need, a sweep with none reruns the whole operating
* point search, gmin stepping included, at every point.
aprobe [wr_en] [wr_en_d] linearity_probe
.model linearity_probe adc_bridge in_low={vdd/2} in_high={vdd/2}

* A DC sweep rotates ngspice's state vectors at every point and copies the first point's states
* into one other slot only, so a later point that rotates in a slot never written works on a
* slot of zeros, and its Newton restart fails: with the default order of 2 (four slots) that is the
* second and third points, each then solved by gmin stepping. An order of 1 leaves three slots,
* and the second point alone. The order of integration has no part in a DC solution.
.options maxord=1

vsense iout out 0
rload out 0 2.2k

.control
set num_threads=1
dc vcodesweep 0 128 0.125
let iout_all = i(vsense)

* largest distance of a driver output from the ideal level of its switch gate, at each point
let drive_all = 0 * v(codesweep)
foreach k 6 5 4 3 2 1 0
  let x = abs(v(bp$k) - v(gp$k))
  let drive_all = (drive_all + x + abs(drive_all - x)) / 2
  let x = abs(v(bn$k) - v(gn$k))
  let drive_all = (drive_all + x + abs(drive_all - x)) / 2
end

* codes only, which lie at 0, 2, 3 ... 128 on the sweep
set sweep = $curplot
setplot new
let codes = floor((length({$sweep}.v(codesweep)) - 1) / 8)
let gray = vector(codes)
let iout = vector(codes)
let drive_error = vector(codes)
let point = 0
while point < codes
  let index = 8*point + 8*(point gt 0)
  let gray[point] = {$sweep}.v(codesweep)[index] - (point gt 0)
  let iout[point] = {$sweep}.iout_all[index]
  let drive_error[point] = {$sweep}.drive_all[index]
  let point = point + 1
end
set width=400
set numdgt=12
print gray iout drive_error > linearity.txt
.endc
.end
