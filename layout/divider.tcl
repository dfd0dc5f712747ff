# divider: 122 res_high_po units in one mirrored row, six code switches at its right

set root [file normalize [file dirname [info script]]/..]
set out $root/build/layout
file mkdir $out
cd $out
file delete -force divider.mag

proc um {value} { return [format %.3fum $value] }
proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
proc place {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# generators
cellname rename (UNNAMED) divider
box values 0 0 0 0
# unit length: 47 um keeps the string under 1.03 uA at ss, res low, -20 C
set length 47.0
set end [expr {$length / 2}]
set unit [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 \
    w 0.69 l $length nx 126 guard 1 full_metal 1 viagl 100 viagr 100]
set switch [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 \
    w 5 l 0.5 nf 1 guard 1 full_metal 1 topc 0 botc 1 viagl 100]
load divider

# array geometry (the generator centres the row on its origin)
set pitch 1.17
set slots 126
proc stripe {i} { return [expr {($i - 62.5) * $::pitch}] }
# guard ring side metal, |x| in um
set ring_m1 {73.92 74.15}
place $unit 0 0

# Slot plan: slot 62 holds R1, slot 63 the odd RTB unit, and every other segment
# has mirrored halves about the gap between them, binary bits nearest the centre.
# Slots 0, 1, 124 and 125 are dummies on GND.
set half {R0 1 R2 1 R3 2 R4 4 RO1 1 RO2 2 RFQ 2 RFH 1 RTBH 1 RTA 2 RF 29 RTB 14}
set offset 0
foreach {segment count} $half {
    set left($segment) {}
    set right($segment) {}
    for {set k 0} {$k < $count} {incr k} {
        lappend right($segment) [expr {64 + $offset + $k}]
        set left($segment) [linsert $left($segment) 0 [expr {61 - $offset - $k}]]
    }
    incr offset $count
}

# nets of each slot end
foreach i {0 1 124 125} { set top($i) GND; set bottom($i) GND }
proc parallel {segment net_top net_bottom} {
    foreach i [concat $::left($segment) $::right($segment)] {
        set ::top($i) $net_top
        set ::bottom($i) $net_bottom
    }
}
# A series chain alternates its units' ends so that neighbours join at one side.
proc chain {order nets} {
    for {set k 0} {$k < [llength $order]} {incr k} {
        set i [lindex $order $k]
        set a [lindex $nets $k]
        set b [lindex $nets [expr {$k + 1}]]
        if {$k % 2 == 0} { set ::top($i) $a; set ::bottom($i) $b } else { set ::top($i) $b; set ::bottom($i) $a }
    }
}
proc names {start prefix count end} {
    set nets [list $start]
    for {set k 1} {$k < $count} {incr k} { lappend nets ${prefix}_$k }
    return [lappend nets $end]
}
proc series {segment start prefix end} {
    set order [concat $::left($segment) [lreverse $::right($segment)]]
    chain $order [names $start $prefix [llength $order] $end]
}
chain [concat $left(RTB) [lreverse $right(RTB)] 63] [names VOUT rtb 29 rtb_29]
parallel RTBH tap rtb_29
series RTA tap rta FB
series RF FB rf rf_58
parallel RFH rf_58 rf_59
parallel RFQ n6 rf_59
parallel RO1 n6 n6a
parallel RO2 n5 n6a
parallel R0 n5 n4
set top(62) n3; set bottom(62) n4
series R2 n3 r2 n2
series R3 n2 r3 n1
series R4 n1 r4 GND

# switches: name, gate, left and right terminal
set switches {MSO tst n6 n5  MS0 t0 n5 n4  MS1 t1 n4 n3  MS2 t2 n3 n2  MS3 t3 n2 n1  MS4 t4 n1 GND}
set switch_x0 80.0
set switch_y 10.0
set riser_x 76.0
set pin_y [expr {-$end - 8.84}]

# Extra track points: switch terminals, switch guard rings, and the n4 riser between the channels.
set extra(top) {}
set extra(bottom) [list n4 $riser_x]
set k 0
foreach {name gate a b} $switches {
    set x [expr {$switch_x0 + 4.0 * $k}]
    lappend extra(top) $a [expr {$x - 0.395}] $b [expr {$x + 0.395}] GND [expr {$x - 1.065}]
    incr k
}
lappend extra(top) n4 $riser_x

# Channels: one m2 track for each net with more than one joined group of pads.
# Bottom GND is the dummies only, which join the guard ring directly.
set ports {VOUT FB tap GND}
set track(top) {}
set track(bottom) {}
foreach side {top bottom} {
    set groups [dict create]
    set previous ""
    for {set i 0} {$i < $slots} {incr i} {
        set net [set ${side}($i)]
        if {$net ne $previous} { dict lappend groups $net [stripe $i] }
        set previous $net
    }
    foreach {net x} $extra($side) { dict lappend groups $net $x }
    dict for {net points} $groups {
        if {$side eq "bottom" && $net eq "GND"} continue
        if {[llength $points] > 1 || $net in $ports} { lappend track($side) $net $points }
    }
}

# every net stays in one channel, n4 excepted
foreach {net points} $track(top) {
    if {$net ne "n4" && [dict exists $track(bottom) $net]} { error "$net needs both channels" }
}

# pads joined to their neighbours
set pad_lo [expr {$end + 0.44}]
set pad_hi [expr {$end + 1.54}]
for {set i 0} {$i < $slots - 1} {incr i} {
    set j [expr {$i + 1}]
    set x1 [expr {[stripe $i] - 0.295}]
    set x2 [expr {[stripe $j] + 0.295}]
    if {$top($i) eq $top($j)} { rect metal1 $x1 $pad_lo $x2 $pad_hi }
    if {$bottom($i) eq $bottom($j)} { rect metal1 $x1 -$pad_hi $x2 -$pad_lo }
}

# dummies onto the guard ring's metal
foreach y [list [list $pad_lo $pad_hi] [list -$pad_hi -$pad_lo]] {
    rect metal1 [expr {-[lindex $ring_m1 1]}] [lindex $y 0] [expr {[stripe 1] + 0.295}] [lindex $y 1]
    rect metal1 [expr {[stripe 124] - 0.295}] [lindex $y 0] [lindex $ring_m1 1] [lindex $y 1]
}

# tracks, with an m1 stub and via from each group of array pads
set y_track(top) [expr {$end + 3.84}]
set y_track(bottom) [expr {-$end - 3.84}]
set step(top) 0.7
set step(bottom) -0.7
set pin_x -76.0
foreach side {top bottom} {
    set y $y_track($side)
    foreach {net points} $track($side) {
        set xs [lsort -real $points]
        set x1 [lindex $xs 0]
        if {$net in $ports} { set x1 $pin_x }
        rect metal2 [expr {$x1 - 0.16}] [expr {$y - 0.16}] [expr {[lindex $xs end] + 0.16}] [expr {$y + 0.16}]
        foreach x $points {
            rect via1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
            if {$x < [lindex $ring_m1 0]} {
                if {$side eq "top"} {
                    rect metal1 [expr {$x - 0.16}] [expr {$end + 1.34}] [expr {$x + 0.16}] [expr {$y + 0.16}]
                } else {
                    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {-$end - 1.34}]
                }
            }
        }
        set y_of($side,$net) $y
        if {$net in $ports} {
            set pin($net) [list metal2 $pin_x [expr {$y - 0.16}] [expr {$pin_x + 0.32}] [expr {$y + 0.16}]]
        }
        set y [expr {$y + $step($side)}]
    }
}

