proc setting {name} {
    if {![info exists ::env($name)]} { error "$name is not set" }
    return $::env($name)
}

proc abstract {} {
    set cell [setting CELL]
    set gds [setting GDS]
    set lef [setting LEF]
    set inputs [setting INPUTS]
    set outputs [setting OUTPUTS]
    set power [setting POWER]
    set ground [setting GROUND]

    # READ
    # Read-only cells keep every layer of the kit's PCells as drawn, so the metal that
    # the abstract covers is the metal of the GDS.
    if {![file readable $gds]} { error "no layout at $gds" }
    drc off
    gds readonly true
    gds read $gds
    if {[cellname list exists $cell] eq 0} { error "$gds holds no cell $cell" }
    load $cell
    select top cell

    # PORTS
    set ports {}
    for {set index [port first]} {$index >= 0 && $index <= [port last]} {incr index} {
        set name [port $index name]
        if {$name ne ""} { lappend ports $name }
    }
    if {$ports eq {}} { error "$cell has no port labels" }
    foreach name [concat $inputs $outputs] {
        if {$name ni $ports} { error "$name is no port of $cell" }
    }
    foreach name $ports {
        if {$name in $inputs} {
            set direction input
        } elseif {$name in $outputs} {
            set direction output
        } elseif {$name in $power || $name in $ground} {
            set direction bidirectional
        } else {
            error "the port $name of $cell is neither an input, an output nor a rail"
        }
        if {$name in $power} {
            set use power
        } elseif {$name in $ground} {
            set use ground
        } else {
            set use signal
        }
        port $name class $direction
        port $name use $use
    }

    # WRITE
    select clear
    lef write $lef -hide
    puts "$cell: [llength $ports] pins written to $lef"
}

crashbackups stop
if {[catch abstract problem]} {
    puts stderr "lef: $problem"
    exit 1
}
exit 0
