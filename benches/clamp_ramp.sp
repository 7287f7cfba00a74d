* kolstep rail ramp with vddio first and wr_en low, cell current and the clamp's thin oxide
.include $ROOT/spice/kolstep_core.spice
.include $ROOT/benches/tb_buffers.spice

.options method=gear maxord=2

* vddio first, then vdd
vvddio vddio 0 pwl(0 0 1u 0 3u {vddio})
vvdd vdd 0 pwl(0 0 6u 0 8u {vdd})

* tester sources come up with vddio
iiref 0 iref pwl(0 0 1u 0 3u 10u)
rsource iref 0 1g
vvtrim vtrimsrc 0 pwl(0 0 1u 0 3u 1.2)
rvtrim vtrimsrc vtrim 50

* code 127 through the ramp, code 0 once the full scale is read
vcode codes 0 pwl(0 {vdd} 31u {vdd} 31.001u 0)
xcode vdd codes codes codes codes codes codes codes b6 b5 b4 b3 b2 b1 b0 tb_code_buffers

* trim logic outputs hold the reset code 14, as in the thin-oxide ramp
vtrimlow tlow 0 0
xtrimcode vdd tlow vdd vdd vdd tlow tlow t4 t3 t2 t1 t0 half tb_trim_buffers

* The controller holds wr_en low through the ramp, and its buffer on vdd drives nothing while vdd
* is down. The chain needs about 15 us after vdd to reach its full scale, so wr_en rises only at
* 30 us, to read the run's own LSB.
vwr wr_ens 0 pwl(0 0 30u 0 30.001u {vdd})
xbwr wr_ens 0 0 vdd vdd wr_en sky130_fd_sc_hd__buf_2

xdut vdd vddio 0 iref iout vtrim b6 b5 b4 b3 b2 b1 b0 t4 t3 t2 t1 t0 half wr_en cmp kolstep_core
ccmp cmp 0 5f

* SET cell on the bit line
vsense iout out 0
rload out 0 2.2k
cload out 0 2p

.control
set num_threads=1

* nets of the clamp's thin-oxide devices
set thin = ( vdd wr_en xdut.xoutput.wr_en_f xdut.xoutput.wr_en_b )
save v(out) v(vddio)
foreach n $thin
  save v($n)
end

tran 10n 35u

* cell current, the resistor's share only
let cell = v(out) / 2200

* the run's own LSB, wr_en high at codes 127 and 0
meas tran full avg cell from=30.5u to=31u
meas tran idle avg cell from=34.5u to=35u
let lsb = (full - idle) / 127

* largest cell current from the start until wr_en rises, and while vdd is still down
meas tran cell_max max cell from=0 to=30u
meas tran cell_end avg cell from=29.5u to=30u
meas tran vddio_only max cell from=0 to=6u
let ramp_max_lsb = cell_max / lsb
let ramp_end_lsb = cell_end / lsb
let vddio_only_lsb = vddio_only / lsb
let fs_ua = 1e6 * full

* widest spread of the thin-oxide nets at any instant, ground included
let high = 0 * time
let low = 0 * time
let thin_nodes = 0
foreach n $thin
  let x = v($n)
  let high = (high + x + abs(high - x)) / 2
  let low = (low + x - abs(low - x)) / 2
  let thin_nodes = thin_nodes + 1
end
let spread = high - low
* rounded to 1 mV, because a device from vdd to vss sees exactly vdd
let thin_vmax_v = floor(vecmax(spread) * 1000 + 0.5) / 1000
* the ramp alone, without the overshoot of wr_en_b at the wr_en edge
meas tran spread_ramp max spread from=0 to=30u
let ramp_thin_vmax_v = floor(spread_ramp * 1000 + 0.5) / 1000

* samples of the ramp window
meas tran ramp_start when v(vddio) = 0.1 rise=1
let window = time ge ramp_start and time le 30u
let ramp_points = mean(window) * length(window)

echo "ramp_max_lsb = $&ramp_max_lsb"
echo "ramp_end_lsb = $&ramp_end_lsb"
echo "vddio_only_lsb = $&vddio_only_lsb"
echo "fs_ua = $&fs_ua"
echo "thin_vmax_v = $&thin_vmax_v"
echo "ramp_thin_vmax_v = $&ramp_thin_vmax_v"
echo "thin_nodes = $&thin_nodes"
echo "ramp_points = $&ramp_points"
.endc
.end
