* wr_en_f and wr_en_b are ports only so that the output stage names them at its own level
.subckt kolstep_clamp vdd vddio vss wr_en iout wr_en_f wr_en_b

* input load and filter
* A fast edge on wr_en kicked the inverter's output 28 mV beyond the rails through its gate-drain
* overlap. Both pull-downs of the shifter take the filtered input, so that they switch together.
xcpin wr_en vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6  $ 65 to 87 fF, as on the code pins
xrin wr_en wr_en_f vss sky130_fd_pr__res_high_po_0p35 l=20  $ about 20 kOhm
xcinf wr_en_f vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* input inverter, vdd domain
xinp wr_en_b wr_en_f vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinn wr_en_b wr_en_f vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcinb wr_en_b vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ 17 to 23 fF against the inverter's overlap

* level shifter to vddio
xlsp1 shift_on shift_off vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width, so that the pull-downs win
xlsp2 shift_off shift_on vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlsn1 shift_on wr_en_f vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ ss, -40 C, 1.62 V against 3.6 V: flips down to W 0.84, trips at 1.09 V
xlsn2 shift_off wr_en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* power-up state
* While vdd is down both pull-downs are off and the latch would come up either way (clamp off
* after a slow vddio ramp at ff). unpowered follows vddio until vdd passes an nfet threshold, and
* holds shift_off low, so the clamp is on from the start.
xpup1 pmid vdd vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 0.41 uA at most once vdd is up (ss, -40 C, 1.62 V against 3.6 V)
xpup2 unpowered vdd pmid vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpun unpowered vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlsr shift_off unpowered vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate driver, vddio domain
xd1p drive shift_on vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd1n drive shift_on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2p gate drive vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ 0.44 pF of clamp gate and 0.81 pF to vddio: gate edges 0.7 to 1.9 ns
xd2n gate drive vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* gate held up with vddio
* In a fast vddio ramp the driver's nodes stay near vss until the latch resolves at about 1 V, then
* the gate jumps and its overlap kicks up to 2.3 LSB into the cell. The capacitor makes the gate
* follow vddio from the start. Bottom plate on vddio, beside the clamp row.
xcg gate vddio sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ 0.81 pF, kick 0.2 LSB or less for a 2 us ramp

* clamp, one row of four instances of 6 fingers of W 11
* Each instance runs source, drain and so on to a source, with three drain stripes on iout and
* four source stripes of its own. Instances that share a ring break the 0.7 um spacing of the
* thick-oxide implant, so every instance has its own ring.
xc1 iout gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=66 l=0.5 nf=6 ad=9.57 as=12.76 pd=67.74 ps=90.32  $ W 264: 11.6 Ohm at ss, 105 C, 3.0 V gate, 10 mV, against 13
xc2 iout gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=66 l=0.5 nf=6 ad=9.57 as=12.76 pd=67.74 ps=90.32
xc3 iout gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=66 l=0.5 nf=6 ad=9.57 as=12.76 pd=67.74 ps=90.32
xc4 iout gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=66 l=0.5 nf=6 ad=9.57 as=12.76 pd=67.74 ps=90.32

* kick compensation
* When the gate falls below threshold its overlap pulls about 0.14 pC out of the bit line, which a
* code 12 pulse (38 uA) takes 4 ns to refill. The inverted gate, a little later, puts most of it
* back through a MIM capacitor while the clamp is already off. Bottom plate on gate_b, so that
* the plate's own capacitance stays off the bit line.
xbp gate_b gate vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbn gate_b gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xck iout gate_b sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8  $ 71 fF: code 12 delay on 5.2 to 7.0 ns, 9.2 ns at tt without; fitted release charge -94 to 60 fC

.ends kolstep_clamp
