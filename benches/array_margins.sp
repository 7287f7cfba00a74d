kolstep ladder and cascodes, saturation margins over the dc code sweep

.param ir_ua=10.17

* The ladder and cascode cells are included directly and stay schematic, so their devices
* can be probed here. The drawn array is judged through its pins in array_dc.
.include $ROOT/spice/kolstep_ladder.spice
.include $ROOT/spice/kolstep_cascode.spice

vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}

* code as a dc level, split into bits and buffered by kit cells
vcode code 0 0
bcode0 level0 0 v = {vdd}*(floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))
rcode0 level0 a0 1k
xbuf0 a0 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
bcode1 level1 0 v = {vdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
rcode1 level1 a1 1k
xbuf1 a1 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
bcode2 level2 0 v = {vdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
rcode2 level2 a2 1k
xbuf2 a2 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
bcode3 level3 0 v = {vdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
rcode3 level3 a3 1k
xbuf3 a3 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
bcode4 level4 0 v = {vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
rcode4 level4 a4 1k
xbuf4 a4 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_2
bcode5 level5 0 v = {vdd}*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
rcode5 level5 a5 1k
xbuf5 a5 0 0 vdd vdd b5 sky130_fd_sc_hd__buf_2
bcode6 level6 0 v = {vdd}*(floor((v(code)+0.5)/64) - 2*floor((v(code)+0.5)/128))
rcode6 level6 a6 1k
xbuf6 a6 0 0 vdd vdd b6 sky130_fd_sc_hd__buf_2

* trim inputs held low
xdrv vdd 0 b6 b5 b4 b3 b2 b1 b0 0 0 0 0 0 0
+ bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ tp4 tp3 tp2 tp1 tp0 tn4 tn3 tn2 tn1 tn0 hp hn kolstep_drivers

* reference current with a finite source resistance, sensed at the pin
iir vddio irsrc {ir_ua*1u}
rir irsrc 0 100meg
vir irsrc ir 0

* cascode bias sink fed from vddio
iicas vddio icas 10u
ricas vddio icas 1meg

* stand-in for the output mirror input, held at 2.0 V
viop iop 0 2.0

* wired as in kolstep_array
xladder vdd 0 ir dtop op om bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn6 bn5 bn4 bn3 bn2 bn1 bn0 kolstep_ladder
xcascode vdd 0 icas op om iop ir dtop kolstep_cascode

* An event-driven instance makes each sweep try each point from the last solution. Under the
* HSPICE compatibility that the kit's models need, a sweep with none reruns the whole operating
* point search, gmin stepping included, at every point.
aprobe [vdd] [vdd_d] margins_probe
.model margins_probe adc_bridge in_low={vdd/2} in_high={vdd/2}

.control
set num_threads=1
* device suffixes sit in variables because ngspice reads a dot or a letter after $name as part of the name
set nds = ".msky130_fd_pr__nfet_01v8[vds]"
set ndsat = ".msky130_fd_pr__nfet_01v8[vdsat]"
set hnds = ".msky130_fd_pr__nfet_g5v0d10v5[vds]"
set hndsat = ".msky130_fd_pr__nfet_g5v0d10v5[vdsat]"
set legs = ( xleg6 xleg5 xleg4 xleg3 xleg2 xleg1 xleg0 xlegt )
set cascodes = ( xcasp xcasm xcasi )

save v(code) v(ir) v(icas) v(op) v(om) i(viop)
foreach d $legs
  save @m.xladder.$d$nds @m.xladder.$d$ndsat
end
foreach d $cascodes
  save @m.xcascode.$d$hnds @m.xcascode.$d$hndsat
end

dc vcode 0 127 1
let codes_checked = length(v(code))

* op carries no current at code 0, so its range starts at code 1
let ir_all = v(ir)
let ir_v = ir_all[127]
let vcas_all = v(icas)
let vcas_v = vcas_all[127]
let op_v = v(op)
let op_v_min = vecmin(op_v[1,127])
let op_v_max = vecmax(op_v[1,127])
let om_v = v(om)
let om_v_min = vecmin(om_v[0,126])
let om_v_max = vecmax(om_v[0,126])

* legs, lowest over codes
let leg_all = 10
let devices_checked = 0
set leg_worst = none
foreach d $legs
  let margin = vecmin(@m.xladder.$d$nds - @m.xladder.$d$ndsat)
  if margin < leg_all
    let leg_all = margin
    set leg_worst = xladder.$d
  end
  let devices_checked = devices_checked + 1
end
let leg_margin_min_mv = 1000*leg_all

* op, om and input cascodes
let sat_all = 10
set sat_worst = none
foreach d $cascodes
  let margin = vecmin(@m.xcascode.$d$hnds - @m.xcascode.$d$hndsat)
  if margin < sat_all
    let sat_all = margin
    set sat_worst = xcascode.$d
  end
  let devices_checked = devices_checked + 1
end
let sat_margin_min_mv = 1000*sat_all

echo "lowest leg margin in $leg_worst, lowest cascode margin in $sat_worst"
echo "codes_checked = $&codes_checked"
echo "devices_checked = $&devices_checked"
echo "ir_v = $&ir_v"
echo "vcas_v = $&vcas_v"
echo "op_v_min = $&op_v_min"
echo "op_v_max = $&op_v_max"
echo "om_v_min = $&om_v_min"
echo "om_v_max = $&om_v_max"
echo "leg_margin_min_mv = $&leg_margin_min_mv"
echo "sat_margin_min_mv = $&sat_margin_min_mv"
.endc
.end
