kolstep comparator, offset, resolution and thin-oxide stress

.param a=1.175 t1=10u t2=210u b=1.225 t3=211u t4=411u c=1.175 t5=412u
.param vdd_start={vdd}
.options method=gear

vvdd vdd_src 0 pwl(0 {vdd_start} 2u {vdd_start} 4u {vdd} 6u {vdd} 7u {vdd_start} 10u {vdd_start} 12u {vdd})
vsvdd vdd_src vdd 0
vvddio vddio_src 0 {vddio}
vsvddio vddio_src vddio 0

* bias sink
iicmp icmp 0 dc 10u
ricmp icmp 0 1meg

* vtrim, and the iout pin behind the tester resistor
vinm inm 0 1.2
vinp inp_src 0 pwl(0 {a} {t1} {a} {t2} {b} {t3} {b} {t4} {c} {t5} {c})
rinp inp_src inp 3k

xdut vdd vddio 0 icmp inp inm cmp kolstep_comparator

* trim logic input
xload cmp 0 0 vdd vdd load_y sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(inp) v(cmp) v(vdd) i(vsvdd) i(vsvddio) v(xdut.x) v(xdut.xb) v(xdut.tail)

* trip points, inp ramped up then down at 0.25 mV/us
tran 20n 412u 0 20n
let half = 0.5*v(vdd)[0]
set half = "$&half"
meas tran vup find v(inp) when v(cmp)=$half rise=1
meas tran vdown find v(inp) when v(cmp)=$half fall=1
let offset_mv = 1000*((vup + vdown)/2 - 1.2)
let hysteresis_mv = 1000*(vup - vdown)
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
let vtrip = (vup + vdown)/2
let below = vtrip - 10m
let over = vtrip + 1.5m
let above = vtrip + 10m
let under = vtrip - 1.5m
set below = "$&below"
set over = "$&over"
set above = "$&above"
set under = "$&under"

* 1.5 mV overdrive from 10 mV below the trip point
alterparam a = $below
alterparam b = $over
alterparam c = $over
alterparam t1 = 5u
alterparam t2 = 5.001u
alterparam t3 = 10u
alterparam t4 = 10.001u
alterparam t5 = 12u
reset
tran 1n 10u 0 2n
meas tran tres when v(cmp)=$half rise=1
let resolve_ns = (tres - 5.0005u)*1e9
echo "resolve_ns = $&resolve_ns"
* thin-oxide stress while toggling
let high = 0*time
let low = 0*time
foreach node vdd xdut.x xdut.xb cmp
  let high = high + (v({$node}) - high)*(v({$node}) gt high)
  let low = low + (v({$node}) - low)*(v({$node}) lt low)
end
let toggle_rise = vecmax(high - low)
set toggle_rise = "$&toggle_rise"
meas tran ivddio_lo avg i(vsvddio) from=4u to=5u
meas tran ivdd_lo avg i(vsvdd) from=4u to=5u
meas tran ivddio_hi avg i(vsvddio) from=9u to=10u
meas tran ivdd_hi avg i(vsvdd) from=9u to=10u
let supply_vddio_ua = 1e6*ivddio_hi
let supply_vdd_low_ua = 1e6*ivdd_lo
let supply_vdd_high_ua = 1e6*ivdd_hi
echo "supply_vddio_ua = $&supply_vddio_ua"
echo "supply_vdd_low_ua = $&supply_vdd_low_ua"
echo "supply_vdd_high_ua = $&supply_vdd_high_ua"

* and 1.5 mV from 10 mV above
alterparam a = $above
alterparam b = $under
alterparam c = $under
reset
tran 1n 10u 0 2n
meas tran tfall when v(cmp)=$half fall=1
let resolve_fall_ns = (tfall - 5.0005u)*1e9
echo "resolve_fall_ns = $&resolve_fall_ns"
let high = 0*time
let low = 0*time
foreach node vdd xdut.x xdut.xb cmp
  let high = high + (v({$node}) - high)*(v({$node}) gt high)
  let low = low + (v({$node}) - low)*(v({$node}) lt low)
end
let toggle_fall = vecmax(high - low)
let thin_vmax_toggle_v = toggle_fall
if $toggle_rise > toggle_fall
  let thin_vmax_toggle_v = $toggle_rise
end
echo "thin_vmax_toggle_v = $&thin_vmax_toggle_v"

* tail at the operating point, both inputs at 1.2 V
alterparam a = 1.2
reset
op
let tail_sat_mv = 1000*(abs(@m.xdut.xmtail.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xmtail.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
echo "tail_sat_mv = $&tail_sat_mv"
let tail_vsd_v = abs(@m.xdut.xmtail.msky130_fd_pr__pfet_g5v0d10v5[vds])
let tail_vdsat_v = abs(@m.xdut.xmtail.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let tail_id_ua = 1e6*abs(@m.xdut.xmtail.msky130_fd_pr__pfet_g5v0d10v5[id])
let tail_node_v = v(xdut.tail)
echo "tail_vsd_v = $&tail_vsd_v"
echo "tail_vdsat_v = $&tail_vdsat_v"
echo "tail_id_ua = $&tail_id_ua"
echo "tail_node_v = $&tail_node_v"

* vdd ramps up after vddio with inp above inm, goes away, and ramps again with inp below
alterparam vdd_start = 0
alterparam a = 1.25
alterparam b = 1.15
alterparam c = 1.15
alterparam t1 = 8u
alterparam t2 = 8.01u
alterparam t3 = 9u
alterparam t4 = 9.01u
alterparam t5 = 14u
reset
tran 2n 14u 0 2n
let high = 0*time
let low = 0*time
foreach node vdd xdut.x xdut.xb cmp
  let high = high + (v({$node}) - high)*(v({$node}) gt high)
  let low = low + (v({$node}) - low)*(v({$node}) lt low)
end
* solver tolerances leave about 10 uV of noise on the rails, so the figure is rounded to 0.1 mV
let thin_vmax_v = floor(1e4*vecmax(high - low) + 0.5)/1e4
echo "thin_vmax_v = $&thin_vmax_v"
let unpowered = v(cmp)*(time lt 1.9u)
let cmp_unpowered_max_v = vecmax(unpowered)
echo "cmp_unpowered_max_v = $&cmp_unpowered_max_v"
meas tran cmp_powered_high_v find v(cmp) at=5.5u
meas tran cmp_powered_low_v find v(cmp) at=13.9u
.endc
.end
