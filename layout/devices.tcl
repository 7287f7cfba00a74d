# KOLSTEP_DEVICES holds name, model, w, l and gtc for each device, and each GDS goes to the current folder

foreach {name model w l gtc} $env(KOLSTEP_DEVICES) {
    load $name -force
    select top cell
    set params [sky130::${model}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params gtc $gtc
    sky130::${model}_draw $params
    save $name
    gds write $name.gds
}
quit -noprompt
