# Bias reference layout: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bias.tcl

file mkdir build/layout
cd build/layout
file delete -force bias.mag
load bias
select top cell
edit
snap internal

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}
proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# The generators place a cell by the lower left corner of its FIXED_BBOX, which for a MOS is
# the centre line of its guard ring. PMOS neighbours share one ring bar. NMOS rings stand 0.41 um
# apart with the gap filled by tap, because a shared bar leaves the two HVNTM implants 0.66 um
# apart (hvntm.2 wants 0.7).
proc place {kind name x0 y0 args} {
    box position [format %.3fum $x0] [format %.3fum $y0]
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$args
}

# Connection points, gathered per channel and joined by tracks at the end
set points [dict create]
proc connect {channel net x} {
    global points
    dict lappend points $channel [list $net $x]
}

# Rows, bottom to top, as {type rail devices}, each device {name L W left gate right}.
# Dummies are tied to the rail; the PMOS mirrors all have the source on the left.
# MN2 is split around MN1 so the 1:8 mirror shares one centroid.
set rows {
    {n GND {
        {DN1 4 1 GND GND GND}
        {MN2_1 4 1 nr nb pb} {MN2_2 4 1 pb nb nr} {MN2_3 4 1 nr nb pb} {MN2_4 4 1 pb nb nr}
        {MN1 4 1 GND nb nb}
        {MN2_5 4 1 nr nb pb} {MN2_6 4 1 pb nb nr} {MN2_7 4 1 nr nb pb} {MN2_8 4 1 pb nb nr}
        {DN2 4 1 GND GND GND}}}
    {n GND {
        {MR3 16 1 GND nb f} {MR4 16 1 f nb h1} {MR5 1 1 h1 g GND} {MR8 10 1 GND nb g6}
        {MR6 8 1 g6 f g} {MI1N 2 1 GND g ga} {MI2N 0.5 1 GND ga gb} {MI3N 0.5 1 GND gb ready}}}
    {p VIN {
        {DP1 4 1 VIN VIN VIN}
        {MS2 4 1 VIN pb su} {MP1 4 1 VIN pb nb} {MP2 4 1 VIN pb pb} {MR1 4 1 VIN pb r1}
        {DP2 4 1 VIN VIN VIN}
        {MS1 8 1 VIN su nb}}}
    {p VIN {
        {MR2 16 1 r1 f f} {MR7 16 1 VIN pb g} {MI1P 2 1 VIN g ga} {MI2P 0.5 1 VIN ga gb}
        {MI3P 0.5 2 VIN gb ready}}}
}

set pitch 0.8
set spines {VIN GND nb pb ready nr su r1 f g ga gb}
set tracky [dict create]

# Resistor R1: 44 series segments of 42.4 um (1865.6 um in all)
set rseg 44
set rl 42.4
set rx0 0.0
set ry0 2.0
place res_high_po_0p69 R1 $rx0 $ry0 w 0.69 l $rl nx $rseg
set rhw [expr {($rseg - 1) * 1.17 / 2 + 0.91}]
set rhh [expr {$rl / 2 + 2.645}]
set rcx [expr {$rx0 + $rhw}]
set rcy [expr {$ry0 + $rhh}]
set pad [expr {$rl / 2 + 0.9975}]
for {set i 0} {$i < $rseg - 1} {incr i} {
    set xa [expr {$rcx + ($i - ($rseg - 1) / 2.0) * 1.17}]
    set xb [expr {$xa + 1.17}]
    set y [expr {$i % 2 == 0 ? $rcy + $pad : $rcy - $pad}]
    rect metal1 [expr {$xa - 0.2}] [expr {$y - 0.25}] [expr {$xb + 0.2}] [expr {$y + 0.25}]
}
set rends [list GND [expr {$rcx - ($rseg - 1) / 2.0 * 1.17}] 0.4 nr [expr {$rcx + ($rseg - 1) / 2.0 * 1.17}] 1.2]
foreach {net x y} $rends {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] [expr {$rcy - $pad}]
    square metal2 $x $y 0.16
    square via1 $x $y 0.13
    dict lappend tracky $net [list $y $x]
}
# guard ring tied to the GND end where the strap crosses it
square viali [lindex $rends 1] [expr {$rcy - $rhh}] 0.085

