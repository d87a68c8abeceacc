# Drawn gated ring oscillator

# Device sizes, equal to spice/gro_drive.sp, spice/gro_stage.sp, spice/osc_ring.sp and spice/schmitt.sp (w and l in um)
set header_w 7.5
set footer_w 4.2
set p1_w 0.2
set n1_w 0.15
set p3_w 0.5
set n3_w 0.31
set p5_w 0.97
set n5_w 0.63
set tap_p_w 0.6
set tap_n_w 0.3
set reset_n_w 0.15
set reset_p_w 0.15
set rst_inv_n_w 0.3
set rst_inv_p_w 0.6
set latch_n_w 0.15
set latch_p_w 0.3
set hold_n_w 0.15
set hold_p_w 0.15
set keep_n_w 0.15
set keep_n_l 1.5
set keep_p_w 0.15
set keep_p_l 0.3
set latch_reset_w 0.3
set buf1_n_w 0.3
set buf1_p_w 0.6
set buf2_n_w 0.8
set buf2_p_w 1.6
set min_l 0.13


# Set the output folder
set root [pwd]
set out [file join $root build layout]
file mkdir $out
cd $out
foreach old [glob -nocomplain *.mag *.gds *.ext] { file delete $old }
puts "layout: drawing into $out"

# Paint and via helpers (um)
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

# Draw a via with its lower and upper metal, each stretched along h or v
proc via {level x y {lower h} {upper v}} {
    set metals {m1 m2 m3 m4 m5}
    set low [lindex $metals [expr {$level - 1}]]
    set high [lindex $metals $level]
    foreach metal [list $low $high] direction [list $lower $upper] {
        set side [expr {$metal eq "m1" ? 0.105 : 0.1}]
        if {$direction eq "h"} {
            rect $metal [expr {$x - 0.145}] [expr {$y - $side}] [expr {$x + 0.145}] [expr {$y + $side}]
        } else {
            rect $metal [expr {$x - $side}] [expr {$y - 0.145}] [expr {$x + $side}] [expr {$y + 0.145}]
        }
    }
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Stack Via1 and Via2 with enough Metal2 between them for its minimum area
proc stack {x y} {
    via 1 $x $y h h
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via 2 $x $y h v
}

# Stack Via3 and Via4 with pads of Metal4 and Metal5 large enough for their minimum area
proc stack_upper {x y} {
    via 3 $x $y v h
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    via 4 $x $y h h
    rect m5 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
}

# Draw a poly contact with its metal pad, stretched along h or v
proc polycontact {x y {direction h}} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    if {$direction eq "h"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
    } else {
        rect m1 [expr {$x - 0.08}] [expr {$y - 0.13}] [expr {$x + 0.08}] [expr {$y + 0.13}]
    }
}

