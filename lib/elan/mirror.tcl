# Ratioed current mirror: interdigitated fingers, reference side diode-connected

proc elan::mirror {params} {
    set type [device_type mirror $params]
    set p [parameters mirror [list \
        {type enum {n p} {}} \
        [list w size [size_range $type w] {}] \
        [list l size [size_range $type l] {}] \
        {ratio ratio {1 8} {}} \
        {dummies int {0 2} 1} \
        {name name {} auto}] $params]
    dict with p {}
    lassign $ratio a b
    if {$name eq "auto"} {
        set name [format "mirror_%s_w%s_l%s_%dx%d_d%d" $type [tag $w] [tag $l] $a $b $dummies]
    }
    set nets [dict create S [rail $type] DA IN DB OUT]

    lassign [finger_plan $a $b $dummies] gates regions
    start_cell $name
    set pins [draw_row $type $w $l $gates $regions $nets]
    finish_cell $pins
    return [result $name $p $pins [row_lines $type $w $l $gates $regions $nets]]
}
