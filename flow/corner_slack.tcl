set results $::env(KOLSTEP_RESULTS)

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
set_propagated_clock [all_clocks]

# derate again, so that the figures do not rest on the written SDC keeping it
set_timing_derate -early 0.95
set_timing_derate -late 1.05

check_setup -verbose
foreach corner {slow fast} {
    report_checks -path_delay max -corner $corner -fields {slew cap fanout} -digits 4
    report_checks -path_delay min -corner $corner -fields {slew cap fanout} -digits 4
    puts "kolstep setup $corner [format %.4f [sta::worst_slack -max -corner $corner]]"
    puts "kolstep hold $corner [format %.4f [sta::worst_slack -min -corner $corner]]"
}

# cells
set placed 0
set logic 0
foreach inst [[ord::get_db_block] getInsts] {
    incr placed
    if {![regexp {__(decap|fill|tapvpwrvgnd)_} [[$inst getMaster] getName]]} {
        incr logic
    }
}
puts "kolstep cells $placed $logic"
puts "kolstep endpoints [llength [sta::endpoints]]"
