kolstep output stage, mirror gain, output resistance and settling at the pins with wr_en high

.param ifrom=3.78u ito=1.89u

vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}

* write enable held high, so the clamp stays off
vwr wr_ens 0 {vdd}
xbwr wr_ens 0 0 vdd vdd wr_en sky130_fd_sc_hd__buf_2

* imir bias sink
iimir imir 0 dc 40u
rimir imir 0 1meg

* stand-in for the array's op cascode, an ideal sink at its source
vgcas gcas 0 1.5
xcas iinx gcas src 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
iin src 0 dc 20.2u pwl(0 {ifrom} 1u {ifrom} 1.02u {ito}) ac 1
csrc src 0 200f
viin iin iinx 0
cwire iin 0 100f

* The output stage may be simulated as a flat extraction with renumbered devices, so it is
* reached only at its pins. Its device margins are taken on the mirror's schematic in mirror_margins.
xdut vdd vddio 0 iin imir wr_en iout kolstep_output

* output: a voltage source for dc, 2.2 kOhm and 2 pF for the transients
vsense iout load 0
rload load set 1
vset set 0 0.9
cload iout 0 2p

* An event-driven instance makes each sweep try each point from the last solution. Under the
* HSPICE compatibility that the kit's models need, a sweep with none reruns the whole operating
* point search, gmin stepping included, at every point.
aprobe [vddio] [vddio_d] mirror_probe
.model mirror_probe adc_bridge in_low={vddio/2} in_high={vddio/2}

.control
set num_threads=1
save i(viin) i(vsense) v(iin) v(wr_en)

* gain at full scale and at code 12
dc iin 1.89u 20.2u 18.31u
let gain_all = i(vsense)/i(viin)
let gain = gain_all[1]
let gain_small = gain_all[0]
let vin_fs = v(iin)[1]
let vin_small = v(iin)[0]
let wr_en_v = v(wr_en)[1]
echo "gain = $&gain"
echo "gain_small = $&gain_small"
echo "iin_fs_v = $&vin_fs"
echo "iin_small_v = $&vin_small"
echo "wr_en_v = $&wr_en_v"

* output at code 0, twenty times the gate drive's standing input current
alter iin dc = 0
op
let zero_ua = 1e6*i(vsense)
let iin_zero_v = v(iin)
echo "zero_ua = $&zero_ua"
echo "iin_zero_v = $&iin_zero_v"

* output swept at 20.2 uA in
alter iin dc = 20.2u
dc vset 0 1.8 0.01
let iout = i(vsense)
let n = length(iout)
let fs_change_pct = 100*(vecmax(iout) - vecmin(iout))/iout[0]
let rout_mohm = 0.2/(iout[80] - iout[100])/1e6
echo "fs_change_pct = $&fs_change_pct"
echo "rout_mohm = $&rout_mohm"

* gate node capacitance at 1.89 uA in, from its admittance
alter iin dc = 1.89u
alter vset dc = 0.9
ac lin 1 100k 100k
let gate_cap_pf = imag(-1/v(iin))/(2*pi*100k)*1e12
echo "gate_cap_pf = $&gate_cap_pf"

* 24 to 12: the input steps 3.78 to 1.89 uA with a 20 ns edge
alter rload resistance = 2.2k
alter vset dc = 0
tran 2n 4u 0 2n
let iout = i(vsense)
let n = length(iout)
let ifinal = iout[n-1]
let tbad = time*(abs(iout - ifinal) gt 3.15u)
let late = vecmax(abs(iout - ifinal)*(time gt 3.9u))
if late lt 1.575u
  let settle_24_12_ns = (vecmax(tbad) - 1.01u)*1e9
  echo "settle_24_12_ns = $&settle_24_12_ns"
end

* from idle to codes 127 and 96
alterparam ifrom = 0
alterparam ito = 20.2u
reset
alter rload resistance = 2.2k
alter vset dc = 0
tran 2n 4u 0 2n
let iout = i(vsense)
let n = length(iout)
let ifinal = iout[n-1]
let tbad = time*(abs(iout - ifinal) gt 3.15u)
let late = vecmax(abs(iout - ifinal)*(time gt 3.9u))
if late lt 1.575u
  let settle_idle_ns = (vecmax(tbad) - 1.01u)*1e9
  echo "settle_idle_ns = $&settle_idle_ns"
end

alterparam ito = 15.27u
reset
alter rload resistance = 2.2k
alter vset dc = 0
tran 2n 4u 0 2n
let iout = i(vsense)
let n = length(iout)
let ifinal = iout[n-1]
let tbad = time*(abs(iout - ifinal) gt 3.15u)
let late = vecmax(abs(iout - ifinal)*(time gt 3.9u))
if late lt 1.575u
  let settle_idle_96_ns = (vecmax(tbad) - 1.01u)*1e9
  echo "settle_idle_96_ns = $&settle_idle_96_ns"
end
.endc
.end
