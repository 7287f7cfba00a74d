* kolstep output stage: the cascoded PMOS mirror of gain 20 and the bit-line clamp, the drawn cell
* The clamp's input nets wr_en_f and wr_en_b are nets of this cell, so that benches can take the
* thin-oxide inverter's terminal voltages from the schematic and from the flat extraction alike.
.include kolstep_mirror.spice
.include kolstep_clamp.spice

.subckt kolstep_output vdd vddio vss iin imir wr_en iout
xmirror vddio vss iin imir iout kolstep_mirror
xclamp vdd vddio vss wr_en iout wr_en_f wr_en_b kolstep_clamp
.ends kolstep_output
