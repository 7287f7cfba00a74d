* kolstep fast write pulses, wr_en gating a preset current into a phase-change cell
.param reset_cell=0
* a positive cell_ohm runs one pulse at code 127 into a SET cell of that resistance, and nothing else
.param cell_ohm=0

.include $ROOT/spice/kolstep_core.spice
.include $ROOT/benches/tb_buffers.spice
.include $ROOT/benches/pcm_cell.spice

* the trapezoidal rule rings sample by sample on the output at ff_hot, so gear is used
.options method=gear maxord=2

vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}
vtb vdd_tb 0 {vdd}
* reset_cell, read back by the control section
vreset reset_flag 0 {reset_cell}
vohm ohm_flag 0 {cell_ohm}

iiref 0 iref 10u
rsource iref 0 1g

* presets 127, 96, 112, 127 and 12, then the SET staircase 96 down to 12 from 4.9 us
vb6 b6s 0 dc 0 pwl(0 0 0.1u 0 0.1001u {vdd} 3.6u {vdd} 3.6001u 0 4.9u 0 4.9001u {vdd} 6.4u {vdd} 6.4001u 0)
vb5 b5s 0 dc 0 pwl(0 0 0.1u 0 0.1001u {vdd} 3.6u {vdd} 3.6001u 0 4.9u 0 4.9001u {vdd} 5.4u {vdd} 5.4001u 0 6.4u 0 6.4001u {vdd} 7.9u {vdd} 7.9001u 0)
vb4 b4s 0 dc 0 pwl(0 0 0.1u 0 0.1001u {vdd} 0.9u {vdd} 0.9001u 0 2.2u 0 2.2001u {vdd} 3.6u {vdd} 3.6001u 0 5.4u 0 5.4001u {vdd} 5.9u {vdd} 5.9001u 0 6.4u 0 6.4001u {vdd} 7.4u {vdd} 7.4001u 0 7.9u 0 7.9001u {vdd} 8.4u {vdd} 8.4001u 0)
vb3 b3s 0 dc 0 pwl(0 0 0.1u 0 0.1001u {vdd} 0.9u {vdd} 0.9001u 0 2.9u 0 2.9001u {vdd} 4.9u {vdd} 4.9001u 0 5.9u 0 5.9001u {vdd} 6.9u {vdd} 6.9001u 0 7.9u 0 7.9001u {vdd})
vb2 b2s 0 dc 0 pwl(0 0 0.1u 0 0.1001u {vdd} 0.9u {vdd} 0.9001u 0 2.9u 0 2.9001u {vdd} 4.9u {vdd} 4.9001u 0 5.4u 0 5.4001u {vdd} 5.9u {vdd} 5.9001u 0 6.4u 0 6.4001u {vdd} 6.9u {vdd} 6.9001u 0 7.4u 0 7.4001u {vdd} 7.9u {vdd} 7.9001u 0 8.4u 0 8.4001u {vdd})
vb1 b1s 0 dc 0 pwl(0 0 0.1u 0 0.1001u {vdd} 0.9u {vdd} 0.9001u 0 2.9u 0 2.9001u {vdd} 3.6u {vdd} 3.6001u 0)
vb0 b0s 0 dc 0 pwl(0 0 0.1u 0 0.1001u {vdd} 0.9u {vdd} 0.9001u 0 2.9u 0 2.9001u {vdd} 3.6u {vdd} 3.6001u 0)
xcode vdd_tb b6s b5s b4s b3s b2s b1s b0s b6 b5 b4 b3 b2 b1 b0 tb_code_buffers
vtrimcode tlow 0 0
vtrimhigh thigh 0 {vdd}
* reset trim code 14 (01110)
xtrimcode vdd_tb tlow thigh thigh thigh tlow tlow t4 t3 t2 t1 t0 half tb_trim_buffers

vtrim vtrim 0 1.2

* 50 ns pulses at 0.8, 2.1, 2.8, 3.5 and 4.8 us, then high over the staircase until 8.9 us
vwr wr_ens 0 dc 0 pwl(0 0 0.8u 0 0.8001u {vdd} 0.85u {vdd} 0.8501u 0 2.1u 0 2.1001u {vdd} 2.15u {vdd} 2.1501u 0 2.8u 0 2.8001u {vdd} 2.85u {vdd} 2.8501u 0 3.5u 0 3.5001u {vdd} 3.55u {vdd} 3.5501u 0 4.8u 0 4.8001u {vdd} 4.85u {vdd} 4.8501u 0 4.9u 0 4.9001u {vdd} 8.9u {vdd} 8.9001u 0)
xbwr wr_ens 0 0 vdd_tb vdd_tb wr_en sky130_fd_sc_hd__buf_2

xdut vdd vddio 0 iref iout vtrim b6 b5 b4 b3 b2 b1 b0 t4 t3 t2 t1 t0 half wr_en cmp kolstep_core
ccmp cmp 0 5f

xcell iout 0 pcm_cell reset={reset_cell} set_ohm={cell_ohm > 0 ? cell_ohm : 2.2k}

* The cell current is read in the cell's resistor, because the pin current also charges the
* 2 pF of bit line and shows edges that the cell never sees.
.save @r.xcell.rcell[i] v(iout) v(wr_en)

