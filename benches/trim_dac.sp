kolstep trim dac, codes 0 to 31 with and without the half leg

.param ref_scale=1

vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}

* reference source, 100 MOhm across it
* 1 MOhm would take about 1 uA at the iref pin voltage and move the gain between corners
iref 0 iref {10u*ref_scale}
rref iref 0 100meg

xbias vdd vddio 0 iref icas imir icmp trimref trimcas kolstep_bias
xtrim vdd vddio 0 trimref trimcas tp4 tp3 tp2 tp1 tp0 tn4 tn3 tn2 tn1 tn0 hp hn ir kolstep_trim

* bias loads at representative pin voltages
vicas icas 0 2.0
vimir imir 0 2.0
vicmp icmp 0 2.0

* stand-in for the array input diode, three nfet_01v8 units, about 0.8 V at 10 uA
vir ir irl 0
xml1 irl irl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml2 irl irl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml3 irl irl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* code inputs through kit cells
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vh half 0 0
xbp0 t0 0 0 vdd vdd tp0 sky130_fd_sc_hd__buf_2
xbn0 t0 0 0 vdd vdd tn0 sky130_fd_sc_hd__inv_2
xbp1 t1 0 0 vdd vdd tp1 sky130_fd_sc_hd__buf_2
xbn1 t1 0 0 vdd vdd tn1 sky130_fd_sc_hd__inv_2
xbp2 t2 0 0 vdd vdd tp2 sky130_fd_sc_hd__buf_2
xbn2 t2 0 0 vdd vdd tn2 sky130_fd_sc_hd__inv_2
xbp3 t3 0 0 vdd vdd tp3 sky130_fd_sc_hd__buf_2
xbn3 t3 0 0 vdd vdd tn3 sky130_fd_sc_hd__inv_2
xbp4 t4 0 0 vdd vdd tp4 sky130_fd_sc_hd__buf_2
xbn4 t4 0 0 vdd vdd tn4 sky130_fd_sc_hd__inv_2
xbph half 0 0 vdd vdd hp sky130_fd_sc_hd__buf_2
xbnh half 0 0 vdd vdd hn sky130_fd_sc_hd__inv_2

.control
set num_threads=1
* device suffixes sit in variables because ngspice reads a dot or a letter after $name as part of the name
set pds = ".msky130_fd_pr__pfet_01v8_lvt[vds]"
set pdsat = ".msky130_fd_pr__pfet_01v8_lvt[vdsat]"
set hnds = ".msky130_fd_pr__nfet_g5v0d10v5[vds]"
set hndsat = ".msky130_fd_pr__nfet_g5v0d10v5[vdsat]"
set hpds = ".msky130_fd_pr__pfet_g5v0d10v5[vds]"
set hpdsat = ".msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
set unit = "u"

* loop state lives in the constants plot, which is current until the first op
let current = vector(64)
let checked = 0
let t = 0
let h = 0
let good = 0
let margin = 10
let n = 0
let b = 0
let vhigh = 0
let ir_full = 0
let previous = 0
op
let const.vhigh = v(vdd)

* sweep, index 2 t + half
let const.t = 0
while const.t < 32
  let bit0 = const.t - 2 * floor(const.t / 2)
  let bit1 = floor(const.t / 2) - 2 * floor(const.t / 4)
  let bit2 = floor(const.t / 4) - 2 * floor(const.t / 8)
  let bit3 = floor(const.t / 8) - 2 * floor(const.t / 16)
  let bit4 = floor(const.t / 16)
  let level0 = bit0 * const.vhigh
  let level1 = bit1 * const.vhigh
  let level2 = bit2 * const.vhigh
  let level3 = bit3 * const.vhigh
  let level4 = bit4 * const.vhigh
  alter vt0 dc = level0
  alter vt1 dc = level1
  alter vt2 dc = level2
  alter vt3 dc = level3
  alter vt4 dc = level4
  let const.good = 0
  let const.h = 0
  while const.h < 2
    let level = const.h * const.vhigh
    alter vh dc = level
    op
    let const.current[2 * const.t + const.h] = i(vir)
    * a failed op leaves the last plot in place, so a repeated current is not counted
    if i(vir) > 1u & abs(i(vir) - const.previous) > 1n
      let const.good = const.good + 1
    end
    let const.previous = i(vir)
    let const.h = const.h + 1
  end
  if const.good = 2
    let const.checked = const.checked + 1
  end
  let const.t = const.t + 1
end