proc place {cell x y {orient ""} {name ""}} {
    box values ${x}um ${y}um ${x}um ${y}um
    if {$orient eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
    if {$name ne ""} { identify $name }
}

# Make one device from the kit's generator and read back its geometry
# Keep the generator's vias off, so that every strip and gate is wired here.
proc device {name model w l nf {topc 0} {botc 0}} {
    global devices
    set finger [snap [expr {double($w) / $nf}]]
    set cell [magic::gencell_makecell sg13g2::$model w $finger l $l nf $nf m 1 \
        guard 0 topc $topc botc $botc viasrc 0 viadrn 0 viagate 0 doports 0]
    if {![file exists $cell.mag]} {
        load $cell -silent
        save $cell
    }
    set layer ""
    set shapes [dict create]
    set file [open $cell.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
                [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
    }
    close $file
    set contact [expr {[string match *nmos $model] ? "ndiffc" : "pdiffc"}]
    set gate [expr {[string match *nmos $model] ? "nmos" : "pmos"}]
    set strips {}
    foreach shape [lsort -real -index 0 [dict get $shapes $contact]] {
        lassign $shape x1 y1 x2 y2
        lappend strips [list [expr {($x1 + $x2) / 2.0}] $y1 $y2]
    }
    set gates {}
    foreach shape [lsort -real -index 0 [dict get $shapes $gate]] {
        lassign $shape x1 y1 x2 y2
        lappend gates [list [expr {($x1 + $x2) / 2.0}] $y1 $y2 [expr {($x2 - $x1) / 2.0}]]
    }
    set pads {}
    if {[dict exists $shapes polycont]} {
        foreach shape [dict get $shapes polycont] {
            lassign $shape x1 y1 x2 y2
            lappend pads [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        }
    }
    set diff_x1 1e9; set diff_y1 1e9; set diff_x2 -1e9; set diff_y2 -1e9
    foreach layer [list ndiff pdiff $contact $gate] {
        if {![dict exists $shapes $layer]} { continue }
        foreach shape [dict get $shapes $layer] {
            lassign $shape x1 y1 x2 y2
            set diff_x1 [expr {min($diff_x1, $x1)}]; set diff_y1 [expr {min($diff_y1, $y1)}]
            set diff_x2 [expr {max($diff_x2, $x2)}]; set diff_y2 [expr {max($diff_y2, $y2)}]
        }
    }
    dict set devices $name [dict create cell $cell strips $strips gates $gates pads $pads \
        diff [list $diff_x1 $diff_y1 $diff_x2 $diff_y2] w $finger l $l]
    return $name
}

proc info_of {name key} {
    global devices
    return [dict get $devices $name $key]
}

# Offset of a device's gate centre from its origin, and its diffusion extents about that centre
proc centre {name} {
    set gates [info_of $name gates]
    return [list [expr {([lindex $gates 0 0] + [lindex $gates end 0]) / 2.0}] \
        [expr {([lindex $gates 0 1] + [lindex $gates 0 2]) / 2.0}]]
}
proc half_width {name} {
    lassign [info_of $name diff] x1 y1 x2 y2
    return [expr {($x2 - $x1) / 2.0}]
}
proc extent {name side} {
    lassign [centre $name] cx cy
    lassign [info_of $name diff] x1 y1 x2 y2
    return [expr {$side eq "top" ? $y2 - $cy : $cy - $y1}]
}

# Place a device with the centre of its gates at (x, y) and return its strips, gates, pads and diffusion there
proc put {name x y} {
    lassign [centre $name] cx cy
    set x [expr {$x - $cx}]
    set y [expr {$y - $cy}]
    place [info_of $name cell] $x $y
    set strips {}
    foreach strip [info_of $name strips] {
        lassign $strip sx y1 y2
        lappend strips [list [expr {$x + $sx}] [expr {$y + $y1}] [expr {$y + $y2}]]
    }
    set gates {}
    foreach gate [info_of $name gates] {
        lassign $gate gx y1 y2 half
        lappend gates [list [expr {$x + $gx}] [expr {$y + $y1}] [expr {$y + $y2}] $half]
    }
    set pads {}
    foreach pad [info_of $name pads] {
        lassign $pad px py
        lappend pads [list [expr {$x + $px}] [expr {$y + $py}]]
    }
    lassign [info_of $name diff] x1 y1 x2 y2
    return [dict create strips $strips gates $gates pads $pads \
        diff [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]]
}

# Place a device by the top or bottom edge of its diffusion
proc put_edge {name x side y} {
    if {$side eq "top"} {
        return [put $name $x [expr {$y - [extent $name top]}]]
    }
    return [put $name $x [expr {$y + [extent $name bottom]}]]
}

proc strip {placed index} { return [lindex [dict get $placed strips] $index] }
proc gate {placed index} { return [lindex [dict get $placed gates] $index] }

# Extend a strip's metal from its contact to y
proc riser {placed index y} {
    lassign [strip $placed $index] x y1 y2
    rect m1 [expr {$x - 0.13}] [expr {min($y, $y1)}] [expr {$x + 0.13}] [expr {max($y, $y2)}]
}

# Run a metal riser beside a strip, clear of the gate's poly contact pads, and return its centre
proc side_riser {placed index side y_from y_to {clear 0.31}} {
    lassign [strip $placed $index] x y1 y2
    lassign [gate $placed [expr {$side eq "right" ? $index - 1 : $index}]] gx gy1 gy2 half
    set clear [expr {max($clear, $half + 0.16)}]
    if {$side eq "right"} {
        set x1 [expr {$gx + $clear}]; set x2 [expr {$gx + $clear + 0.16}]
    } else {
        set x1 [expr {$gx - $clear - 0.16}]; set x2 [expr {$gx - $clear}]
    }
    rect m1 $x1 [expr {min($y_from, $y1)}] $x2 [expr {max($y_to, $y2)}]
    rect m1 [expr {min($x1, $x - 0.13)}] $y1 [expr {max($x2, $x + 0.13)}] $y2
    return [expr {($x1 + $x2) / 2.0}]
}

# Join a gate to a poly line running to y
proc gate_line {placed index y} {
    lassign [gate $placed $index] gx y1 y2 l
    if {$y > $y2} {
        rect poly [expr {$gx - $l}] $y2 [expr {$gx + $l}] $y
    } else {
        rect poly [expr {$gx - $l}] $y [expr {$gx + $l}] $y1
    }
}

# Draw a via on a strip, with enough metal around it for the minimum area
proc strip_via {placed index y} {
    lassign [strip $placed $index] x y1 y2
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    via 1 $x $y v v
}

# Short a dummy device to one metal block spanning its strips, pads and the level y
proc short_block {placed y} {
    set strips [dict get $placed strips]
    set x1 [expr {[lindex $strips 0 0] - 0.13}]
    set x2 [expr {[lindex $strips end 0] + 0.13}]
    set y1 [expr {min($y, [lindex $strips 0 1])}]
    set y2 [expr {max($y, [lindex $strips 0 2])}]
    foreach pad [dict get $placed pads] {
        set y1 [expr {min($y1, [lindex $pad 1] - 0.08)}]
        set y2 [expr {max($y2, [lindex $pad 1] + 0.08)}]
    }
    rect m1 $x1 $y1 $x2 $y2
    return [list $x1 $y1 $x2 $y2]
}

# Short a wide dummy device to its rail with a block over its gate pads and a riser on every strip
# One block over the strips too would need the wide-metal spacing from the en and en_b lines.
proc short_comb {placed y} {
    set count [llength [dict get $placed strips]]
    for {set i 0} {$i < $count} {incr i} { riser $placed $i $y }
    set x1 [expr {[lindex [strip $placed 0] 0] - 0.13}]
    set x2 [expr {[lindex [strip $placed end] 0] + 0.13}]
    set y_pads [lindex [dict get $placed pads] 0 1]
    set y_far [expr {$y_pads > $y ? $y_pads + 0.08 : $y_pads - 0.08}]
    rect m1 $x1 [expr {min($y, $y_far)}] $x2 [expr {max($y, $y_far)}]
}

# Make the devices
# Inverter gates run on from the NMOS through the PMOS, so their devices carry no contact of their own.
foreach k {1 3 5} {
    device n$k sg13_lv_nmos [set n${k}_w] $min_l 1
    device p$k sg13_lv_pmos [set p${k}_w] $min_l 1
}
device ntap sg13_lv_nmos $tap_n_w $min_l 1
device ptap sg13_lv_pmos $tap_p_w $min_l 1
device reset_n sg13_lv_nmos $reset_n_w $min_l 1
device reset_p sg13_lv_pmos $reset_p_w $min_l 1
device reset_n_off sg13_lv_nmos $reset_n_w $min_l 1 0 1
device reset_p_off sg13_lv_pmos $reset_p_w $min_l 1 1 0

# Let in1's devices share their drain strip with the node's reset pair
# The kit widens a device narrower than 0.3 um to the same contact pad at each strip, so two such devices
# overlap there legally whatever their widths.
foreach name {n1 p1 reset_n reset_p} {
    if {[info_of $name w] >= 0.3} { error "layout: $name is 0.3 um or wider and can no longer share in1's drain" }
}
set chain_step [expr {2 * [lindex [info_of n1 strips] 1 0]}]

# Make the dummies, each gate contacted toward the pin region, where its block joins it
foreach k {1 3 5} {
    device n${k}_dummy sg13_lv_nmos [set n${k}_w] $min_l 1 1 0
    device p${k}_dummy sg13_lv_pmos [set p${k}_w] $min_l 1 0 1
}
device ntap_dummy sg13_lv_nmos $tap_n_w $min_l 1 1 0
device ptap_dummy sg13_lv_pmos $tap_p_w $min_l 1 0 1
device reset_n_dummy sg13_lv_nmos $reset_n_w $min_l 1 1 0
device reset_p_dummy sg13_lv_pmos $reset_p_w $min_l 1 0 1

# Set the columns of a slice
# The tap inverter sits at the left edge, where stage 0's tap leaves for the trigger, then the inverters from
# five, three and one nodes back, and the reset pair on in1's drain. The tap's and in5's sources face each
# other, in5's and in3's drains face each other around the output riser, and in3's and in1's sources share
# a via. Both slice edges carry supply strips or the tap, so that no node faces the node of the next slice.
set column_names {tap 5 3 1}
set column_n {ntap n5 n3 n1}
set column_p {ptap p5 p3 p1}
foreach n $column_n p $column_p name $column_names {
    set column_half($name) [expr {max([half_width $n], [half_width $p])}]
}
set x_col(tap) [snap [expr {max(0.105 + $column_half(tap), 0.53)}]]
set x_col(5) [snap [expr {$x_col(tap) + $column_half(tap) + 0.21 + $column_half(5)}]]
set x_col(3) [snap [expr {$x_col(5) + $column_half(5) + 0.21 + $column_half(3)}]]
set x_col(1) [snap [expr {$x_col(3) + $column_half(3) + 0.21 + $column_half(1)}]]
set x_reset [snap [expr {$x_col(1) + $chain_step}]]
set x_out [expr {($x_col(5) + $x_col(3)) / 2.0}]
set pitch [snap [expr {$x_reset + max([half_width reset_n], [half_width reset_p]) + 0.105}]]
set x_reset_source [expr {$x_reset + [lindex [info_of reset_n strips] 1 0]}]

# Place each pin on its own gate, the output's on the tap's gate, about a column apart
set pin_x(out) $x_col(tap)
set pin_x(in5) $x_col(5)
set pin_x(in3) $x_col(3)
set pin_x(in1) $x_col(1)

# Draw the switches with as many fingers as fit left of the reset pair's supply link
# The drains of odd fingers join on a Metal2 bar, which must end clear of that link.
set switch_fingers 1
while {0.255 + 0.51 * ($switch_fingers + 2) <= $x_reset_source - 0.455} { incr switch_fingers 2 }
device footer sg13_lv_nmos $footer_w $min_l $switch_fingers 1 0
device header sg13_lv_pmos $header_w $min_l $switch_fingers 0 1
device footer_dummy sg13_lv_nmos $footer_w $min_l $switch_fingers 0 1
device header_dummy sg13_lv_pmos $header_w $min_l $switch_fingers 1 0
set x_switch [expr {0.255 + 0.51 * $switch_fingers / 2.0}]
foreach name {footer header} drawn [list $footer_w $header_w] {
    if {abs([info_of $name w] * $switch_fingers - $drawn) > 0.01 * $drawn} {
        error "layout: the $name's $switch_fingers fingers miss its width by more than 1%"
    }
}

# Set the rows of a slice
# VSS sits at the bottom, then the footer, the en and ring_rst lines, the N row, the pin region,
# the P row, the ring_rst_b and en_b lines, the header and VDD.
set y_footer [snap [expr {0.6 + [extent footer bottom]}]]
set y_en [snap [expr {$y_footer + [lindex [info_of footer pads] 0 1] - [lindex [centre footer] 1]}]]
set y_rst [expr {$y_en + 0.4}]

# Find how far each device's strips and gate pads reach from its diffusion edge, at least to a source via's pad
proc metal_below_top {name} {
    set lowest 1e9
    foreach strip [info_of $name strips] { set lowest [expr {min($lowest, [lindex $strip 1])}] }
    foreach pad [info_of $name pads] { set lowest [expr {min($lowest, [lindex $pad 1] - 0.13)}] }
    lassign [info_of $name diff] x1 y1 x2 y2
    return [expr {max($y2 - $lowest, 0.43)}]
}
proc metal_above_bottom {name} {
    set highest -1e9
    foreach strip [info_of $name strips] { set highest [expr {max($highest, [lindex $strip 2])}] }
    foreach pad [info_of $name pads] { set highest [expr {max($highest, [lindex $pad 1] + 0.13)}] }
    lassign [info_of $name diff] x1 y1 x2 y2
    return [expr {max($highest - $y1, 0.43)}]
}
set reach 0
foreach n [concat $column_n reset_n reset_n_off] { set reach [expr {max($reach, [metal_below_top $n])}] }
set y_n_top [snap [expr {$y_rst + 0.08 + 0.18 + $reach}]]

# Set the pin region: gate pads, the pins' via stacks, then the output bar on Metal1
set y_pad [snap [expr {$y_n_top + 0.22}]]
set y_pin [expr {$y_pad + 0.2}]
set y_bar [expr {$y_pin + 0.41}]
set y_p_bottom [snap [expr {$y_bar + 0.45}]]
set y_well [snap [expr {($y_n_top + $y_p_bottom) / 2.0}]]
set y_tap_line [expr {$y_bar + 0.17}]
if {$y_well - $y_n_top < 0.31 || $y_p_bottom - $y_well < 0.31} {
    error "layout: no room for the well edge in the pin region"
}

set reach 0
foreach p [concat $column_p reset_p reset_p_off] { set reach [expr {max($reach, [metal_above_bottom $p])}] }
set y_rstb [snap [expr {$y_p_bottom + $reach + 0.18 + 0.08}]]
set y_enb [expr {$y_rstb + 0.4}]
set y_header [snap [expr {$y_enb - ([lindex [info_of header pads] 0 1] - [lindex [centre header] 1])}]]
set y_vdd [snap [expr {$y_header + [extent header top] + 0.6}]]
puts "layout: slice pitch [format %.2f $pitch] um, height [format %.2f $y_vdd] um, switches of $switch_fingers fingers"

# Draw the rails, taps, well and the four lines that every slice carries
proc slice_frame {} {
    global pitch y_vdd y_well y_en y_rst y_rstb y_enb
    rect m1 0 -0.24 $pitch 0.24
    rect psd 0 -0.15 $pitch 0.15
    rect psc 0.2 -0.08 [expr {$pitch - 0.2}] 0.08
    rect nwell 0 $y_well $pitch [expr {$y_vdd + 0.4}]
    rect m1 0 [expr {$y_vdd - 0.24}] $pitch [expr {$y_vdd + 0.24}]
    rect nsd 0 [expr {$y_vdd - 0.15}] $pitch [expr {$y_vdd + 0.15}]
    rect nsc 0.2 [expr {$y_vdd - 0.08}] [expr {$pitch - 0.2}] [expr {$y_vdd + 0.08}]
    foreach y [list $y_en $y_rst $y_rstb $y_enb] {
        rect m1 0 [expr {$y - 0.08}] $pitch [expr {$y + 0.08}]
    }
}

# Draw a stage cell
# In the reading stage the tap inverter sits on VSS and VDD, so that the trigger follows p0 while the ring is frozen.
proc draw_stage {cell read} {
    global x_switch x_col x_out pitch column_names column_n column_p
    global y_footer y_header y_n_top y_p_bottom y_pad y_pin y_bar y_vdd x_tap_riser x_riser_1
    load $cell -silent
    slice_frame

    # Gate the stage: even strips of both switches on their rails, odd strips on a Metal2 drain bar
    set footer [put footer $x_switch $y_footer]
    set header [put header $x_switch $y_header]
    foreach placed [list $footer $header] y_rail [list 0 $y_vdd] y_mid [list $y_footer $y_header] {
        set count [llength [dict get $placed strips]]
        for {set i 0} {$i < $count} {incr i} {
            if {$i % 2 == 0} { riser $placed $i $y_rail } else { strip_via $placed $i $y_mid }
        }
        set x1 [lindex [strip $placed 1] 0]
        set x2 [lindex [strip $placed [expr {$count - 1 - ($count % 2 == 0 ? 0 : 1)}]] 0]
        rect m2 [expr {$x1 - 0.145}] [expr {$y_mid - 0.1}] [expr {$x2 + 0.145}] [expr {$y_mid + 0.1}]
    }

    # Place the inverters, N row by its top and P row by its bottom, and join each gate through the pin region
    foreach name $column_names n $column_n p $column_p {
        set x $x_col($name)
        set placed_n($name) [put_edge $n $x top $y_n_top]
        set placed_p($name) [put_edge $p $x bottom $y_p_bottom]
        gate_line $placed_n($name) 0 [lindex [gate $placed_p($name) 0] 1]
        polycontact $x $y_pad
    }

    # Join the facing sources, and take each pair down or up to its switch's drain bar
    foreach row {n p} y_mid [list $y_footer $y_header] y_via [list [expr {$y_n_top - 0.25}] [expr {$y_p_bottom + 0.25}]] \
        switch [list $footer $header] {
        foreach {left right} {tap 5 3 1} {
            set a [set placed_${row}($left)]
            set b [set placed_${row}($right)]
            lassign [strip $a 1] x1 a1 b1
            lassign [strip $b 0] x2 a2 b2
            if {$read && $left eq "tap"} {
                # Take in5's source to the drain bar alone, and the tap's to the switch's first strip, which rises to the rail
                strip_via $b 0 $y_via
                rect m2 [expr {$x2 - 0.1}] [expr {min($y_via, $y_mid)}] [expr {$x2 + 0.1}] [expr {max($y_via, $y_mid)}]
                strip_via $a 1 $y_via
                set x_rail [lindex [strip $switch 0] 0]
                rect m2 [expr {$x_rail - 0.1}] [expr {$y_via - 0.1}] [expr {$x1 + 0.1}] [expr {$y_via + 0.1}]
                rect m2 [expr {$x_rail - 0.1}] [expr {min($y_via, $y_mid)}] [expr {$x_rail + 0.1}] [expr {max($y_via, $y_mid)}]
                via 1 $x_rail $y_mid v v
                continue
            }
            rect m1 [expr {$x1 - 0.13}] [expr {max($a1, $a2)}] [expr {$x2 + 0.13}] [expr {min($b1, $b2)}]
            strip_via $a 1 $y_via
            rect m2 [expr {$x1 - 0.1}] [expr {min($y_via, $y_mid)}] [expr {$x1 + 0.1}] [expr {max($y_via, $y_mid)}]
        }
    }

    # Collect the output: in5's and in3's drains around one riser, in1's drain on a riser right of its gate,
    # and both risers and the tap's gate on a Metal1 bar
    set n5 $placed_n(5); set n3 $placed_n(3); set p5 $placed_p(5); set p3 $placed_p(3)
    foreach a [list $n5 $p5] b [list $n3 $p3] {
        lassign [strip $a 1] x1 a1 b1
        lassign [strip $b 0] x2 a2 b2
        rect m1 [expr {$x1 - 0.13}] [expr {max($a1, $a2)}] [expr {$x2 + 0.13}] [expr {min($b1, $b2)}]
    }
    rect m1 [expr {$x_out - 0.08}] [expr {max([lindex [strip $n5 1] 1], [lindex [strip $n3 0] 1])}] \
        [expr {$x_out + 0.08}] [expr {min([lindex [strip $p5 1] 2], [lindex [strip $p3 0] 2])}]
    set x_riser_1 [side_riser $placed_n(1) 1 right [lindex [strip $placed_n(1) 1] 1] [lindex [strip $placed_p(1) 1] 2]]
    side_riser $placed_p(1) 1 right [lindex [strip $placed_n(1) 1] 1] [lindex [strip $placed_p(1) 1] 2]
    set x $x_col(tap)
    rect m1 [expr {$x - 0.105}] $y_pad [expr {$x + 0.105}] [expr {$y_bar + 0.08}]
    rect m1 [expr {$x - 0.105}] [expr {$y_bar - 0.08}] [expr {$x_riser_1 + 0.08}] [expr {$y_bar + 0.08}]

    # Join the tap inverter's drains on a riser at the left edge
    set x_tap_riser [side_riser $placed_n(tap) 0 left [lindex [strip $placed_n(tap) 0] 1] [lindex [strip $placed_p(tap) 0] 2]]
    side_riser $placed_p(tap) 0 left [lindex [strip $placed_n(tap) 0] 1] [lindex [strip $placed_p(tap) 0] 2]

    # Bring each gate up to its pin, the output's on the tap's gate
    foreach name $column_names {
        set x $x_col($name)
        rect m1 [expr {$x - 0.105}] $y_pad [expr {$x + 0.105}] $y_pin
        via 1 $x $y_pin v h
        rect m2 [expr {$x - 0.15}] [expr {$y_pin - 0.25}] [expr {$x + 0.15}] [expr {$y_pin + 0.25}]
        via 2 $x $y_pin h v
    }
}

# Draw the dummy stage, every device shorted to its own rail
# Each block of metal joins a device's strips and gate pad, and a Metal2 link takes it across the lines to its rail.
proc draw_dummy {} {
    global x_switch x_col x_reset x_reset_source column_names column_n column_p y_footer y_header y_n_top y_p_bottom y_vdd y_tap_line
    load gro_dummy -silent
    slice_frame
    foreach device {footer_dummy header_dummy} y_mid [list $y_footer $y_header] y_rail [list 0 $y_vdd] {
        short_comb [put $device $x_switch $y_mid] $y_rail
    }
    set xs [array get x_col]
    foreach name [concat $column_names reset] n [concat $column_n reset_n] p [concat $column_p reset_p] {
        set x [expr {$name eq "reset" ? $x_reset : $x_col($name)}]
        foreach device [list ${n}_dummy ${p}_dummy] side {top bottom} y_edge [list $y_n_top $y_p_bottom] y_rail [list 0 $y_vdd] {
            set placed [put_edge $device $x $side $y_edge]
            lassign [short_block $placed $y_edge] x1 y1 x2 y2
            set x_link [expr {($x1 + $x2) / 2.0}]
            # Put the reset column's VSS link where a node's is, because a stage can face this dummy across the rail
            if {$name eq "reset" && $side eq "top"} { set x_link $x_reset_source }
            # Keep the P links above the line that carries stage 0's tap through the dummy
            if {$side eq "top"} {
                set y [expr {$y1 + 0.2}]
            } else {
                set y [expr {max($y2 - 0.2, $y_tap_line + 0.46)}]
                rect m1 $x1 $y2 $x2 [expr {max($y2, $y + 0.145)}]
            }
            via 1 $x_link $y v v
            rect m2 [expr {$x_link - 0.1}] [expr {min($y, $y_rail)}] [expr {$x_link + 0.1}] [expr {max($y, $y_rail)}]
            via 1 $x_link $y_rail v v
        }
    }
}

# Draw a node's reset pair beside in1, on in1's drain strip
# mode is even (reset low by ring_rst), odd (reset high by ring_rst_b), or trigger (p0, which also carries the tap out)
proc draw_node {name mode} {
    global x_reset x_tap_riser y_rst y_rstb y_vdd y_n_top y_p_bottom y_tap_line
    load $name -silent

    # Reset the node, or hold the unused device off on its own source
    set pull_down [expr {$mode eq "odd" ? "reset_n_off" : "reset_n"}]
    set pull_up [expr {$mode eq "odd" ? "reset_p" : "reset_p_off"}]
    set down [put_edge $pull_down $x_reset top $y_n_top]
    set up [put_edge $pull_up $x_reset bottom $y_p_bottom]
    if {$mode eq "odd"} {
        set off $down
        gate_line $up 0 $y_rstb
        polycontact $x_reset $y_rstb
    } else {
        set off $up
        gate_line $down 0 $y_rst
        polycontact $x_reset $y_rst
    }
    lassign [lindex [dict get $off pads] 0] px py
    lassign [strip $off 1] sx sy1 sy2
    rect m1 [expr {$px - 0.13}] [expr {$py - 0.08}] [expr {$sx + 0.13}] [expr {$py + 0.08}]
    rect m1 [expr {$sx - 0.13}] [expr {min($py, $sy1)}] [expr {$sx + 0.13}] [expr {max($py, $sy2)}]

    # Take both sources to their rails across the lines
    foreach placed [list $down $up] y_via [list [expr {$y_n_top - 0.25}] [expr {$y_p_bottom + 0.25}]] y_rail [list 0 $y_vdd] {
        set x [lindex [strip $placed 1] 0]
        strip_via $placed 1 $y_via
        rect m2 [expr {$x - 0.1}] [expr {min($y_via, $y_rail)}] [expr {$x + 0.1}] [expr {max($y_via, $y_rail)}]
        via 1 $x $y_rail v v
    }

    # Take the first stage's tap to the slice's left edge
    if {$mode eq "trigger"} {
        via 1 $x_tap_riser $y_tap_line v h
        rect m2 -0.2 [expr {$y_tap_line - 0.1}] $x_tap_riser [expr {$y_tap_line + 0.1}]
    }
}

# Draw the slices
draw_stage gro_stage 0
draw_stage gro_stage_read 1
draw_dummy
foreach mode {even odd trigger} { draw_node node_$mode $mode }

# Make the trigger's devices, gates contacted toward the channel between its rows
device latch_n sg13_lv_nmos $latch_n_w $min_l 1 1 0
device latch_p sg13_lv_pmos $latch_p_w $min_l 1 0 1
device hold_n sg13_lv_nmos $hold_n_w $min_l 1 1 0
device hold_p sg13_lv_pmos $hold_p_w $min_l 1 0 1
device keep_n sg13_lv_nmos $keep_n_w $keep_n_l 1 1 0
device keep_p sg13_lv_pmos $keep_p_w $keep_p_l 1 0 1
device latch_reset sg13_lv_pmos $latch_reset_w $min_l 1 0 1
device buf1_n sg13_lv_nmos $buf1_n_w $min_l 1 1 0
device buf1_p sg13_lv_pmos $buf1_p_w $min_l 1 0 1
device buf2_n sg13_lv_nmos $buf2_n_w $min_l 1 1 0
device buf2_p sg13_lv_pmos $buf2_p_w $min_l 1 0 1
device rst_inv_n sg13_lv_nmos $rst_inv_n_w $min_l 1 1 0
device rst_inv_p sg13_lv_pmos $rst_inv_p_w $min_l 1 0 1

# Set the trigger block: N row, a channel with one line a net, P row
# Each P device shares the column of the N device listed before it where their drops cannot meet, and every
# terminal drops to its net's line. The devices on the tap sit near the right end, next to stage 0, followed
# only by the reset inverter, so that ring_rst and ring_rst_b cross no other column.
# The lines of VSS and VDD carry the gates that are tied off, and leave the block at its left edge, as does s.
set trigger_ports {ring_rst tap ring_rst_b}
set trigger_devices {
    buf2_n       n VSS     trigger_b  s
    buf2_p       p VDD     trigger_b  s
    keep_n       n VSS     VDD        keep_n
    keep_p       p VDD     VSS        keep_p
    buf1_n       n VSS     trigger    trigger_b
    buf1_p       p VDD     trigger    trigger_b
    hold_n       n keep_n  trigger    tap
    hold_p       p keep_p  trigger    tap
    latch_n      n VSS     tap        trigger
    latch_p      p VDD     tap        trigger
    latch_reset  p VDD     ring_rst_b tap
    rst_inv_n    n VSS     ring_rst   ring_rst_b
    rst_inv_p    p VDD     ring_rst   ring_rst_b
}

# Stack the lines from the N row up
# The tap and the trigger switch against each other, so quiet lines and wider gaps lie between them.
set trig_y_n 1.4
set trigger_lines {trigger 2.6 keep_n 3.02 ring_rst 3.44 tap 4.2 keep_p 4.8 ring_rst_b 5.22 trigger_b 5.64 VSS 6.06 s 6.48 VDD 6.9}
set trigger_nets [dict keys $trigger_lines]
array set trig_line $trigger_lines
set trig_y_p [expr {[lindex $trigger_lines end] + 1.4}]
set trig_vdd [expr {$trig_y_p + 1.6}]

# Keep a device's risers farther from its gate's drop where either carries the tap or the trigger
proc trig_clear {left gate right} {
    foreach strip [list $left $right] {
        if {$strip ni {VSS VDD} && $strip ne $gate && ($strip in {tap trigger} || $gate in {tap trigger})} { return 0.6 }
    }
    return 0.31
}

# Share a column when the N and P terminals in each lane carry one net, a rail, or lines far enough apart
proc trig_can_share {n p} {
    global trig_line
    foreach a [lrange $n 2 4] b [lrange $p 2 4] lane {strip gate strip} {
        if {$a eq $b || ($lane eq "strip" && ($a in {VSS VDD} || $b in {VSS VDD}))} { continue }
        if {$trig_line($a) + 0.47 > $trig_line($b)} { return 0 }
    }
    return 1
}

# Group the devices into columns, each as wide and with its risers as far out as its widest device needs
set trig_count 0
set single ""
foreach {name side left gate right} $trigger_devices {
    set entry [list $name $side $left $gate $right]
    if {$side eq "p" && $single ne "" && [trig_can_share $single $entry]} {
        set single ""
    } else {
        incr trig_count
        set single [expr {$side eq "n" ? $entry : ""}]
    }
    set column [expr {$trig_count - 1}]
    lappend trig_device_column $column
    set clear [expr {max([trig_clear $left $gate $right], [lindex [info_of $name gates] 0 3] + 0.16)}]
    set half [expr {max([half_width $name], $clear + 0.19)}]
    if {![info exists trig_clearance($column)]} { set trig_clearance($column) 0; set trig_half($column) 0 }
    set trig_clearance($column) [expr {max($trig_clearance($column), $clear)}]
    set trig_half($column) [expr {max($trig_half($column), $half, $trig_clearance($column) + 0.19)}]
}
set x 0.55
for {set column 0} {$column < $trig_count} {incr column} {
    lappend trig_columns [expr {$x + $trig_half($column)}]
    set x [expr {$x + 2 * $trig_half($column) + 0.25}]
}
set trig_width [expr {$x + 0.3}]

# Find the columns that each line crosses, a port's on to the right end and a left exit's from the first
# A rail's line carries only gates, because sources on a rail rise to it.
foreach net $trigger_nets {
    set first $trig_count
    set last -1
    foreach {name side left gate right} $trigger_devices column $trig_device_column {
        set on [expr {$net in {VSS VDD} ? [list $gate] : [list $left $gate $right]}]
        if {$net in $on} { set first [expr {min($first, $column)}]; set last [expr {max($last, $column)}] }
    }
    if {$net in $trigger_ports} { set last [expr {$trig_count - 1}] }
    if {$net in {VSS VDD s}} { set first 0 }
    set trig_span($net) [list $first $last]
}

# Lower each P device to just above the highest line across its column, which shortens the drops of the tap
# Its gate pad and strips must clear the Metal1 of a via on that line.
set trig_p_lowest $trig_y_p
foreach {name side left gate right} $trigger_devices column $trig_device_column {
    set y_p $trig_y_p
    if {$side eq "p"} {
        set top 0
        foreach net $trigger_nets {
            lassign $trig_span($net) first last
            if {$first <= $column && $column <= $last} { set top [expr {max($top, $trig_line($net))}] }
        }
        lassign [centre $name] cx cy
        set lowest [lindex [info_of $name diff] 1]
        foreach pad [info_of $name pads] { set lowest [expr {min($lowest, [lindex $pad 1] - 0.15)}] }
        set y_p [snap [expr {min($trig_y_p, $top + 0.145 + 0.23 + $cy - $lowest)}]]
        set trig_p_lowest [expr {min($trig_p_lowest, $y_p - [extent $name bottom])}]
    }
    lappend trig_rows $y_p
}

proc draw_trigger {} {
    global trigger_devices trig_device_column trig_columns trig_clearance trig_rows trig_y_n trig_p_lowest trig_vdd trig_width
    global trig_line trigger_nets trigger_ports
    load trigger -silent
    rect m1 0 -0.24 $trig_width 0.24
    rect psd 0 -0.15 $trig_width 0.15
    rect psc 0.2 -0.08 [expr {$trig_width - 0.2}] 0.08
    rect nwell -0.3 [snap [expr {$trig_p_lowest - 0.4}]] [expr {$trig_width + 0.3}] [expr {$trig_vdd + 0.4}]
    rect m1 0 [expr {$trig_vdd - 0.24}] $trig_width [expr {$trig_vdd + 0.24}]
    rect nsd 0 [expr {$trig_vdd - 0.15}] $trig_width [expr {$trig_vdd + 0.15}]
    rect nsc 0.2 [expr {$trig_vdd - 0.08}] [expr {$trig_width - 0.2}] [expr {$trig_vdd + 0.08}]
    foreach {name side left gate right} $trigger_devices column $trig_device_column y_p $trig_rows {
        set x [lindex $trig_columns $column]
        if {$side eq "n"} {
            set placed [put $name $x $trig_y_n]
            set rail 0
        } else {
            set placed [put $name $x $y_p]
            set rail $trig_vdd
        }
        foreach index {0 1} net [list $left $right] where {left right} {
            if {$net in {VSS VDD}} {
                riser $placed $index $rail
            } else {
                set y $trig_line($net)
                set drop [side_riser $placed $index $where $y $y $trig_clearance($column)]
                via 1 $drop $y v h
                lappend taps($net) $drop
            }
        }
        set pad [lindex [dict get $placed pads] 0]
        lassign $pad px py
        set y $trig_line($gate)
        rect m1 [expr {$px - 0.08}] [expr {min($py, $y)}] [expr {$px + 0.08}] [expr {max($py, $y)}]
        via 1 $px $y v h
        lappend taps($gate) $px
    }

    # Draw each net's line over its taps, a port's on to the block's right edge and a rail's or s's from its left edge
    foreach net $trigger_nets {
        set y $trig_line($net)
        set xs [lsort -real $taps($net)]
        set x1 [expr {[lindex $xs 0] - 0.145}]
        set x2 [expr {[lindex $xs end] + 0.145}]
        if {$net in $trigger_ports} { set x2 $trig_width }
        if {$net eq "s"} { set x1 0.05 }
        if {$net in {VSS VDD}} {
            set x1 0.05
            via 1 0.15 $y v h
            set rail [expr {$net eq "VSS" ? 0 : $trig_vdd}]
            rect m1 0.05 [expr {min($y, $rail)}] 0.25 [expr {max($y, $rail)}]
        }
        rect m2 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
    }
}
draw_trigger

# Fold the ring into two rows about a shared VSS rail, stages 0 to 7 on top and 14 to 8 below
# The bottom row is flipped, so that the two stages of a column share their pins' drop columns, the upper
# stage's drops above the lower stage's. Columns -1 and 8 hold the dummy stages, and so does the empty column 0 below.
set x0 [snap [expr {$trig_width + 1.9 + $pitch}]]
proc slice_x {column row} {
    global x0 pitch
    return [expr {$x0 + $column * $pitch}]
}
for {set j 0} {$j < 15} {incr j} {
    if {$j <= 7} {
        set stage_row($j) top
        set stage_column($j) $j
    } else {
        set stage_row($j) bottom
        set stage_column($j) [expr {15 - $j}]
    }
}

# Collect each node's pins: its own output and the inputs one, three and five stages on
for {set i 0} {$i < 15} {incr i} {
    set pins($i) {}
    foreach kind {out in1 in3 in5} step {0 1 3 5} {
        set j [expr {($i + $step) % 15}]
        set sign [expr {$stage_row($j) eq "top" ? 1 : -1}]
        set y $y_pin
        lappend pins($i) [list [expr {[slice_x $stage_column($j) $stage_row($j)] + $pin_x($kind)}] [expr {$sign * $y}]]
    }
}

# Stack the node tracks over both rows, Metal4 and Metal5 in turn
# The order keeps the drops short and the upper stage's drop above the lower stage's in every column.
# A node whose neighbour switches against it near the same moment is slowed, and one whose neighbour switches
# with it is sped up, by up to 10 ps for each femtofarad between them at ss and -20 C. The order was chosen with
# the lengths below so that these pulls cancel node by node.
set track_order {10 9 8 11 12 7 13 5 6 14 4 3 2 1 0}
set level_pitch 0.6
set level_count [llength $track_order]
proc level_y {k} {
    global level_pitch level_count
    return [expr {($k - ($level_count - 1) / 2.0) * $level_pitch}]
}
proc level_metal {k} {
    return [expr {($k + 2) % 2 == 0 ? "m4" : "m5"}]
}
set k 0
foreach node $track_order {
    set level($node) $k
    incr k
}

# Balance the nodes: each track runs over its pins and on by the length listed for it
# Equal capacitance does not give equal delays, because each node's couplings to other nodes, to the stages'
# gated rails and to the taps move its rise and fall differently. The lengths were found by extracting the core,
# predicting every rise and fall delay from the extracted capacitances with the ring's measured response to
# each coupling, and lengthening tracks until the worst predicted delay was least.
set track_extra {0.0 2.0 3.0 0.0 0.0 0.0 3.5 2.5 0.0 0.0 2.0 0.5 3.5 0.0 3.0}
set band_x1 [expr {[slice_x -1 top] - 0.3}]
set band_x2 [expr {[slice_x 9 top] + 0.3}]
for {set i 0} {$i < 15} {incr i} {
    set xs [lsort -real [lmap pin $pins($i) {lindex $pin 0}]]
    lassign [list [lindex $xs 0] [lindex $xs end]] x1 x2
    set extra [lindex $track_extra $i]
    set x1 [expr {$x1 - 0.145 - $extra / 2.0}]
    set x2 [expr {$x2 + 0.145 + $extra / 2.0}]
    if {$x1 < $band_x1 + 1.5} { set x2 [expr {$x2 + $band_x1 + 1.5 - $x1}]; set x1 [expr {$band_x1 + 1.5}] }
    if {$x2 > $band_x2 - 1.5} { set x1 [expr {$x1 - ($x2 - $band_x2 + 1.5)}]; set x2 [expr {$band_x2 - 1.5}] }
    set track_x($i) [list [snap $x1] [snap $x2]]
}

# Place the slices
load osc -silent
set dummy_gap 0.1
foreach row {top bottom} {
    set first [expr {$row eq "top" ? -1 : 0}]
    for {set column $first} {$column <= 8} {incr column} {
        set stage ""
        for {set j 0} {$j < 15} {incr j} {
            if {$stage_row($j) eq $row && $stage_column($j) == $column} { set stage $j }
        }
        set orient [expr {$row eq "top" ? "" : "v"}]
        set x [slice_x $column $row]
        if {$stage eq ""} {
            # Keep the first dummy clear of stage 0's tap via, bridging its rails and lines across the gap
            if {$column == -1} {
                set x [expr {$x - $dummy_gap}]
                set x1 [expr {$x + $pitch - 0.1}]
                set x2 [expr {$x + $pitch + $dummy_gap + 0.1}]
                foreach y [list 0 $y_vdd $y_en $y_rst $y_rstb $y_enb] half {0.24 0.24 0.08 0.08 0.08 0.08} {
                    rect m1 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
                }
                rect psd $x1 -0.15 $x2 0.15
                rect nsd $x1 [expr {$y_vdd - 0.15}] $x2 [expr {$y_vdd + 0.15}]
            }
            place gro_dummy $x 0 $orient dummy_${row}_[expr {$column + 1}]
            continue
        }
        place [expr {$stage == 0 ? "gro_stage_read" : "gro_stage"}] $x 0 $orient stage$stage
        set node [expr {$stage == 0 ? "node_trigger" : ($stage % 2 == 0 ? "node_even" : "node_odd")}]
        place $node $x 0 $orient stage${stage}_node
    }
}

# Close the wells at the row ends
foreach row {top bottom} sign {1 -1} {
    set first [expr {$row eq "top" ? -1 : 0}]
    set x1 [expr {[slice_x $first $row] - 0.3 - ($row eq "top" ? $dummy_gap : 0)}]
    set x2 [expr {[slice_x 9 $row] + 0.3}]
    set y1 [expr {$sign * $y_well}]
    set y2 [expr {$sign * ($y_vdd + 0.4)}]
    rect nwell $x1 [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}]
}

# Check that the two drops sharing a column keep apart, the upper stage's above the lower stage's
for {set i 0} {$i < 15} {incr i} {
    foreach pin $pins($i) {
        lassign $pin x y
        set ends [list [expr {min($y, [level_y $level($i)])}] [expr {max($y, [level_y $level($i)])}]]
        dict lappend drops_at [format %.3f $x] [list $i $y {*}$ends]
    }
}
dict for {x list} $drops_at {
    if {[llength $list] < 2} { continue }
    lassign [lsort -real -index 1 $list] lower upper
    if {[lindex $upper 2] - [lindex $lower 3] < 0.5} {
        error "layout: the drops of p[lindex $lower 0] and p[lindex $upper 0] meet at x = $x um"
    }
}

# Draw each node's track and drops
for {set i 0} {$i < 15} {incr i} {
    set k $level($i)
    set y [level_y $k]
    set metal [level_metal $k]
    lassign $track_x($i) x1 x2
    rect $metal $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
    foreach pin $pins($i) {
        lassign $pin x y_pin_here
        # Lengthen a short drop outward past its pin to the minimum area of Metal3
        set y1 [expr {min($y, $y_pin_here) - 0.145}]
        set y2 [expr {max($y, $y_pin_here) + 0.145}]
        if {$y2 - $y1 < 0.75} {
            if {$y_pin_here > 0} { set y2 [expr {$y1 + 0.75}] } else { set y1 [expr {$y2 - 0.75}] }
        }
        rect m3 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
        if {$metal eq "m4"} { via 3 $x $y v h } else { stack_upper $x $y }
    }
    box values [expr {$x1 + 0.05}]um [expr {$y - 0.05}]um [expr {$x1 + 0.15}]um [expr {$y + 0.05}]um
    label p$i c $metal
}

# Tie the rows' lines and VDD rails together at the right end
set straps {VDD en en_b ring_rst ring_rst_b}
set line_y(VDD) $y_vdd
set line_y(en) $y_en
set line_y(en_b) $y_enb
set line_y(ring_rst) $y_rst
set line_y(ring_rst_b) $y_rstb
set x_strap [expr {$band_x2 + 0.8}]
foreach net $straps {
    set x $x_strap
    set half [expr {$net eq "VDD" ? 0.24 : 0.08}]
    foreach sign {1 -1} {
        set y [expr {$sign * $line_y($net)}]
        rect m1 [slice_x 8 top] [expr {$y - $half}] [expr {$x + 0.2}] [expr {$y + $half}]
        stack $x $y
    }
    rect m3 [expr {$x - 0.15}] [expr {-$line_y($net) - 0.25}] [expr {$x + 0.15}] [expr {$line_y($net) + 0.25}]
    set strap_x($net) $x
    set x_strap [expr {$x_strap + 0.7}]
}
foreach net {VDD en en_b ring_rst} {
    box values [expr {$strap_x($net) - 0.05}]um -0.05um [expr {$strap_x($net) + 0.05}]um 0.05um
    label $net c m3
}
rect m1 [slice_x 9 top] -0.24 [expr {$strap_x(VDD) - 0.3}] 0.24
box values [expr {$strap_x(VDD) - 0.45}]um -0.05um [expr {$strap_x(VDD) - 0.35}]um 0.05um
label VSS c m1

# Place the trigger left of the top row, its tap line level with stage 0's, and join its other nets to the rows
# The tap runs straight into stage 0, on Metal3 over the dummy, whose rails and links lie on Metal1 and Metal2,
# and its Metal2 at stage 0 runs back far enough for the minimum area.
# The lines of ring_rst below it and ring_rst_b above it turn down and up on Metal2 beside the block.
set x_trigger 0.5
set y_trigger [expr {$y_tap_line - $trig_line(tap)}]
place trigger $x_trigger $y_trigger "" trigger
set x_right [expr {$x_trigger + $trig_width}]
set x_jog [expr {$x_right + 0.6}]
set row_start [slice_x -1 top]
rect m2 [expr {$x_right - 0.2}] [expr {$y_tap_line - 0.1}] [expr {$row_start - 0.1}] [expr {$y_tap_line + 0.1}]
via 2 [expr {$row_start - 0.245}] $y_tap_line h h
rect m3 [expr {$row_start - 0.245}] [expr {$y_tap_line - 0.1}] [slice_x 0 top] [expr {$y_tap_line + 0.1}]
via 2 [slice_x 0 top] $y_tap_line h h
rect m2 [expr {[slice_x 0 top] - 0.5}] [expr {$y_tap_line - 0.1}] [slice_x 0 top] [expr {$y_tap_line + 0.1}]

# Join VSS and VDD to the rows' rails
rect m1 [expr {$x_right - 0.2}] [expr {$y_trigger - 0.24}] $row_start 0.24
rect m1 [expr {$x_right - 0.2}] [expr {$y_vdd - 0.24}] $row_start [expr {$y_trigger + $trig_vdd + 0.24}]

# Turn ring_rst and ring_rst_b to the rows' lines
foreach net {ring_rst ring_rst_b} {
    set y_block [expr {$y_trigger + $trig_line($net)}]
    set y_row $line_y($net)
    if {($y_block - $y_tap_line) * ($y_row - $y_tap_line) <= 0 || abs($y_block - $y_tap_line) < 0.6} {
        error "layout: the turn of $net would meet the tap's line"
    }
    rect m2 [expr {$x_right - 0.2}] [expr {$y_block - 0.1}] [expr {$x_jog + 0.1}] [expr {$y_block + 0.1}]
    rect m2 [expr {$x_jog - 0.1}] [expr {min($y_block, $y_row) - 0.145}] [expr {$x_jog + 0.1}] [expr {max($y_block, $y_row) + 0.145}]
    via 1 $x_jog $y_row h v
    rect m1 [expr {$x_jog - 0.145}] [expr {$y_row - 0.08}] $row_start [expr {$y_row + 0.08}]
}
if {$x_jog > $band_x1 - 0.4} { error "layout: the trigger's nets need more room left of the band" }

# Label s at the block's left edge
set y_s [expr {$y_trigger + $trig_line(s)}]
rect m2 [expr {$x_trigger + 0.05}] [expr {$y_s - 0.1}] [expr {$x_trigger + 0.6}] [expr {$y_s + 0.1}]
box values [expr {$x_trigger + 0.3}]um [expr {$y_s - 0.05}]um [expr {$x_trigger + 0.4}]um [expr {$y_s + 0.05}]um
label s c m2
select top cell
lassign [box values] bx1 by1 bx2 by2
puts "layout: osc is [format %.1f [expr {$bx2 - $bx1}]] x [format %.1f [expr {$by2 - $by1}]] um"

# Write the layout
load osc
gds write osc.gds
puts "layout: wrote [file join $out osc.gds]"
quit -noprompt
