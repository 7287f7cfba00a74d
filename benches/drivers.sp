kolstep switch drivers, crossing point, skew and delay of one pair

vvdd vdd 0 {vdd}

* code bit b3 from a kit buffer, every other input held low
vin src 0 pwl(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0)
xbuf src 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
xdrv vdd 0 0 0 0 b3 0 0 0 0 0 0 0 0 0
+ bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ tp4 tp3 tp2 tp1 tp0 tn4 tn3 tn2 tn1 tn0 hp hn kolstep_drivers

* switch pair of leg 3 with its leg current, op and om at their idle level
vop op 0 0.6
vom om 0 0.6
xsp op bp3 leg 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsm om bn3 leg 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ileg leg 0 1.27u
cleg leg 0 10f

.save v(vdd) v(b3) v(bp3) v(bn3) v(leg)

.control
set num_threads=1
tran 1p 10n

meas tran vtop find v(vdd) at=1n
let vmid = 0.5*vtop

* rising input
meas tran t_in_r when v(b3)=$&vmid rise=1
meas tran t_p_r when v(bp3)=$&vmid rise=1
meas tran t_n_f when v(bn3)=$&vmid fall=1
meas tran t_cross_r when v(bp3)=v(bn3) cross=1
meas tran v_cross_r find v(bp3) at=$&t_cross_r

* falling input
meas tran t_in_f when v(b3)=$&vmid fall=1
meas tran t_p_f when v(bp3)=$&vmid fall=1
meas tran t_n_r when v(bn3)=$&vmid rise=1
meas tran t_cross_f when v(bp3)=v(bn3) cross=2
meas tran v_cross_f find v(bp3) at=$&t_cross_f

meas tran leg_v_min min v(leg) from=1.5n to=10n

let crossing_v = v_cross_r
if v_cross_f < crossing_v
  let crossing_v = v_cross_f
end
* true against complement, same output edge
let skew_rise = abs((t_p_r - t_in_r) - (t_n_r - t_in_f))
let skew_fall = abs((t_p_f - t_in_f) - (t_n_f - t_in_r))
let skew_ps = 1e12*skew_rise
if skew_fall > skew_rise
  let skew_ps = 1e12*skew_fall
end
* overlap at an input edge, rising output ahead of the falling one
let overlap_ps = 1e12*(t_n_f - t_p_r)
if (t_p_f - t_n_r) < (t_n_f - t_p_r)
  let overlap_ps = 1e12*(t_p_f - t_n_r)
end
let delays = vector(4)
let delays[0] = t_p_r - t_in_r
let delays[1] = t_n_f - t_in_r
let delays[2] = t_p_f - t_in_f
let delays[3] = t_n_r - t_in_f
let delay_ps = 1e12*vecmax(delays)
let crossing_rise_v = v_cross_r
let crossing_fall_v = v_cross_f

echo "crossing_v = $&crossing_v"
echo "crossing_rise_v = $&crossing_rise_v"
echo "crossing_fall_v = $&crossing_fall_v"
echo "skew_ps = $&skew_ps"
echo "delay_ps = $&delay_ps"
echo "overlap_ps = $&overlap_ps"
echo "leg_v_min = $&leg_v_min"
.endc
.end
