* kolstep settling, 63 to 64 and large steps into 2.2 kOhm and 2 pF
.include $ROOT/spice/kolstep_core.spice
.include $ROOT/benches/tb_buffers.spice

* the trapezoidal rule rings sample by sample on the output at ff_hot, so gear is used
.options method=gear maxord=2

vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}
vtb vdd_tb 0 {vdd}

iiref 0 iref 10u
rsource iref 0 1g

vb6 b6s 0 dc 0 pwl(0 0 1.5u 0 1.5001u {vdd} 3.0u {vdd} 3.0001u 0 7.5u 0 7.5001u {vdd} 9.0u {vdd} 9.0001u 0)
vb5 b5s 0 dc 0 pwl(0 0 1.5u 0 1.5001u {vdd} 3.0u {vdd} 3.0001u 0 5.5u 0 5.5001u {vdd} 7.5u {vdd} 7.5001u 0)
vb4 b4s 0 dc 0 pwl(0 0 1.5u 0 1.5001u {vdd} 3.0u {vdd} 3.0001u 0 5.5u 0 5.5001u {vdd} 7.5u {vdd} 7.5001u 0 9.0u 0 9.0001u {vdd} 10.5u {vdd} 10.5001u 0)
vb3 b3s 0 dc 0 pwl(0 0 1.5u 0 1.5001u {vdd} 3.0u {vdd} 3.0001u 0 5.5u 0 5.5001u {vdd} 7.5u {vdd} 7.5001u 0 9.0u 0 9.0001u {vdd})
vb2 b2s 0 dc 0 pwl(0 0 1.5u 0 1.5001u {vdd} 3.0u {vdd} 3.0001u 0 5.5u 0 5.5001u {vdd} 7.5u {vdd} 7.5001u 0 10.5u 0 10.5001u {vdd})
vb1 b1s 0 dc 0 pwl(0 0 1.5u 0 1.5001u {vdd} 3.0u {vdd} 3.0001u 0 5.5u 0 5.5001u {vdd} 7.5u {vdd} 7.5001u 0)
vb0 b0s 0 dc 0 pwl(0 0 1.5u 0 1.5001u {vdd} 3.0u {vdd} 3.0001u 0 5.5u 0 5.5001u {vdd} 7.5u {vdd} 7.5001u 0)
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
rload out 0 2.2k
cload out 0 2p

.save i(vsense) v(b6) v(b4)

.control
set num_threads=1

* DC currents of the judged codes
let level = @vtb[dc]
let codes_dc = vector(5)
let idc = vector(5)
compose wanted values 0 12 64 127 63
let index = 0
while index < 5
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
print codes_dc idc > settling_dc.txt

* the transient starts from the waveforms' own values at time 0
alter vb6 dc = 0
alter vb5 dc = 0
alter vb4 dc = 0
alter vb3 dc = 0
alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = 0

* The step is capped at 2 ns: with the cap at tstep (0.5 ns) the run took 24000 points, and at tt
* the settling figures moved by 0.9 ns at most (127 to 0: 216.79 to 215.85 ns) and the 63 to 64
* step by 0.04 ns (design notes, CPU time of the transient benches).
tran 0.5n 12u 0 2n
set wr_singlescale
set wr_vecnames
wrdata settling.txt i(vsense) v(b6) v(b4)
.endc
.end
