kolstep comparator down-shifter keeper, its stable states, trip points and edges

* The opened cell, written by scripts/loops.py, has the keeper's gate and the down-shifter's gate
* on nets of their own. With the keeper's gate driven, the loop's return at xb is a single-valued
* function of it, and each crossing of that transfer with the diagonal is a state: falling
* through it, stable; rising, not.
.include $ROOT/build/loops/kolstep_comparator_open.spice
.options method=gear

vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}
vinm inm 0 1.2

* opened loop, keeper gate driven by vk and down-shifter gate by vuopen
vk k 0 0
vuopen u_open 0 0
iicmpopen icmp_open 0 dc 10u
xopen vdd vddio 0 icmp_open inm inm cmp_open xb_open k u_open kolstep_comparator_open

* closed loop, for the trip points
vuclosed u_closed 0 0
iicmpclosed icmp_closed 0 dc 10u
xclosed vdd vddio 0 icmp_closed inm inm cmp_closed xb_closed xb_closed u_closed kolstep_comparator_open

* the comparator as signoff supplies it, iout stepping 10 mV across vtrim behind the tester resistor
iicmp icmp 0 dc 10u
ricmp icmp 0 1meg
vinp inp_src 0 pwl(0 1.19 1u 1.19 1.001u 1.21 6u 1.21 6.001u 1.19)
rinp inp_src inp 3k
xdut vdd vddio 0 icmp inp inm cmp kolstep_comparator
xload cmp 0 0 vdd vdd load_y sky130_fd_sc_hd__inv_1

* An event-driven instance makes each sweep start each point from the last solution. Under the
* HSPICE compatibility of the kit's models, a sweep without one reruns the operating point search
* at every point and can land on either branch.
aprobe [vdd] [vdd_d] keeper_probe
.model keeper_probe adc_bridge in_low={vdd/2} in_high={vdd/2}

.control
set num_threads=1
optran 1 1 1 0 1u 0
op
let rail = v(vdd)
set vdd_value = "$&rail"
let rail = v(vdd) + 0.1
set sweep_top = "$&rail"
let rail = v(vdd)/2
set half = "$&rail"
let rail = v(vddio)
set vddio_value = "$&rail"
let rail_v = v(vdd)
echo "rail_v = $&rail_v"
destroy $curplot

* trip points, the down-shifter's gate swept up then down with the loop closed
dc vuclosed 0 $vddio_value 1m
meas dc trip_up find v(u_closed) when v(xb_closed)=$half rise=1
set trip_up = "$&trip_up"
destroy $curplot
alter vuclosed dc = $vddio_value
dc vuclosed $vddio_value 0 -1m
meas dc trip_down find v(u_closed) when v(xb_closed)=$half fall=1
set trip_down = "$&trip_down"
destroy $curplot
let window_mv = 1000*($trip_up - $trip_down)
let middle = ($trip_up + $trip_down)/2
set middle = "$&middle"
echo "window_mv = $&window_mv"

* states of the opened loop: the down-shifter's gate low, high and in the middle of the window
set checked = 0
set u_values = ( 0 $vddio_value $middle )
set index = 1
foreach case input_low input_high window
  alter vuopen dc = $u_values[$index]
  dc vk -0.1 $sweep_top 1m
  let gap = v(xb_open) - v(k)
  let n = length(gap)
  let above = gap gt 0
  let step = above[1,n-1] - above[0,n-2]
  let stable = mean(step lt 0)*(n-1)
  let unstable = mean(step gt 0)*(n-1)
  let falling = (step lt 0)*v(k)[1,n-1]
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
echo "cases_checked = $checked"

* decisions on 10 mV steps: crossings of each net's mid-swing, overshoot past the settled level,
* and settling to 2% of vdd from the input step
tran 0.1n 11u 0 1n
set starts = ( 1.0005u 6.0005u )
set stops = ( 5.9u 10.9u )
set paths = ( xdut.x xdut.xb cmp )
set slot = 1
foreach edge rise fall
  let start = $starts[$slot]
  let stop = $stops[$slot]
  let inside = (time ge start)*(time le stop)
  let before = (time ge start - 0.1u)*(time le start)
  let after = (time ge stop - 0.1u)*(time le stop)
  set column = 1
  foreach net x xb cmp
    let wave = v($paths[$column])
    let next = $column + 1
    set column = "$&next"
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
    let outside = time*inside*(abs(wave - final) gt 0.02*$vdd_value)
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
