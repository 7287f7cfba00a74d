kolstep trim dac at code 31 with the half leg, ir held at the ladder's highest gate voltage

.param ref_scale=1
* highest ir pin voltage at ff_hot, 1.2905 V in array_dc at 13.94 uA (code 31 with the half leg, reference 15% high)
.param ir_hold=1.291

vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}

* reference source, 100 MOhm across it
iref 0 iref {10u*ref_scale}
rref iref 0 100meg

xbias vdd vddio 0 iref icas imir icmp trimref trimcas kolstep_bias
xtrim vdd vddio 0 trimref trimcas tp4 tp3 tp2 tp1 tp0 tn4 tn3 tn2 tn1 tn0 hp hn ir kolstep_trim

* bias loads at representative pin voltages
vicas icas 0 2.0
vimir imir 0 2.0
vicmp icmp 0 2.0

* ladder input replaced by a source
vir ir 0 {ir_hold}

* code 31, half leg on
xbp0 vdd 0 0 vdd vdd tp0 sky130_fd_sc_hd__buf_2
xbn0 vdd 0 0 vdd vdd tn0 sky130_fd_sc_hd__inv_2
xbp1 vdd 0 0 vdd vdd tp1 sky130_fd_sc_hd__buf_2
xbn1 vdd 0 0 vdd vdd tn1 sky130_fd_sc_hd__inv_2
xbp2 vdd 0 0 vdd vdd tp2 sky130_fd_sc_hd__buf_2
xbn2 vdd 0 0 vdd vdd tn2 sky130_fd_sc_hd__inv_2
xbp3 vdd 0 0 vdd vdd tp3 sky130_fd_sc_hd__buf_2
xbn3 vdd 0 0 vdd vdd tn3 sky130_fd_sc_hd__inv_2
xbp4 vdd 0 0 vdd vdd tp4 sky130_fd_sc_hd__buf_2
xbn4 vdd 0 0 vdd vdd tn4 sky130_fd_sc_hd__inv_2
xbph vdd 0 0 vdd vdd hp sky130_fd_sc_hd__buf_2
xbnh vdd 0 0 vdd vdd hn sky130_fd_sc_hd__inv_2

.control
set num_threads=1
* device suffixes sit in variables because ngspice reads a dot or a letter after $name as part of the name
set pds = ".msky130_fd_pr__pfet_01v8_lvt[vds]"
set pdsat = ".msky130_fd_pr__pfet_01v8_lvt[vdsat]"
set unit = "u"

* loop state lives in the constants plot, which is current until the op
let reference_margin = 10
let leg_margin = 10
let checked = 0
let n = 1
let b = 0
set reference_worst = none
set leg_worst = none

op
let ir_ua = 1e6 * i(vir)

* reference side
let const.n = 1
while const.n <= 46
  set k = "$&const.n"
  let m = @m.xtrim.xmd$k$pds - @m.xtrim.xmd$k$pdsat
  if m < const.reference_margin
    let const.reference_margin = m
    set reference_worst = xtrim.xmd$k
  end
  let const.checked = const.checked + 1
  let const.n = const.n + 1
end
foreach d xmcasbias xmcd
  let m = @m.xtrim.$d$pds - @m.xtrim.$d$pdsat
  if m < const.reference_margin
    let const.reference_margin = m
    set reference_worst = xtrim.$d
  end
  let const.checked = const.checked + 1
end

* fixed leg and bit units into ir
let const.n = 1
while const.n <= 79
  set k = "$&const.n"
  let m = @m.xtrim.xmf$k$pds - @m.xtrim.xmf$k$pdsat
  if m < const.leg_margin
    let const.leg_margin = m
    set leg_worst = xtrim.xmf$k
  end
  let const.checked = const.checked + 1
  let const.n = const.n + 1
end
let const.b = 0
while const.b < 5
  set k = "$&const.b"
  let const.n = 1
  while const.n <= 2 ^ const.b
    set u = "$&const.n"
    let m = @m.xtrim.xmb$k$unit$u$pds - @m.xtrim.xmb$k$unit$u$pdsat
    if m < const.leg_margin
      let const.leg_margin = m
      set leg_worst = xtrim.xmb$k$unit$u
    end
    let const.checked = const.checked + 1
    let const.n = const.n + 1
  end
  let const.b = const.b + 1
end

* the source-side device of each series pair runs in triode by design, and the switches are not judged
foreach d xmfh2 xmh2 xmcf xmcb0 xmcb1 xmcb2 xmcb3 xmcb4 xmch
  let m = @m.xtrim.$d$pds - @m.xtrim.$d$pdsat
  if m < const.leg_margin
    let const.leg_margin = m
    set leg_worst = xtrim.$d
  end
  let const.checked = const.checked + 1
end
echo "lowest margin on the reference side in $reference_worst, in the legs into ir in $leg_worst"

let leg_margin_min_mv = 1000 * const.leg_margin
let reference_margin_min_mv = 1000 * const.reference_margin
let sat_margin_min_mv = 1000 * min(const.leg_margin, const.reference_margin)
let devices_checked = const.checked
let ir_v = v(ir)
echo "ir_v = $&ir_v"
echo "ir_ua = $&ir_ua"
echo "devices_checked = $&devices_checked"
echo "reference_margin_min_mv = $&reference_margin_min_mv"
echo "leg_margin_min_mv = $&leg_margin_min_mv"
echo "sat_margin_min_mv = $&sat_margin_min_mv"
.endc
.end
