# each line of KOLSTEP_DEVICES holds a name, a kit device and its parameters as key value pairs,
# and each device goes to NAME.gds in the current folder

foreach line [split $env(KOLSTEP_DEVICES) "\n"] {
    if {[llength $line] < 2} continue
    set name [lindex $line 0]
    set model [lindex $line 1]
    load $name -force
    select top cell
    set params [sky130::${model}_defaults]
    foreach {key value} [lrange $line 2 end] {
        dict set params $key $value
    }
    sky130::${model}_draw $params
    save $name
    gds write $name.gds
}
quit -noprompt