* saturation at code 31 with the half leg on
let const.margin = 10
set worst = none
let const.n = 1
while const.n <= 79
  set k = "$&const.n"
  let m = @m.xtrim.xmf$k$pds - @m.xtrim.xmf$k$pdsat
  if m < const.margin
    let const.margin = m
    set worst = xtrim.xmf$k
  end
  if const.n <= 46
    let m = @m.xtrim.xmd$k$pds - @m.xtrim.xmd$k$pdsat
    if m < const.margin
      let const.margin = m
      set worst = xtrim.xmd$k
    end
  end
  let const.n = const.n + 1
end
let const.b = 0
while const.b < 5
  set k = "$&const.b"
  let const.n = 1
  while const.n <= 2 ^ const.b
    set u = "$&const.n"
    let m = @m.xtrim.xmb$k$unit$u$pds - @m.xtrim.xmb$k$unit$u$pdsat
    if m < const.margin
      let const.margin = m
      set worst = xtrim.xmb$k$unit$u
    end
    let const.n = const.n + 1
  end
  let const.b = const.b + 1
end
* the top device of each series pair runs in triode by design, and the switches are not judged
foreach d xmfh2 xmh2 xmcasbias xmcd xmcf xmcb0 xmcb1 xmcb2 xmcb3 xmcb4 xmch
  let m = @m.xtrim.$d$pds - @m.xtrim.$d$pdsat
  if m < const.margin
    let const.margin = m
    set worst = xtrim.$d
  end
end
foreach d xmr1 xmr2 xmr3 xmr4 xmimir1 xmimir2 xmimir3 xmimir4 xmicmp1 xmicmp2 xmicmp3 xmicmp4 xmpref1 xmpref2 xmpref3 xmpref4 xmtrimref1 xmtrimref2 xmtrimcas1 xmvcp1
  let m = @m.xbias.$d$hnds - @m.xbias.$d$hndsat
  if m < const.margin
    let const.margin = m
    set worst = xbias.$d
  end
end
foreach d xmnb xmcr xmcimir xmcicmp xmcpref xmctrimref xmctrimcas xmcvcp
  let m = @m.xbias.$d$hnds - @m.xbias.$d$hndsat
  if m < const.margin
    let const.margin = m
    set worst = xbias.$d
  end
end
foreach d xmpb xmp0 xmpc0 xmp1 xmpc1
  let m = @m.xbias.$d$hpds - @m.xbias.$d$hpdsat
  if m < const.margin
    let const.margin = m
    set worst = xbias.$d
  end
end
echo "lowest saturation margin in $worst"
let const.ir_full = v(ir)

* figures
setplot const
* referred to the reference actually applied, so that ref_scale drops out
let nominal = 0.999 * 10.18 * @iref[dc] / 10
let step = (current[62] - current[0]) / 31
let ir_t14_ua = current[28] * 1e6
let gain_ratio = current[28] / nominal
let ir_t0_ua = current[0] * 1e6
let ir_t31_ua = current[62] * 1e6
let ir_t31_half_ua = current[63] * 1e6
let half_step_ratio = (current[29] - current[28]) / step

* dnl over the 63 half steps in endpoint steps, and full steps as a share of the current below them
let step_min = 100
let step_max = -100
let dnl_max = -100
let dnl_min = 100
let j = 1
while j < 64
  let dnl = (current[j] - current[j - 1]) / step - 0.5
  if dnl > dnl_max
    let dnl_max = dnl
  end
  if dnl < dnl_min
    let dnl_min = dnl
  end
  if j - 2 * floor(j / 2) = 0
    let pct = 100 * (current[j] - current[j - 2]) / current[j - 2]
    if pct > step_max
      let step_max = pct
    end
    if pct < step_min
      let step_min = pct
    end
  end
  let j = j + 1
end
let sat_mv = margin * 1000

echo "ir_t14_ua = $&ir_t14_ua"
echo "gain_ratio = $&gain_ratio"
echo "ir_t0_ua = $&ir_t0_ua"
echo "ir_t31_ua = $&ir_t31_ua"
echo "ir_t31_half_ua = $&ir_t31_half_ua"
echo "trim_step_min_pct = $&step_min"
echo "trim_step_max_pct = $&step_max"
echo "trim_dnl_max_step = $&dnl_max"
echo "trim_dnl_min_step = $&dnl_min"
echo "half_step_ratio = $&half_step_ratio"
echo "codes_checked = $&checked"
echo "sat_margin_min_mv = $&sat_mv"
echo "ir_full_v = $&ir_full"
.endc
.end