# n4 riser between the channels
rect metal1 [expr {$riser_x - 0.16}] [expr {$y_of(bottom,n4) - 0.16}] [expr {$riser_x + 0.16}] [expr {$y_of(top,n4) + 0.16}]

# switches, terminals up to their tracks, gates down to the pin row
set k 0
foreach {name gate a b} $switches {
    set x [expr {$switch_x0 + 4.0 * $k}]
    place $switch $x $switch_y
    foreach {net dx} [list $a -0.395 $b 0.395 GND -1.065] {
        set y0 [expr {$switch_y + ($net eq "GND" && $dx < -1 ? 3.0 : 2.0)}]
        rect metal1 [expr {$x + $dx - 0.16}] $y0 [expr {$x + $dx + 0.16}] [expr {$y_of(top,$net) + 0.16}]
    }
    rect metal1 [expr {$x - 0.16}] $pin_y [expr {$x + 0.16}] [expr {$switch_y - 2.6}]
    set pin($gate) [list metal1 [expr {$x - 0.16}] $pin_y [expr {$x + 0.16}] [expr {$pin_y + 0.32}]]
    incr k
}

# ports in the schematic's order
set index 1
foreach name {VOUT FB tap GND t0 t1 t2 t3 t4 tst} {
    lassign $pin($name) layer x1 y1 x2 y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
    incr index
}

select top cell
puts "divider: [box width] x [box height] (internal units)"
writeall force
gds write divider.gds
quit -noprompt
