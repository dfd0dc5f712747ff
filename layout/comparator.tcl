# comparator from the kit's MOS generators: magic -dnull -noconsole -rcfile sky130A.magicrc layout/comparator.tcl

file mkdir build/layout
cd build/layout
file delete {*}[glob -nocomplain *.mag]
load comparator -silent
snap internal

set nmos sky130::sky130_fd_pr__nfet_g5v0d10v5
set pmos sky130::sky130_fd_pr__pfet_g5v0d10v5

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.15}] [expr {$x + 0.16}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# m2 tracks: each net has one track a zone; a connection widens its track to reach it
proc reach {zone net x} {
    global span
    if {![info exists span($zone,$net)]} {set span($zone,$net) [list $x $x]}
    lassign $span($zone,$net) lo hi
    set span($zone,$net) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
}

# m1 from a device terminal to its track, with a via there
proc drop {zone net x y} {
    global track
    set t $track($zone,$net)
    rect m1 [expr {$x - 0.115}] [expr {min($y, $t)}] [expr {$x + 0.115}] [expr {max($y, $t)}]
    via1 $x $t
    reach $zone $net $x
}

proc place {gen name x y params} {
    box values 0 0 0 0
    magic::gencell $gen $name {*}$params guard 1 viagl 100 viagr 100
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {round($x * 200) - ($x2 - $x1) / 2}]i [expr {round($y * 200) - ($y2 - $y1) / 2}]i
    select clear
}

# zone B under the n row, channel C between the rows, zone D over the p row; a and b never run side by side,
# because the coupling between them counts twice when they swing apart
foreach {net y} {a -2.3 c1 -3.0 b -3.7 c -4.4 d -5.1 cmp -5.8 GND -6.5 tail -7.2} {set track(B,$net) $y}
foreach {net y} {fb 2.3 vref 3.0 a 3.7 c1 4.4 d 5.1 c 5.8 b 6.5} {set track(C,$net) $y}
foreach {net y} {a 12.6 c1 13.3 b 14.0 c 14.7 d 15.4 cmp 16.1} {set track(D,$net) $y}
set rail 16.8

# rows: n devices have their gates up, p devices down. The kit's models are binned on the finger width, so the
# loads keep their schematic widths (MP1-MP4 split in two fell into the next bin and lost the hysteresis); the
# pair's W 2 fingers stay within 4% of the schematic's hysteresis.
set yt -9.44
set yn 0
set yp 9.61
set xt 0
set xpair -4.29
set xmn 1.58
set xni 5.66
set xl12 -6.5
set xl34 -1.63
set xmp 3.24
set xi1 7.215
set xi2 10.295

# tail: 8 units of W 1 L 4; between its strips the pair's source strips come down
place $nmos tail $xt $yt {w 1 l 4 nf 8 topc 0 botc 1}
# input pair, common centroid ABBA on shared tail strips: M1 (fb) outside, M2 (vref) inside
place $nmos pair $xpair $yn {w 2 l 1 nf 4 botc 0}
place $nmos mirror $xmn $yn {w 1 l 1 nf 2 botc 0}
place $nmos inverters $xni $yn {w 1 l 0.5 nf 2 botc 0}
# loads: each pair mirrored about its shared VIN strip
place $pmos diodes $xl12 $yp {w 2 l 1 nf 2 topc 0}
place $pmos cross $xl34 $yp {w 2.4 l 1 nf 2 topc 0}
place $pmos copies $xmp $yp {w 1 l 1 nf 2 topc 0}
place $pmos inverter1 $xi1 $yp {w 1 l 0.5 nf 1 topc 0}
place $pmos inverter2 $xi2 $yp {w 2 l 0.5 nf 1 topc 0}

proc gate {x j nf pitch} {expr {$x + ($j - ($nf - 1) / 2.0) * $pitch}}

# tail: gates on nb, strips up into zone B
set pitch 4.29
rect m1 [expr {$xt - 3.5 * $pitch - 1.98}] [expr {$yt - 0.735}] [expr {$xt + 3.5 * $pitch + 1.98}] [expr {$yt - 0.505}]
for {set i 0} {$i <= 8} {incr i} {
    drop B [expr {$i % 2 ? "tail" : "GND"}] [expr {$xt + ($i - 4) * $pitch}] [expr {$yt + 0.5}]
}
foreach side {-1 1} {drop B GND [expr {$xt + $side * 17.83}] [expr {$yt + 1.2}]}

