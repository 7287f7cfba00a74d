kolstep clamp level shifter, its stable states, trip points and edges

* The opened cell, written by scripts/loops.py, has the gates of xlsp1 and of the power-up
* pull-down xlsr on nets of their own. With the gate of xlsp1 driven, the loop's return at
* shift_off is a single-valued function of it, and each crossing of that transfer with the
* diagonal is a state: falling through it, stable; rising, not.
.include $ROOT/build/loops/kolstep_clamp_open.spice
* The clamp's schematic is included directly, since its inner nets are probed here and the
* output stage that holds it may be simulated as a flat extraction.
.include $ROOT/spice/kolstep_clamp.spice
.options method=gear

vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}
vtb vdd_tb 0 {vdd}

* opened loop, gate driven by vu
vwropen wr_open 0 0
vu u 0 0
viopen iout_open 0 0
xopen vdd vddio 0 wr_open iout_open wr_open_f wr_open_b shift_open up_open u up_open kolstep_clamp_open

* opened loop with both pull-downs off: vdd down and the power-up pull-down held off
vuhold u_hold 0 0
xhold vdd vddio 0 0 0 wr_hold_f wr_hold_b shift_hold up_hold u_hold 0 kolstep_clamp_open

* closed loop, for the trip points
vwrclosed wr_closed 0 0
viclosed iout_closed 0 0
xclosed vdd vddio 0 wr_closed iout_closed wr_closed_f wr_closed_b shift_closed up_closed shift_closed up_closed kolstep_clamp_open

* the clamp's schematic, wr_en through a kit buffer, code 127 into a SET cell
vwr wr_ens 0 dc 0 pwl(0 0 20n 0 20.1n {vdd} 60n {vdd} 60.1n 0)
xbwr wr_ens 0 0 vdd_tb vdd_tb wr_en sky130_fd_sc_hd__buf_2
xdut vdd vddio 0 wr_en iout wr_en_f wr_en_b kolstep_clamp
iout vddio iout 400u
rcell iout 0 2.2k
ccell iout 0 2p

* An event-driven instance makes each sweep start each point from the last solution. Under the
* HSPICE compatibility of the kit's models, a sweep without one reruns the operating point search
* at every point and can land on either branch.
aprobe [vdd] [vdd_d] shifter_probe
.model shifter_probe adc_bridge in_low={vdd/2} in_high={vdd/2}

.control
set num_threads=1
optran 1 1 1 0 1u 0
op
let rail = v(vdd)
set vdd_value = "$&rail"
let rail = v(vddio)
set vddio_value = "$&rail"
let rail = v(vddio) + 0.1
set sweep_top = "$&rail"
let rail = v(vddio)/2
set half = "$&rail"
let rail_v = v(vddio)
echo "rail_v = $&rail_v"
destroy $curplot

* trip points, wr_en swept up then down with the loop closed
dc vwrclosed 0 $vdd_value 1m
meas dc trip_up find v(wr_closed) when v(shift_closed)=$half rise=1
set trip_up = "$&trip_up"
destroy $curplot
alter vwrclosed dc = $vdd_value
dc vwrclosed $vdd_value 0 -1m
meas dc trip_down find v(wr_closed) when v(shift_closed)=$half fall=1
set trip_down = "$&trip_down"
destroy $curplot
let window_mv = 1000*($trip_up - $trip_down)
let middle = ($trip_up + $trip_down)/2
set middle = "$&middle"
echo "window_mv = $&window_mv"

* states of the opened loop: wr_en low, high and in the middle of the window, vdd down, and vdd
* down without the power-up pull-down
set checked = 0
set wr_values = ( 0 $vdd_value $middle 0 0 )
set vdd_values = ( $vdd_value $vdd_value $vdd_value 0 0 )
set sources = ( vu vu vu vu vuhold )
set drives = ( u u u u u_hold )
set returns = ( shift_open shift_open shift_open shift_open shift_hold )
set index = 1
foreach case wr_low wr_high window unpowered hold
  alter vwropen dc = $wr_values[$index]
  alter vvdd dc = $vdd_values[$index]
  dc $sources[$index] -0.1 $sweep_top 1m
  let drive = v($drives[$index])
  let gap = v($returns[$index]) - drive
  let n = length(gap)
  let above = gap gt 0
  let step = above[1,n-1] - above[0,n-2]
  let stable = mean(step lt 0)*(n-1)
  let unstable = mean(step gt 0)*(n-1)
  let falling = (step lt 0)*drive[1,n-1]
  let state_high = vecmax(falling)
  let state_low = vecmin(falling + 100*(step ge 0))
  echo "{$case}_states = $&stable"
  echo "{$case}_unstable = $&unstable"
  echo "{$case}_state_low_v = $&state_low"
  echo "{$case}_state_high_v = $&state_high"
  let count = $checked + 1
  set checked = "$&count"
  destroy $curplot
  let next = $index + 1
  set index = "$&next"
end
alter vvdd dc = $vdd_value
echo "cases_checked = $checked"

* edges of wr_en through the buffer: crossings of each net's mid-swing, overshoot past the
* settled level, and settling to 2% of vddio from the edge of wr_en
tran 10p 100n
let rail = v(vdd)[0]/2
meas tran edge_rise when v(wr_en)=$&rail rise=1
meas tran edge_fall when v(wr_en)=$&rail fall=1
set starts = ( $&edge_rise $&edge_fall )
set stops = ( 59.9n 99.9n )
set slot = 1
foreach edge rise fall
  let start = $starts[$slot]
  let stop = $stops[$slot]
  let inside = (time ge start)*(time le stop)
  let before = (time ge start - 0.2n)*(time le start)
  let after = (time ge stop - 0.2n)*(time le stop)
  foreach net shift_on shift_off gate
    let wave = v(xdut.$net)
    let n = length(wave)
    let initial = mean(wave*before)/mean(before)
    let final = mean(wave*after)/mean(after)
    let high = wave gt (initial + final)/2
    let flips = abs(high[1,n-1] - high[0,n-2])*inside[1,n-1]
    let crossings = mean(flips)*(n-1)
    let overshoot = vecmax(wave*inside - 100*(inside eq 0)) - final
    if final < initial
      let overshoot = final - vecmin(wave*inside + 100*(inside eq 0))
    end
    let outside = time*inside*(abs(wave - final) gt 0.02*$vddio_value)
    let settle_ns = 1e9*(vecmax(outside) - start)
    let overshoot_mv = 1000*overshoot
    let swing_v = final - initial
    echo "{$net}_{$edge}_swing_v = $&swing_v"
    echo "{$net}_{$edge}_crossings = $&crossings"
    echo "{$net}_{$edge}_overshoot_mv = $&overshoot_mv"
    echo "{$net}_{$edge}_settle_ns = $&settle_ns"
  end
  let next = $slot + 1
  set slot = "$&next"
end
.endc
.end
