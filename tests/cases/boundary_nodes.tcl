# Ring node model of the boundary test generators

# Write the ring nodes for a phase, 0 just after p0 rises
proc nodes {phase} {
    set thermometer 0
    if {$phase <= 14} {
        for {set i 0} {$i <= $phase} {incr i} { set thermometer [expr {$thermometer | (1 << $i)}] }
    } else {
        for {set i [expr {$phase - 14}]} {$i <= 14} {incr i} { set thermometer [expr {$thermometer | (1 << $i)}] }
    }
    return [expr {$thermometer ^ 0x2aaa}]
}

# Write a value as bits, the top bit first
proc bits {value width} {
    set out {}
    for {set i [expr {$width - 1}]} {$i >= 0} {incr i -1} { lappend out [expr {($value >> $i) & 1}] }
    return $out
}
