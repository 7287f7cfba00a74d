* kolstep trim search with a capacitive tester load, whole macro with the SAR co-simulated
.param ref_scale=1
.param cload=30p

.include $ROOT/spice/kolstep_core.spice
.include $ROOT/spice/kolstep.spice
.include $ROOT/benches/tb_buffers.spice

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
vstart starts 0 pwl(0 0 4.7u 0 4.702u {vdd} 5.7u {vdd} 5.702u 0)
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
ctester out 0 {cload}

.save i(vsense) v(clk) v(trim_start) v(trim_done) v(trim_code4) v(trim_code3) v(trim_code2) v(trim_code1) v(trim_code0)

.control
set num_threads=1
tran 5n 19.5u
set wr_singlescale
set wr_vecnames
wrdata trim.txt i(vsense) v(clk) v(trim_start) v(trim_done) v(trim_code4) v(trim_code3) v(trim_code2) v(trim_code1) v(trim_code0)
.endc
.end
