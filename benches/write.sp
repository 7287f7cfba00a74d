* kolstep write sequence, RESET pulse then staircase-down SET into a phase-change cell
.include $ROOT/spice/kolstep_core.spice
.include $ROOT/benches/tb_buffers.spice
.include $ROOT/benches/pcm_cell.spice

* the trapezoidal rule rings sample by sample on the output at ff_hot, so gear is used
.options method=gear maxord=2

vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}
vtb vdd_tb 0 {vdd}

iiref 0 iref 10u
rsource iref 0 1g

vb6 b6s 0 dc 0 pwl(0 0 1.0u 0 1.0001u {vdd} 1.5u {vdd} 1.5001u 0 2.0u 0 2.0001u {vdd} 3.5u {vdd} 3.5001u 0)
vb5 b5s 0 dc 0 pwl(0 0 1.0u 0 1.0001u {vdd} 1.5u {vdd} 1.5001u 0 2.0u 0 2.0001u {vdd} 2.5u {vdd} 2.5001u 0 3.5u 0 3.5001u {vdd} 5.0u {vdd} 5.0001u 0)
vb4 b4s 0 dc 0 pwl(0 0 1.0u 0 1.0001u {vdd} 1.5u {vdd} 1.5001u 0 2.5u 0 2.5001u {vdd} 3.0u {vdd} 3.0001u 0 3.5u 0 3.5001u {vdd} 4.5u {vdd} 4.5001u 0 5.0u 0 5.0001u {vdd} 5.5u {vdd} 5.5001u 0)
vb3 b3s 0 dc 0 pwl(0 0 1.0u 0 1.0001u {vdd} 1.5u {vdd} 1.5001u 0 3.0u 0 3.0001u {vdd} 4.0u {vdd} 4.0001u 0 5.0u 0 5.0001u {vdd} 6.0u {vdd} 6.0001u 0)
vb2 b2s 0 dc 0 pwl(0 0 1.0u 0 1.0001u {vdd} 1.5u {vdd} 1.5001u 0 2.5u 0 2.5001u {vdd} 3.0u {vdd} 3.0001u 0 3.5u 0 3.5001u {vdd} 4.0u {vdd} 4.0001u 0 4.5u 0 4.5001u {vdd} 5.0u {vdd} 5.0001u 0 5.5u 0 5.5001u {vdd} 6.0u {vdd} 6.0001u 0)
vb1 b1s 0 dc 0 pwl(0 0 1.0u 0 1.0001u {vdd} 1.5u {vdd} 1.5001u 0)
vb0 b0s 0 dc 0 pwl(0 0 1.0u 0 1.0001u {vdd} 1.5u {vdd} 1.5001u 0)
xcode vdd_tb b6s b5s b4s b3s b2s b1s b0s b6 b5 b4 b3 b2 b1 b0 tb_code_buffers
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

vsense iout out 0
xcell out 0 pcm_cell reset=0

.save i(vsense) v(b6) v(b3)

.control
set num_threads=1

* DC currents of the judged codes
let level = @vtb[dc]
let codes_dc = vector(10)
let idc = vector(10)
compose wanted values 0 127 96 84 72 60 48 36 24 12
let index = 0
while index < 10
  let code = const.wanted[const.index]
  alter vb6 dc = const.level*(floor(const.code/64) - 2*floor(const.code/128))
  alter vb5 dc = const.level*(floor(const.code/32) - 2*floor(const.code/64))
  alter vb4 dc = const.level*(floor(const.code/16) - 2*floor(const.code/32))
  alter vb3 dc = const.level*(floor(const.code/8) - 2*floor(const.code/16))
  alter vb2 dc = const.level*(floor(const.code/4) - 2*floor(const.code/8))
  alter vb1 dc = const.level*(floor(const.code/2) - 2*floor(const.code/4))
  alter vb0 dc = const.level*(const.code - 2*floor(const.code/2))
  op
  let const.idc[const.index] = i(vsense)
  let const.codes_dc[const.index] = const.code
  destroy
  let const.index = const.index + 1
end
setplot const
set width=400
set numdgt=12
print codes_dc idc > write_dc.txt

* the transient starts from the waveforms' own values at time 0
alter vb6 dc = 0
alter vb5 dc = 0
alter vb4 dc = 0
alter vb3 dc = 0
alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = 0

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
foreach n $thin
  save v($n)
end

* The step is capped at 2 ns rather than at tstep; at tt the worst level moved from 0.02011 to
* 0.02006 LSB and the RESET fall from 76.22 to 75.81 ns (design notes, CPU time of the transient benches).
tran 0.5n 6.3u 0 2n
set wr_singlescale
set wr_vecnames
wrdata write.txt i(vsense) v(b6) v(b3)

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
echo "thin_vmax_v = $&thin_vmax_v"
echo "thin_high_v = $&thin_high_v"
echo "thin_low_v = $&thin_low_v"
echo "thin_nodes = $&thin_nodes"
.endc
.end
