* kolstep rail ramp with vddio first, largest voltage on thin oxide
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

* code 127 from the controller, on vdd
xcode vdd vdd vdd vdd vdd vdd vdd vdd b6 b5 b4 b3 b2 b1 b0 tb_code_buffers

* The trim logic's output cells are kit buffers on vdd holding the reset code 14. They stand in
* for the co-simulated logic, whose bridges drive their full level while vdd is still down.
vtrimlow tlow 0 0
xtrimcode vdd tlow vdd vdd vdd tlow tlow t4 t3 t2 t1 t0 half tb_trim_buffers

* write enable from the controller on vdd, held high, so the clamp stays off once vdd is up
xbwr vdd 0 0 vdd vdd wr_en sky130_fd_sc_hd__buf_2

xdut vdd vddio 0 iref iout vtrim b6 b5 b4 b3 b2 b1 b0 t4 t3 t2 t1 t0 half wr_en cmp kolstep_core
ccmp cmp 0 5f

* SET cell on the bit line
vsense iout out 0
rload out 0 2.2k
cload out 0 2p

.control
set num_threads=1

* nets that thin-oxide devices touch, so that their spread bounds every terminal pair
* The array is probed at its pins and its named nets op, om and dtop only, since it may be
* extracted. The ladder's inner nodes lie between vss and those, and the cascodes' level
* diode sits one gate voltage above vss.
set thin = ( vdd b6 b5 b4 b3 b2 b1 b0 t4 t3 t2 t1 t0 half wr_en cmp )
foreach n ir trimref trimcas bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn6 bn5 bn4 bn3 bn2 bn1 bn0 tp4 tp3 tp2 tp1 tp0 tn4 tn3 tn2 tn1 tn0 hp hn
  set thin = ( $thin xdut.$n )
end
foreach n op om dtop
  set thin = ( $thin xdut.xarray.$n )
end
foreach n dref nfix mfix mhalf nhalf shalf nbit0 nbit1 nbit2 nbit3 nbit4 sbit0 sbit1 sbit2 sbit3 sbit4
  set thin = ( $thin xdut.xtrim.$n )
end
foreach n xb6 xb5 xb4 xb3 xb2 xb1 xb0 xt4 xt3 xt2 xt1 xt0 xhalf
  set thin = ( $thin xdut.xdrivers.{$n}.ina xdut.xdrivers.{$n}.inb xdut.xdrivers.{$n}.ind )
end
set thin = ( $thin xdut.xoutput.wr_en_f xdut.xoutput.wr_en_b )
foreach n x xb
  set thin = ( $thin xdut.xcomparator.$n )
end
save i(vsense)
foreach n $thin
  save v($n)
end

tran 50n 20u

* widest spread of those nets at any instant, ground included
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
let thin_high_v = vecmax(high)
let thin_low_v = vecmin(low)

* while vdd is still down
meas tran spread_down max spread from=3u to=6u
let vddio_only_v = spread_down

* the output has come up at code 127
meas tran mean_out avg i(vsense) from=19u to=20u
let ramp_fs_ua = 1e6 * mean_out
let points = length(time)

echo "thin_vmax_v = $&thin_vmax_v"
echo "thin_high_v = $&thin_high_v"
echo "thin_low_v = $&thin_low_v"
echo "thin_nodes = $&thin_nodes"
echo "vddio_only_v = $&vddio_only_v"
echo "ramp_fs_ua = $&ramp_fs_ua"
echo "ramp_points = $&points"
.endc
.end
