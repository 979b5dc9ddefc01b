# Diode-connected MOS load

proc elan::diode {params} {
    set type [device_type diode $params]
    set p [parameters diode [list \
        {type enum {n p} {}} \
        [list w size [size_range $type w] {}] \
        [list l size [size_range $type l] {}] \
        {fingers int {1 16} {}} \
        {name name {} auto}] $params]
    dict with p {}
    if {$name eq "auto"} {
        set name [format "diode_%s_w%s_l%s_f%d" $type [tag $w] [tag $l] $fingers]
    }
    set nets [dict create S [rail $type] DA D]

    lassign [finger_plan $fingers 0 0] gates regions
    start_cell $name
    set pins [draw_row $type $w $l $gates $regions $nets]
    finish_cell $pins
    return [result $name $p $pins [row_lines $type $w $l $gates $regions $nets]]
}
