kolstep output mirror, loop gain of the input by double injection at code 0 and code 127

* The mirror's cell is opened by scripts/loops.py (make all writes it into build/loops): the input
* unit's gate moves onto a net of its own, and a probe goes in series between it and the follower's
* output gin, which drives it. It stays schematic, so these are schematic figures; the drawn output
* stage is judged through its pins in the mirror bench. The loop is measured by Middlebrook's double
* injection in Tian's form, a voltage run and a current run at the same cut, as in make loops.
.include $ROOT/build/loops/kolstep_mirror_open.spice

vvddio vddio 0 {vddio}

* imir bias sink
iimir imir 0 dc 40u
rimir imir 0 1meg

* stand-in for the array's op cascode, the array's own size, an ideal sink at its source
vgcas gcas 0 1.5
xcas iin_cas gcas src 0 sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
viin iin iin_cas 0
isrc src 0 dc 0
csrc src 0 200f
cwire iin 0 20f

* probes, x on the cut gate and y on the follower's output that drives it
vp x y dc 0 ac 0
ii 0 x dc 0 ac 0
xmirror vddio 0 iin imir iout y x kolstep_mirror_open
viout iout 0 0.9

.control
set num_threads=1
save v(x) v(y) i(vp)

* input current at code 0 (the gate drive's standing current alone) and at code 127
set cases = ( zero fs )
set currents = ( 0 20.2u )
set index = 1
foreach case $cases
  alter isrc dc = $currents[$index]
  op
  let current = 1e6*abs(@m.xmirror.xmin.msky130_fd_pr__pfet_g5v0d10v5[id])
  echo "loop_{$case}_ua = $&current"
  destroy $curplot

  * voltage run, then current run
  alter vp acmag=1
  ac dec 40 1 10g
  set vrun = $curplot
  alter vp acmag=0
  alter ii acmag=1
  ac dec 40 1 10g
  alter ii acmag=0
  let tv = -{$vrun}.v(y)/{$vrun}.v(x)
  let ti = i(vp)/(1 - i(vp))
  let t = (tv*ti - 1)/(tv + ti + 2)

  * every crossing of |T| through 1, the lowest margin kept; with none the margin is -180 degrees,
  * which its row fails
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let lf = log10(real(frequency))
  let n = length(tdb)
  let crossings = 0
  let fc = 0
  let pm = -180
  let k = 1
  while k < n
    let a = tdb[k-1]
    let b = tdb[k]
    if (a ge 0 and b lt 0) or (a lt 0 and b ge 0)
      let u = a/(a - b)
      let phase = 180 + tph[k-1] + u*(tph[k] - tph[k-1])
      if crossings = 0 or phase < pm
        let pm = phase
        let fc = 10^(lf[k-1] + u*(lf[k] - lf[k-1]))/1000
      end
      let crossings = crossings + 1
    end
    let k = k + 1
  end
  let t0_db = tdb[0]
  let t0_deg = tph[0]
  echo "loop_{$case}_t0_db = $&t0_db"
  echo "loop_{$case}_t0_deg = $&t0_deg"
  echo "loop_{$case}_crossings = $&crossings"
  echo "loop_{$case}_fc_khz = $&fc"
  echo "loop_{$case}_pm_deg = $&pm"
  destroy $vrun
  destroy $curplot
  let next = $index + 1
  set index = "$&next"
end
.endc
.end
