* kolstep unit array: W-2W ladder and its cascodes
.include kolstep_ladder.spice
.include kolstep_cascode.spice

.subckt kolstep_array vdd vddio vss ir icas bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn6 bn5 bn4 bn3 bn2 bn1 bn0 iop
xladder vdd vss ir dtop op om bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn6 bn5 bn4 bn3 bn2 bn1 bn0 kolstep_ladder
xcascode vdd vss icas op om iop ir dtop kolstep_cascode
.ends kolstep_array
