.subckt kolstep_core vdd vddio vss iref iout vtrim b6 b5 b4 b3 b2 b1 b0 t4 t3 t2 t1 t0 half wr_en cmp

xbias vdd vddio vss iref icas imir icmp trimref trimcas kolstep_bias

xtrim vdd vddio vss trimref trimcas tp4 tp3 tp2 tp1 tp0 tn4 tn3 tn2 tn1 tn0 hp hn ir kolstep_trim

xdrivers vdd vss b6 b5 b4 b3 b2 b1 b0 t4 t3 t2 t1 t0 half
+ bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ tp4 tp3 tp2 tp1 tp0 tn4 tn3 tn2 tn1 tn0 hp hn kolstep_drivers

xarray vdd vddio vss ir icas bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn6 bn5 bn4 bn3 bn2 bn1 bn0 iop kolstep_array

xoutput vdd vddio vss iop imir wr_en iout kolstep_output

xcomparator vdd vddio vss icmp iout vtrim cmp kolstep_comparator

* estimated wire loads between blocks
cw_ir ir vss 15f
cw_iop iop vss 20f
cw_icas icas vss 15f
cw_imir imir vss 15f
cw_icmp icmp vss 15f
cw_iout iout vss 60f
cw_trimref trimref vss 15f
cw_trimcas trimcas vss 15f

.ends kolstep_core