# input pair
set pitch 1.29
foreach i {0 1 2 3 4} net {a tail b tail a} {
    drop B $net [expr {$xpair + ($i - 2) * $pitch}] [expr {$yn - 1.0}]
}
foreach j {0 3} {drop C fb [gate $xpair $j 4 $pitch] [expr {$yn + 1.12}]}
rect m1 [expr {$xpair - 1.125}] [expr {$yn + 1.005}] [expr {$xpair + 1.125}] [expr {$yn + 1.235}]
drop C vref $xpair [expr {$yn + 1.12}]
foreach side {-1 1} {drop B GND [expr {$xpair + $side * 3.25}] [expr {$yn - 1.2}]}

# n mirror and inverters
rect m1 [expr {$xmn - 1.125}] [expr {$yn + 0.505}] [expr {$xmn + 1.125}] [expr {$yn + 0.735}]
drop C c1 $xmn [expr {$yn + 0.6}]
foreach i {-1 0 1} net {c1 GND c} {drop B $net [expr {$xmn + $i * 1.29}] [expr {$yn - 0.5}]}
# left ring side would land beside the tail's centre GND strip
drop B GND [expr {$xmn + 1.96}] [expr {$yn - 1.2}]
foreach i {-1 0 1} net {d GND cmp} {drop B $net [expr {$xni + $i * 0.79}] [expr {$yn - 0.5}]}
drop C c [expr {$xni - 0.395}] [expr {$yn + 0.6}]
drop C d [expr {$xni + 0.395}] [expr {$yn + 0.6}]
foreach side {-1 1} {drop B GND [expr {$xni + $side * 1.46}] [expr {$yn - 1.2}]}

# p devices: strips up into zone D, to VIN straight onto the rail; ring sides onto the rail
proc vin {x} {
    global yp rail
    rect m1 [expr {$x - 0.115}] [expr {$yp + 0.3}] [expr {$x + 0.115}] [expr {$rail + 0.5}]
}
foreach {x pitch nets half gates w} [list \
    $xl12 1.29 {a VIN b} 1.96 {a b} 2 \
    $xl34 1.29 {a VIN b} 1.96 {b a} 2.4 \
    $xmp 1.29 {c1 VIN c} 1.96 {a b} 1 \
    $xi1 0.79 {d VIN} 1.065 {c} 1 \
    $xi2 0.79 {cmp VIN} 1.065 {d} 2] {
    set n [llength $nets]
    for {set i 0} {$i < $n} {incr i} {
        set sx [expr {$x + ($i - ($n - 1) / 2.0) * $pitch}]
        set net [lindex $nets $i]
        if {$net eq "VIN"} {vin $sx} else {drop D $net $sx [expr {$yp + 0.3}]}
    }
    for {set j 0} {$j < $n - 1} {incr j} {
        drop C [lindex $gates $j] [gate $x $j [expr {$n - 1}] $pitch] [expr {$yp - $w / 2.0 - 0.14}]
    }
    foreach side {-1 1} {
        set sx [expr {$x + $side * $half}]
        rect m1 [expr {$sx - 0.115}] [expr {$yp + 1.2}] [expr {$sx + 0.115}] [expr {$rail + 0.5}]
    }
}

# m3 risers join a net's tracks across the zones, each near its net's terminals: the second stage runs on
# about 0.2 uA, so every fF on c and d shows in the delay
foreach {net x} {a -7.4 b -0.6 c1 1.0 c 3.6 d 6.4 cmp 8.2} {
    set ys {}
    foreach zone {B C D} {
        if {[info exists track($zone,$net)]} {
            reach $zone $net $x
            via2 $x $track($zone,$net)
            lappend ys $track($zone,$net)
        }
    }
    rect m3 [expr {$x - 0.2}] [expr {min(0, [lindex [lsort -real $ys] 0]) - 0.2}] [expr {$x + 0.2}] [expr {[lindex [lsort -real $ys] end] + 0.2}]
}

foreach key [array names span] {
    lassign [split $key ,] zone net
    lassign $span($key) lo hi
    set y $track($zone,$net)
    rect m2 [expr {$lo - 0.25}] [expr {$y - 0.15}] [expr {$hi + 0.25}] [expr {$y + 0.15}]
}
rect m1 -10.8 $rail 15.4 [expr {$rail + 1.0}]

# ports
set order 0
foreach {name layer x y} [list \
    VIN m1 0 [expr {$rail + 0.5}] \
    GND m2 -16.0 $track(B,GND) \
    fb m2 $xpair $track(C,fb) \
    vref m2 $xpair $track(C,vref) \
    nb m1 $xt [expr {$yt - 0.62}] \
    cmp m2 [expr {$xi2 - 0.395}] $track(D,cmp)] {
    box values [expr {round($x * 200) - 10}]i [expr {round($y * 200) - 10}]i [expr {round($x * 200) + 10}]i [expr {round($y * 200) + 10}]i
    label $name c $layer
    port $name make [incr order]
}

select top cell
writeall force
gds write comparator.gds
quit -noprompt