.control
set num_threads=1
set width=400
set numdgt=12
set wr_singlescale
set wr_vecnames
let level = @vtb[dc]
let reset_run = @vreset[dc]
let edge_run = @vohm[dc]

if edge_run < 0.5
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
end

* A 0.2 ns step moves the edge figures by 0.03 ns at tt and doubles the run time.

if edge_run > 0.5
  * compliance edge: DC currents of codes 0 and 127 with wr_en high, then one pulse at code 127
  * that starts from the preset's operating point, so no preset is simulated
  let codes_dc = vector(2)
  let idc = vector(2)
  let vdc = vector(2)
  compose wanted values 0 127
  alter vwr dc = const.level
  let index = 0
  while index < 2
    let code = const.wanted[const.index]
    alter vb6 dc = const.level*(floor(const.code/64) - 2*floor(const.code/128))
    alter vb5 dc = const.level*(floor(const.code/32) - 2*floor(const.code/64))
    alter vb4 dc = const.level*(floor(const.code/16) - 2*floor(const.code/32))
    alter vb3 dc = const.level*(floor(const.code/8) - 2*floor(const.code/16))
    alter vb2 dc = const.level*(floor(const.code/4) - 2*floor(const.code/8))
    alter vb1 dc = const.level*(floor(const.code/2) - 2*floor(const.code/4))
    alter vb0 dc = const.level*(const.code - 2*floor(const.code/2))
    op
    let const.idc[const.index] = @r.xcell.rcell[i]
    let const.vdc[const.index] = v(iout)
    let const.codes_dc[const.index] = const.code
    destroy
    let const.index = const.index + 1
  end
  setplot const
  print codes_dc idc vdc > reset_pulse_dc.txt

  * code 127 throughout, wr_en high from 100 to 150 ns
  alter vb6 dc = const.level
  alter @vb6[pwl] = [ 0 $&level 1u $&level ]
  alter vb5 dc = const.level
  alter @vb5[pwl] = [ 0 $&level 1u $&level ]
  alter vb4 dc = const.level
  alter @vb4[pwl] = [ 0 $&level 1u $&level ]
  alter vb3 dc = const.level
  alter @vb3[pwl] = [ 0 $&level 1u $&level ]
  alter vb2 dc = const.level
  alter @vb2[pwl] = [ 0 $&level 1u $&level ]
  alter vb1 dc = const.level
  alter @vb1[pwl] = [ 0 $&level 1u $&level ]
  alter vb0 dc = const.level
  alter @vb0[pwl] = [ 0 $&level 1u $&level ]
  alter vwr dc = 0
  alter @vwr[pwl] = [ 0 0 0.1u 0 0.1001u $&level 0.15u $&level 0.1501u 0 ]
  tran 0.5n 0.2u
  let icell = @r.xcell.rcell[i]
  wrdata reset_pulse_edge.txt icell v(wr_en)
else
  if reset_run > 0.5
    * RESET cell: one preset and one pulse
    tran 0.5n 1.0u
    let icell = @r.xcell.rcell[i]
    wrdata reset_pulse_reset.txt v(iout) icell v(wr_en)
  else
    * DC currents of the judged codes, wr_en high
    let codes_dc = vector(11)
    let idc = vector(11)
    compose wanted values 0 127 96 112 12 84 72 60 48 36 24
    alter vwr dc = const.level
    let index = 0
    while index < 11
      let code = const.wanted[const.index]
      alter vb6 dc = const.level*(floor(const.code/64) - 2*floor(const.code/128))
      alter vb5 dc = const.level*(floor(const.code/32) - 2*floor(const.code/64))
      alter vb4 dc = const.level*(floor(const.code/16) - 2*floor(const.code/32))
      alter vb3 dc = const.level*(floor(const.code/8) - 2*floor(const.code/16))
      alter vb2 dc = const.level*(floor(const.code/4) - 2*floor(const.code/8))
      alter vb1 dc = const.level*(floor(const.code/2) - 2*floor(const.code/4))
      alter vb0 dc = const.level*(const.code - 2*floor(const.code/2))
      op
      let const.idc[const.index] = @r.xcell.rcell[i]
      let const.codes_dc[const.index] = const.code
      destroy
      let const.index = const.index + 1
    end
    setplot const
    print codes_dc idc > reset_pulse_dc.txt

    * the transient starts from the waveforms' own values at time 0
    alter vb6 dc = 0
    alter vb5 dc = 0
    alter vb4 dc = 0
    alter vb3 dc = 0
    alter vb2 dc = 0
    alter vb1 dc = 0
    alter vb0 dc = 0
    alter vwr dc = 0

    * The step is capped at 1 ns rather than at tstep; at tt the rise moved from 11.92 to 11.83 ns,
    * the plateau from 0.080 to 0.072 LSB and the delays by 0.02 ns at most (design notes, CPU time of
    * the transient benches).
    tran 0.5n 9.1u 0 1n
    let icell = @r.xcell.rcell[i]
    wrdata reset_pulse.txt icell v(wr_en)
  end
end

if edge_run < 0.5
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
end
.endc
.end
