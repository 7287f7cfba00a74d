kolstep linear loops of the analog core, loop gain by double injection

* The listed cells are opened by scripts/loops.py, which moves the gates of each loop's diode
* onto a net of their own, so that a probe can go in series with them. The ladder and cascode
* cells are included directly and meet at the ladder's gate port, as in kolstep_array.
* Each loop is measured by Middlebrook's double injection in Tian's form: a voltage run and a
* current run at the same cut, which keeps the cut gates' capacitance on the loop and needs no
* dc relaxation.
.include $ROOT/build/loops/kolstep_bias_open.spice
.include $ROOT/build/loops/kolstep_trim_open.spice
.include $ROOT/build/loops/kolstep_mirror_open.spice
.include $ROOT/spice/kolstep_ladder.spice
.include $ROOT/spice/kolstep_cascode.spice

vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}

* probes, x on the cut gates and y on the net that drives them
vp_iref x_iref y_iref dc 0 ac 0
ii_iref 0 x_iref dc 0 ac 0
vp_pref x_pref y_pref dc 0 ac 0
ii_pref 0 x_pref dc 0 ac 0
vp_trimref x_trimref y_trimref dc 0 ac 0
ii_trimref 0 x_trimref dc 0 ac 0
vp_ir x_ir y_ir dc 0 ac 0
ii_ir 0 x_ir dc 0 ac 0
vp_iin x_iin y_iin dc 0 ac 0
ii_iin 0 x_iin dc 0 ac 0

* bias and trim DAC, reference scaled in the control block
iiref 0 y_iref dc 10u
rsource y_iref 0 1g
xbias vdd vddio 0 y_iref icas_b imir_b icmp_b y_trimref trimcas y_pref x_iref x_pref kolstep_bias_open

* cascode, mirror and comparator bias pins held by sources
vicas icas_b 0 1.5
vimir imir_b 0 2.0
vicmp icmp_b 0 2.0

* reset code 14, half low, and ir held near the array's gate voltage
vtlow tlow 0 0
vthigh thigh 0 {vdd}
vir ir_t 0 1.2
xtrim vdd vddio 0 y_trimref trimcas tlow thigh thigh thigh tlow thigh tlow tlow tlow thigh
+ tlow thigh ir_t x_trimref kolstep_trim_open

* ladder and cascodes at code 127, fed by an ideal I_R
* The trim DAC's drain capacitance on ir is left out. It would lower the crossover, so the
* margin read here is the lower one.
iir vddio y_ir dc 10.18u
rir y_ir 0 100meg
iicas vddio icas 10u
ricas vddio icas 1meg
viop iop 0 2.0
xladder vdd 0 x_ir dtop op om vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 kolstep_ladder
xcascode vdd 0 icas op om iop y_ir dtop kolstep_cascode

* output mirror behind a stand-in for the op cascode, the array's own size
vgcas gcas 0 1.5
xcas iin_cas gcas src 0 sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
viin iin_m iin_cas 0
isrc src 0 dc 0
csrc src 0 200f
iimir imir 0 dc 40u
rimir imir 0 1meg
viout iout 0 0.9
* the cut is at the input unit's gate: y_iin is the follower's output gin, x_iin the unit's gate
xmirror vddio 0 iin_m imir iout y_iin x_iin kolstep_mirror_open

.control
set num_threads=1
save v(x_iref) v(y_iref) i(vp_iref) v(x_pref) v(y_pref) i(vp_pref) v(x_trimref) v(y_trimref) i(vp_trimref)
save v(x_ir) v(y_ir) i(vp_ir) v(x_iin) v(y_iin) i(vp_iin)

* cases: reference 0.85, 1.0 and 1.15; I_R 8.65, 10.18 and 13.9 uA (trim code 0 at
* the nominal reference, code 14, code 31 and half at 1.15); mirror input at code 0 (the gate
* drive's standing current alone), code 64 and code 127
set checked = 0
set scales = ( 0.85 1.0 1.15 )
set irs = ( 8.65u 10.18u 13.9u )
set codes = ( 0 10.1u 20.2u )
set index = 1
foreach case low mid high
  alter iiref dc = $scales[$index]*10u
  alter iir dc = $irs[$index]
  alter isrc dc = $codes[$index]

  * loop currents
  op
  let current = 10*$scales[$index]
  echo "iref_{$case}_ua = $&current"
  let current = 1e6*abs(@m.xbias.xmpc0.msky130_fd_pr__pfet_g5v0d10v5[id])
  echo "pref_{$case}_ua = $&current"
  let current = 1e6*abs(@m.xtrim.xmcd.msky130_fd_pr__pfet_01v8_lvt[id])
  echo "trimref_{$case}_ua = $&current"
  let current = 1e6*abs(@m.xladder.xdiode.msky130_fd_pr__nfet_01v8[id])
  echo "ir_{$case}_ua = $&current"
  let current = 1e6*abs(@m.xmirror.xmin.msky130_fd_pr__pfet_g5v0d10v5[id])
  echo "iin_{$case}_ua = $&current"
  destroy $curplot

  foreach loop iref pref trimref ir iin
    * voltage run, then current run
    alter vp_$loop acmag=1
    ac dec 40 1 10g
    set vrun = $curplot
    alter vp_$loop acmag=0
    alter ii_$loop acmag=1
    ac dec 40 1 10g
    alter ii_$loop acmag=0
    let tv = -{$vrun}.v(y_$loop)/{$vrun}.v(x_$loop)
    let ti = i(vp_$loop)/(1 - i(vp_$loop))
    let t = (tv*ti - 1)/(tv + ti + 2)

    * every crossing of |T| through 1, the lowest margin kept
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    let lf = log10(real(frequency))
    let n = length(tdb)
    let crossings = 0
    let fc = 0
    let pm = 1000
    let k = 1
    while k < n
      let a = tdb[k-1]
      let b = tdb[k]
      if (a ge 0 and b lt 0) or (a lt 0 and b ge 0)
        let u = a/(a - b)
        let phase = 180 + tph[k-1] + u*(tph[k] - tph[k-1])
        if phase < pm
          let pm = phase
          let fc = 10^(lf[k-1] + u*(lf[k] - lf[k-1]))/1000
        end
        let crossings = crossings + 1
      end
      let k = k + 1
    end
    let t0_db = tdb[0]
    let t0_deg = tph[0]
    echo "{$loop}_{$case}_t0_db = $&t0_db"
    echo "{$loop}_{$case}_t0_deg = $&t0_deg"
    echo "{$loop}_{$case}_crossings = $&crossings"
    if crossings > 0
      echo "{$loop}_{$case}_fc_khz = $&fc"
      echo "{$loop}_{$case}_pm_deg = $&pm"
      let count = $checked + 1
      set checked = "$&count"
    end
    destroy $vrun
    destroy $curplot
  end
  let next = $index + 1
  set index = "$&next"
end
echo "loops_checked = $checked"
.endc
.end