# MIM capacitors {name side top bottom}, left to right; each plate rises on metal4 to its own line,
# the right-hand capacitor lowest, so no line crosses another plate's riser.
set caps {{CS 5 su GND} {CB 5 VIN gb} {CR 5 ready GND} {CF 3 f GND} {CG 3 VIN g}}
set cx [expr {$rcx + $rhw + 3.0}]
set cbase 2.5
set lines0 [expr {$cbase + 5.4 + 1.0}]
set ncap [llength $caps]
set k 0
foreach c $caps {
    lassign $c name s top bot
    set ox [expr {$cx + $s / 2.0 + 0.93}]
    set oy [expr {$cbase + $s / 2.0 + 0.2}]
    place cap_mim_m3_1 $name [expr {$ox - $s / 2.0 - 0.93}] [expr {$oy - $s / 2.0 - 0.2}] w $s l $s
    set line [expr {$ncap - 1 - $k}]
    set ybot [expr {$lines0 + 2 * $line * $pitch}]
    set ytop [expr {$ybot + $pitch}]
    set xt [expr {$ox - 0.73}]
    set xs [expr {$ox + $s / 2.0 + 0.67}]
    rect metal4 [expr {$xt - 0.2}] [expr {$oy + $s / 2.0 - 0.6}] [expr {$xt + 0.2}] [expr {$ytop + 0.2}]
    rect metal4 [expr {$xs - 0.2}] $oy [expr {$xs + 0.2}] [expr {$ybot + 0.2}]
    dict lappend tracky $top [list $ytop $xt m4]
    dict lappend tracky $bot [list $ybot $xs m4]
    set cx [expr {$ox + $s / 2.0 + 0.93 + 1.5}]
    incr k
}
set capright [expr {$cx - 1.5}]

# Transistor rows, each with its source and drain channel below and its gate channel above
set y [expr {$rcy + $rhh + 1.0}]
set rowright 0
set r 0
foreach row $rows {
    lassign $row type rail devices
    set kind [expr {$type eq "n" ? "nfet_g5v0d10v5" : "pfet_g5v0d10v5"}]
    set off [expr {$type eq "n" ? 0.81 : 0.835}]
    set gap [expr {$type eq "n" ? 0.7 : 0.0}]
    set sdnets {}
    set gnets {}
    set hmax 0
    foreach d $devices {
        lassign $d name l w left gate right
        foreach n [list $left $right] {if {$n ni $sdnets} {lappend sdnets $n}}
        if {$gate ni $gnets} {lappend gnets $gate}
        set hmax [expr {max($hmax, $w / 2.0 + $off)}]
    }
    set sdy [dict create]
    set i 0
    foreach n $sdnets {dict set sdy $n [expr {$y + 0.5 + $i * $pitch}]; incr i}
    set cy [expr {$y + 0.5 + ($i - 1) * $pitch + 1.2 + $hmax}]
    set gy [dict create]
    set i 0
    foreach n $gnets {dict set gy $n [expr {$cy + $hmax + 1.2 + $i * $pitch}]; incr i}
    set y [expr {$cy + $hmax + 1.2 + ($i - 1) * $pitch + 0.6}]

    set x 0.0
    foreach d $devices {
        lassign $d name l w left gate right
        set hw [expr {$l / 2.0 + 0.815}]
        set hh [expr {$w / 2.0 + $off}]
        place $kind $name $x [expr {$cy - $hh}] w $w l $l nf 1 guard 1 topc 1 botc 0
        set dx [expr {$x + $hw}]
        set sx [expr {$l / 2.0 + 0.145}]
        foreach {net tx} [list $left [expr {$dx - $sx}] $right [expr {$dx + $sx}]] {
            set ty [dict get $sdy $net]
            rect metal1 [expr {$tx - 0.115}] [expr {$ty - 0.16}] [expr {$tx + 0.115}] $cy
            square metal1 $tx $ty 0.16
            square via1 $tx $ty 0.13
            connect "sd$r" $net $tx
            if {$net eq $rail} {square viali $tx [expr {$cy - $hh}] 0.085}
        }
        set ty [dict get $gy $gate]
        rect metal1 [expr {$dx - 0.115}] [expr {$cy + 0.3}] [expr {$dx + 0.115}] [expr {$ty + 0.16}]
        square metal1 $dx $ty 0.16
        square via1 $dx $ty 0.13
        connect "g$r" $gate $dx
        set x [expr {$x + 2 * $hw + $gap}]
        if {$gap > 0 && $d ne [lindex $devices end]} {
            rect mvpsubdiff [expr {$x - $gap + 0.145}] [expr {$cy - $hh - 0.145}] [expr {$x - 0.145}] [expr {$cy + $hh + 0.145}]
        }
    }
    set rowright [expr {max($rowright, $x)}]
    dict for {n ty} $sdy {dict set tracky "sd$r:$n" $ty}
    dict for {n ty} $gy {dict set tracky "g$r:$n" $ty}
    incr r
}

