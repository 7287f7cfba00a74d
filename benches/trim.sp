* kolstep trim search, whole macro with the SAR co-simulated
.param ref_scale=1

.include $ROOT/spice/kolstep_core.spice
.include $ROOT/spice/kolstep.spice
.include $ROOT/benches/tb_buffers.spice

* the trapezoidal rule rings sample by sample on the comparator's output stage at ff_hot, so gear is used
.options method=gear maxord=2

vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}
vtb vdd_tb 0 {vdd}

iiref 0 iref {10u*ref_scale}
rsource iref 0 1g

* tester: code 127, 1 MHz clock, reset, then one start pulse
vcode codes 0 {vdd}
xcode vdd_tb codes codes codes codes codes codes codes c6 c5 c4 c3 c2 c1 c0 tb_code_buffers
vclk clks 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
vrst rsts 0 pwl(0 0 1u 0 1.002u {vdd})
* The run starts from the DC operating point, so the search starts at the third clock edge, once
* reset is released, and the run ends 1.7 us after trim_done.
vstart starts 0 pwl(0 0 1.7u 0 1.702u {vdd} 2.7u {vdd} 2.702u 0)
vzero zeros 0 0
xbclk clks 0 0 vdd_tb vdd_tb clk sky130_fd_sc_hd__clkbuf_2
xbrst rsts 0 0 vdd_tb vdd_tb rst_n sky130_fd_sc_hd__buf_2
xbstart starts 0 0 vdd_tb vdd_tb trim_start sky130_fd_sc_hd__buf_2
xbload zeros 0 0 vdd_tb vdd_tb trim_load sky130_fd_sc_hd__buf_2
xtrimin vdd_tb zeros zeros zeros zeros zeros zeros in4 in3 in2 in1 in0 unused tb_trim_buffers

* tester precision resistor and trim voltage
vvtrim vtrimsrc 0 1.2
rvtrim vtrimsrc vtrim 50

* write enable held high, so the clamp stays off
vwr wr_ens 0 {vdd}
xbwr wr_ens 0 0 vdd_tb vdd_tb wr_en sky130_fd_sc_hd__buf_2

xdut vdd vddio 0 iref iout vtrim c6 c5 c4 c3 c2 c1 c0 wr_en clk rst_n trim_start trim_load in4 in3 in2 in1 in0
+ trim_code4 trim_code3 trim_code2 trim_code1 trim_code0 trim_done kolstep

vsense iout out 0
rtester out 0 3k

.save i(vsense) v(clk) v(trim_start) v(trim_done) v(trim_code4) v(trim_code3) v(trim_code2) v(trim_code1) v(trim_code0)

.control
set num_threads=1

* nets that thin-oxide devices touch, so that their spread bounds every terminal pair
* The array is probed at its pins and its named nets op, om and dtop only, since it may be
* extracted. The ladder's inner nodes lie between vss and those, and the cascodes' level
* diode sits one gate voltage above vss.
set thin = ( vdd c6 c5 c4 c3 c2 c1 c0 wr_en trim_code4 trim_code3 trim_code2 trim_code1 trim_code0 trim_done )
foreach n half cmp code4_a code3_a code2_a code1_a code0_a half_a done_a
  set thin = ( $thin xdut.$n )
end
foreach n xbuf4 xbuf3 xbuf2 xbuf1 xbuf0 xbufh xbufd
  set thin = ( $thin xdut.{$n}.a_27_47# )
end
foreach n ir trimref trimcas bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn6 bn5 bn4 bn3 bn2 bn1 bn0 tp4 tp3 tp2 tp1 tp0 tn4 tn3 tn2 tn1 tn0 hp hn
  set thin = ( $thin xdut.xcore.$n )
end
foreach n op om dtop
  set thin = ( $thin xdut.xcore.xarray.$n )
end
foreach n dref nfix mfix mhalf nhalf shalf nbit0 nbit1 nbit2 nbit3 nbit4 sbit0 sbit1 sbit2 sbit3 sbit4
  set thin = ( $thin xdut.xcore.xtrim.$n )
end
foreach n xb6 xb5 xb4 xb3 xb2 xb1 xb0 xt4 xt3 xt2 xt1 xt0 xhalf
  set thin = ( $thin xdut.xcore.xdrivers.{$n}.ina xdut.xcore.xdrivers.{$n}.inb xdut.xcore.xdrivers.{$n}.ind )
end
set thin = ( $thin xdut.xcore.xoutput.wr_en_f xdut.xcore.xoutput.wr_en_b )
foreach n x xb
  set thin = ( $thin xdut.xcore.xcomparator.$n )
end
foreach n $thin
  save v($n)
end

* The step is capped at 20 ns rather than at tstep, which still puts at least ten points in the
* post's last 0.2 us, and the run is 16.2 us rather than 19.5 us; at tt, at ss_cold with the
* reference 15% high and at ff_hot with it 15% low the codes and the currents are unchanged to
* 0.01 uA (design notes, CPU time of the transient benches).
tran 5n 16.2u 0 20n
set wr_singlescale
set wr_vecnames
wrdata trim.txt i(vsense) v(clk) v(trim_start) v(trim_done) v(trim_code4) v(trim_code3) v(trim_code2) v(trim_code1) v(trim_code0)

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
