kolstep bias generator, rail ramp and output currents

.param ref_scale=1

* vddio first, then vdd
vvddio vddio 0 pwl(0 0 1u 0 3u {vddio})
vvdd vdd 0 pwl(0 0 8u 0 10u {vdd})

* reference source ramps with vddio, 100 MOhm across it
iref 0 iref pwl(0 0 1u 0 3u {10u*ref_scale})
rref iref 0 100meg

xbias vdd vddio 0 iref icas imir icmp trimref_b trimcas_b kolstep_bias
vtrimref trimref trimref_b 0
vtrimcas trimcas trimcas_b 0
xtrim vdd vddio 0 trimref trimcas tp4 tp3 tp2 tp1 tp0 tn4 tn3 tn2 tn1 tn0 hp hn ir kolstep_trim

* icas into a stand-in for the cascode bias stack of the array
vicas icas icas_load 0
xmcas1 icas_load icas_load cas_mid 0 sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmcas2 cas_mid cas_mid 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* mirror and comparator bias pins, held near 2.0 V once vddio is up
vimir imir 0 pwl(0 0 1u 0 3u 2.0)
vicmp icmp 0 pwl(0 0 1u 0 3u 2.0)

* stand-in for the array input diode, three nfet_01v8 units
vir ir irl 0
xml1 irl irl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml2 irl irl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml3 irl irl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset code 14, half low
xbp0 0 0 0 vdd vdd tp0 sky130_fd_sc_hd__buf_2
xbn0 0 0 0 vdd vdd tn0 sky130_fd_sc_hd__inv_2
xbp1 vdd 0 0 vdd vdd tp1 sky130_fd_sc_hd__buf_2
xbn1 vdd 0 0 vdd vdd tn1 sky130_fd_sc_hd__inv_2
xbp2 vdd 0 0 vdd vdd tp2 sky130_fd_sc_hd__buf_2
xbn2 vdd 0 0 vdd vdd tn2 sky130_fd_sc_hd__inv_2
xbp3 vdd 0 0 vdd vdd tp3 sky130_fd_sc_hd__buf_2
xbn3 vdd 0 0 vdd vdd tn3 sky130_fd_sc_hd__inv_2
xbp4 0 0 0 vdd vdd tp4 sky130_fd_sc_hd__buf_2
xbn4 0 0 0 vdd vdd tn4 sky130_fd_sc_hd__inv_2
xbph 0 0 0 vdd vdd hp sky130_fd_sc_hd__buf_2
xbnh 0 0 0 vdd vdd hn sky130_fd_sc_hd__inv_2

.control
set num_threads=1
save icas vdd vddio i(vicas) i(vimir) i(vicmp) i(vtrimref) i(vtrimcas) i(vir) hn hp ir tn0 tn1 tn2 tn3 tn4 tp0 tp1 tp2 tp3 tp4 trimcas trimref vdd xtrim.dref xtrim.mfix xtrim.mhalf xtrim.nbit0 xtrim.nbit1 xtrim.nbit2 xtrim.nbit3 xtrim.nbit4 xtrim.nfix xtrim.nhalf xtrim.sbit0 xtrim.sbit1 xtrim.sbit2 xtrim.sbit3 xtrim.sbit4 xtrim.shalf
tran 20n 40u

* currents averaged over the last microsecond
meas tran mean_icas avg i(vicas) from=39u to=40u
meas tran mean_imir avg i(vimir) from=39u to=40u
meas tran mean_icmp avg i(vicmp) from=39u to=40u
meas tran mean_trimref avg i(vtrimref) from=39u to=40u
meas tran mean_trimcas avg i(vtrimcas) from=39u to=40u
meas tran mean_ir avg i(vir) from=39u to=40u
let icas_ua = mean_icas * 1e6
let imir_ua = -mean_imir * 1e6
let icmp_ua = -mean_icmp * 1e6
let trimref_ua = mean_trimref * 1e6
let trimcas_ua = mean_trimcas * 1e6
let ir_ua = mean_ir * 1e6

* start-up, last entry into 1% of the final current
let level_ir = 0.99 * mean_ir
let level_imir = 0.99 * mean_imir
meas tran start_ir when i(vir)=$&level_ir cross=last
meas tran start_imir when i(vimir)=$&level_imir cross=last
let ir_start_us = start_ir * 1e6
let imir_start_us = start_imir * 1e6
* the same, counted from the rail that each waits for: vdd for ir, vddio for imir
let ir_ready_us = ir_start_us - 10
let imir_ready_us = imir_start_us - 3

* widest spread between the thin-oxide nodes at any instant, ground included, which bounds every
* terminal pair of the trim devices (the bias block holds no thin-oxide device)
set thin = ( vdd trimref trimcas ir tp0 tp1 tp2 tp3 tp4 tn0 tn1 tn2 tn3 tn4 hp hn )
set inner = ( dref nfix mfix mhalf nhalf shalf nbit0 nbit1 nbit2 nbit3 nbit4 sbit0 sbit1 sbit2 sbit3 sbit4 )
let high = 0 * time
let low = 0 * time
foreach node $thin
  let x = v($node)
  let high = (high + x + abs(high - x)) / 2
  let low = (low + x - abs(low - x)) / 2
end
foreach node $inner
  let x = v(xtrim.$node)
  let high = (high + x + abs(high - x)) / 2
  let low = (low + x - abs(low - x)) / 2
end
let spread = high - low
let thin_max = vecmax(spread)
* rounded to 1 mV, because a device from vdd to vss sees exactly vdd
let thin_vmax_v = floor(thin_max * 1000 + 0.5) / 1000
let samples = length(time)
let icas_v = v(icas)[length(time) - 1]

echo "icas_ua = $&icas_ua"
echo "imir_ua = $&imir_ua"
echo "icmp_ua = $&icmp_ua"
echo "trimref_ua = $&trimref_ua"
echo "trimcas_ua = $&trimcas_ua"
echo "ir_ua = $&ir_ua"
echo "ir_start_us = $&ir_start_us"
echo "imir_start_us = $&imir_start_us"
echo "ir_ready_us = $&ir_ready_us"
echo "imir_ready_us = $&imir_ready_us"
echo "thin_vmax_v = $&thin_vmax_v"
echo "ramp_points = $&samples"
echo "icas_v = $&icas_v"
.endc
.end
