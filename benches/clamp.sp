* kolstep bit-line clamp, current left with wr_en low, leakage and added capacitance at the output stage's pins
.include $ROOT/spice/kolstep_core.spice
.include $ROOT/benches/tb_buffers.spice

vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}
vtb vdd_tb 0 {vdd}

iiref 0 iref 10u
rsource iref 0 1g

* code 127, then 0
vcode codes 0 {vdd}
xcode vdd_tb codes codes codes codes codes codes codes b6 b5 b4 b3 b2 b1 b0 tb_code_buffers
vtrimcode tlow 0 0
vtrimhigh thigh 0 {vdd}
* reset trim code 14 (01110)
xtrimcode vdd_tb tlow thigh thigh thigh tlow tlow t4 t3 t2 t1 t0 half tb_trim_buffers

vtrim vtrim 0 1.2

* write enable, switched between the operating points
vwr wr_ens 0 {vdd}
xbwr wr_ens 0 0 vdd_tb vdd_tb wr_en sky130_fd_sc_hd__buf_2

xdut vdd vddio 0 iref iout vtrim b6 b5 b4 b3 b2 b1 b0 t4 t3 t2 t1 t0 half wr_en cmp kolstep_core
ccmp cmp 0 5f

* SET cell
vsense iout out 0
rload out 0 2.2k

* The output stage may be simulated as a flat extraction, so the clamp's leakage and capacitance
* are taken at the stage's pins with wr_en high and no input current. The mirror alone comes from
* its schematic, which ngspice takes once where the stage's schematic already holds it.
.include $ROOT/spice/kolstep_mirror.spice

vwrhigh wr_highs 0 {vdd}
xbwrhigh wr_highs 0 0 vdd_tb vdd_tb wr_high sky130_fd_sc_hd__buf_2

* the stage with no input current and its cascode bias sink, and the mirror alone likewise
.subckt idle_stage vdd vddio wr out
xdut vdd vddio 0 in imir wr out kolstep_output
iimir imir 0 40u
rimir imir 0 1meg
cin in 0 100f
.ends idle_stage
.subckt idle_mirror vddio out
xdut vddio 0 in imir out kolstep_mirror
iimir imir 0 40u
rimir imir 0 1meg
cin in 0 100f
.ends idle_mirror

* leakage: the stage with its output at 1.8 V and at 0 V
xleak vdd vddio wr_high leak idle_stage
vleak leak 0 1.8
xleak0 vdd vddio wr_high leak0 idle_stage
vleak0 leak0 0 0

* capacitance at 0.9 V: the stage, and the mirror alone
xcap vdd vddio wr_high capnode idle_stage
vcap capnode 0 dc 0.9 ac 1
xcapm vddio capmnode idle_mirror
vcapm capmnode 0 dc 0.9 ac 1

.control
set num_threads=1

* A failed operating point must end the run. By default ngspice falls back on a transient
* operating point, which can leave the level shifter anywhere.
optran 1 1 1 0 1u 0

* code 127, wr_en high
op
set high_plot = $curplot
let vdd_now = v(vdd)
set vdd_value = $&vdd_now

* code 127, wr_en low
alter vwr dc = 0
op
set low_plot = $curplot

* code 0, wr_en high
alter vwr dc = $vdd_value
alter vcode dc = 0
op
set zero_plot = $curplot

* stage and mirror at 0.9 V
ac lin 1 1meg 1meg
set ac_plot = $curplot

let fs = {$high_plot}.vsense#branch
let off = {$low_plot}.vsense#branch
let zero = {$zero_plot}.vsense#branch
let lsb = (fs - zero) / 127
let off_lsb = off / lsb

* The pin current falls from 0 V to 1.8 V by the clamp's leakage and by what the mirror's own
* output conductance at zero input loses, so the drop bounds the clamp's leakage from above.
let sourced_1v8 = {$high_plot}.vleak#branch
let sourced_0v = {$high_plot}.vleak0#branch
let leak = sourced_0v - sourced_1v8
let leak_lsb = leak / lsb
let stage_zero_na = 1e9 * sourced_1v8

* clamp's share: the stage's pin capacitance less that of the mirror alone
let stage_cap_pf = 1e12 * imag(-{$ac_plot}.vcap#branch) / (2 * pi * 1e6)
let mirror_cap_pf = 1e12 * imag(-{$ac_plot}.vcapm#branch) / (2 * pi * 1e6)
let cap_pf = stage_cap_pf - mirror_cap_pf
let fs_ua = 1e6 * fs
let off_ua = 1e6 * off
let leak_na = 1e9 * leak
let points = length(fs) + length(off) + length(zero) + length({$ac_plot}.frequency)

echo "off_lsb = $&off_lsb"
echo "leak_lsb = $&leak_lsb"
echo "cap_pf = $&cap_pf"
echo "fs_ua = $&fs_ua"
echo "off_ua = $&off_ua"
echo "leak_na = $&leak_na"
echo "stage_zero_na = $&stage_zero_na"
echo "stage_cap_pf = $&stage_cap_pf"
echo "mirror_cap_pf = $&mirror_cap_pf"
echo "points_checked = $&points"
.endc
.end
