kolstep output mirror, saturation margins and headroom at 400 uA out

* The mirror's cell is included directly and stays schematic, so its devices can be probed here
* and these are schematic figures. The drawn output stage is judged through its pins in the mirror bench.
.include $ROOT/spice/kolstep_mirror.spice

vvddio vddio 0 {vddio}

* imir bias sink
iimir imir 0 dc 40u
rimir imir 0 1meg

* stand-in for the array's op cascode, an ideal sink at its source
vgcas gcas 0 1.5
xcas iinx gcas src 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
iin src 0 dc 20.2u
csrc src 0 200f
viin iin iinx 0
cwire iin 0 100f

xmirror vddio 0 iin imir iout kolstep_mirror

* output held at the top of its range
vsense iout set 0
vset set 0 1.8

.control
set num_threads=1
* device suffixes sit in variables because ngspice reads a dot or a letter after $name as part of the name
set pds = ".msky130_fd_pr__pfet_g5v0d10v5[vds]"
set pdsat = ".msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
set devices = ( xmin xcin )
let unit = 1
while unit <= 20
  set number = "$&unit"
  set devices = ( $devices xmout$number xcout$number )
  let unit = unit + 1
end

op
let iout_ua = 1e6*i(vsense)
echo "iout_ua = $&iout_ua"

* lowest VDS - VDSAT over the input and output units, their cascodes and the gate drive
let sat_min = 10
let devices_checked = 0
set sat_worst = none
foreach d $devices
  let margin = abs(@m.xmirror.$d$pds) - abs(@m.xmirror.$d$pdsat)
  if margin < sat_min
    let sat_min = margin
    set sat_worst = xmirror.$d
  end
  let devices_checked = devices_checked + 1
end
* the gate drive's follower and its sink, on the path from the input to the output gates
set vds = "[vds]"
set vdsat = "[vdsat]"
foreach d xnf.msky130_fd_pr__nfet_03v3_nvt xnb.msky130_fd_pr__nfet_g5v0d10v5
  let margin = abs(@m.xmirror.$d$vds) - abs(@m.xmirror.$d$vdsat)
  if margin < sat_min
    let sat_min = margin
    set sat_worst = xmirror.$d
  end
  let devices_checked = devices_checked + 1
end
let sat_margin_min_mv = 1000*sat_min
echo "lowest margin in $sat_worst"
echo "sat_margin_min_mv = $&sat_margin_min_mv"
echo "devices_checked = $&devices_checked"

* drop from vddio that the output needs, the units' VDS and the output cascode's VDSAT
let headroom_v = v(vddio) - v(xmirror.dout) + abs(@m.xmirror.xcout1$pdsat)
echo "headroom_v = $&headroom_v"
.endc
.end