# Spines on metal3, one per net that leaves its channel
set xs0 [expr {max($rowright, $capright) + 1.5}]
set spinex [dict create]
set i 0
foreach n $spines {dict set spinex $n [expr {$xs0 + $i * 1.2}]; incr i}

# Tracks on metal2
set spiney [dict create]
dict for {channel list} $points {
    set nets {}
    foreach p $list {lassign $p n px; dict lappend nets $n $px}
    dict for {n xl} $nets {
        set ty [dict get $tracky "$channel:$n"]
        set x1 [tcl::mathfunc::min {*}$xl]
        set x2 [tcl::mathfunc::max {*}$xl]
        if {[dict exists $spinex $n]} {
            set x2 [dict get $spinex $n]
            square metal2 $x2 $ty 0.22
            square metal3 $x2 $ty 0.22
            square via2 $x2 $ty 0.16
            dict lappend spiney $n $ty
        }
        rect metal2 [expr {$x1 - 0.16}] [expr {$ty - 0.16}] [expr {$x2 + 0.16}] [expr {$ty + 0.16}]
    }
}

# Resistor ends on metal2, capacitor plates on metal4
foreach n [dict keys $tracky] {
    if {[string first : $n] >= 0} continue
    foreach p [dict get $tracky $n] {
        lassign $p ty x1 layer
        set x2 [dict get $spinex $n]
        if {$layer eq "m4"} {
            rect metal4 [expr {$x1 - 0.2}] [expr {$ty - 0.2}] [expr {$x2 + 0.25}] [expr {$ty + 0.2}]
            square metal3 $x2 $ty 0.25
            square via3 $x2 $ty 0.18
        } else {
            rect metal2 [expr {$x1 - 0.16}] [expr {$ty - 0.16}] [expr {$x2 + 0.22}] [expr {$ty + 0.16}]
            square metal3 $x2 $ty 0.22
            square via2 $x2 $ty 0.16
        }
        dict lappend spiney $n $ty
    }
}
dict for {n yl} $spiney {
    set sx [dict get $spinex $n]
    rect metal3 [expr {$sx - 0.2}] [expr {[tcl::mathfunc::min {*}$yl] - 0.2}] [expr {$sx + 0.2}] [expr {[tcl::mathfunc::max {*}$yl] + 0.2}]
}

# Ports, labelled on their spines
set i 1
foreach n {VIN GND nb pb ready} {
    set sx [dict get $spinex $n]
    set sy [tcl::mathfunc::max {*}[dict get $spiney $n]]
    box values [format %.3fum [expr {$sx - 0.2}]] [format %.3fum [expr {$sy - 0.2}]] [format %.3fum [expr {$sx + 0.2}]] [format %.3fum [expr {$sy + 0.2}]]
    label $n c metal3
    port make $i
    incr i
}

select top cell
writeall force
gds write bias.gds
quit -noprompt
