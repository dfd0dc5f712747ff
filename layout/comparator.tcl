# comparator from the kit's MOS generators: magic -dnull -noconsole -rcfile sky130A.magicrc layout/comparator.tcl

file mkdir build/layout
cd build/layout
file delete -force comparator.mag
load comparator -silent
snap internal

set nmos sky130::sky130_fd_pr__nfet_g5v0d10v5
set pmos sky130::sky130_fd_pr__pfet_g5v0d10v5
set native sky130::sky130_fd_pr__nfet_05v0_nvt

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.15}] [expr {$x + 0.16}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# m2 tracks: each net has one track a zone; a connection widens its track to reach it
proc reach {zone net x} {
    global span
    if {![info exists span($zone,$net)]} {set span($zone,$net) [list $x $x]}
    lassign $span($zone,$net) lo hi
    set span($zone,$net) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
}

# m1 from a device terminal to its track, with a via there. Every m1 riser is kept, so that two of different
# nets that would touch are reported before the layout is written.
proc drop {zone net x y} {
    global track risers
    set t $track($zone,$net)
    rect m1 [expr {$x - 0.115}] [expr {min($y, $t)}] [expr {$x + 0.115}] [expr {max($y, $t)}]
    via1 $x $t
    reach $zone $net $x
    lappend risers [list $net $x [expr {min($y, $t) - 0.16}] [expr {max($y, $t) + 0.16}]]
}

# a terminal strip that must pass its own gate contacts: up to m2 inside the device, over the contacts, back to m1
proc hop {x y1 y2} {
    via1 $x $y1
    via1 $x $y2
    rect m2 [expr {$x - 0.16}] [expr {min($y1, $y2)}] [expr {$x + 0.16}] [expr {max($y1, $y2)}]
}

# diode connection: an end strip down or up to its own gate contact beside it (MC1, MN5, MP1, MP2)
proc tie {x xpad y1 y2} {
    rect m1 [expr {$x - 0.115}] [expr {min($y1, $y2)}] [expr {$x + 0.115}] [expr {max($y1, $y2)}]
    rect m1 [expr {min($x, $xpad) - 0.115}] [expr {$y2 - 0.115}] [expr {max($x, $xpad)}] [expr {$y2 + 0.115}]
}

# p devices: VIN strips and ring sides straight up onto the rail
proc vin {x y} {
    global rail
    rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$rail + 0.5}]
}
proc rings {x half} {
    global yp
    foreach side {-1 1} {vin [expr {$x + $side * $half}] $yp}
}

# a strip over its gate contacts: to m2 inside the device, then down on m2 to its own track when no other
# track lies between, else to m1 below the contacts
proc down {net x y1 y2 direct} {
    global track
    if {$direct} {
        via1 $x $y1
        rect m2 [expr {$x - 0.16}] $track(C,$net) [expr {$x + 0.16}] $y1
        via1 $x $track(C,$net)
        reach C $net $x
    } else {
        hop $x $y1 $y2
        drop C $net $x $y2
    }
}

proc place {gen name x y params} {
    box values 0 0 0 0
    magic::gencell $gen $name {*}$params guard 1 viagl 100 viagr 100
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {round($x * 200) - ($x2 - $x1) / 2}]i [expr {round($y * 200) - ($y2 - $y1) / 2}]i
    select clear
}

proc strip {x j n pitch} {expr {$x + ($j - $n / 2.0) * $pitch}}
proc gate {x j n pitch} {expr {$x + ($j - ($n - 1) / 2.0) * $pitch}}

# Zone B between the tail and the n row holds the bias side; zone C between the rows holds every signal net,
# each on one m2 track. a and b take the lowest tracks of zone C, where both rows reach them in a few um; d and
# cmp reuse those heights right of x = 9.5, where a and b have ended.
foreach {net y} {fb -2.3 vref -2.9 tail -3.5 GND -4.1} {set track(B,$net) $y}
foreach {net y} {b 2.3 a 2.9 c1 3.5 c 4.1 d 2.3 cmp 2.9} {set track(C,$net) $y}

# rows: the tail, then n devices, then p devices. The kit's models are binned on the finger width, so the
# loads keep their schematic widths (MP1-MP4 split in two fell into the next bin and lost the hysteresis); the
# pair's W 2 fingers stay within 4% of the schematic's hysteresis.
set yt -5.9
set yn 0
set yp 5.8
set rail 8.4
set xt 5.5
set xpair 0
set xclamp 5.81
set xlogic 11.41
set xl12 -2.435
set xl34 2.435
set xmp 7.305
set xpl 12.5

# tail: 9 units of W 1 L 4
place $nmos tail $xt $yt {w 1 l 4 nf 9 topc 0 botc 1}
# input pair, common centroid ABBA on shared tail strips: M1 (fb) outside, M2 (vref) inside
place $nmos pair $xpair $yn {w 2 l 1 nf 4 topc 0 botc 1}
# MC1 and MC2 on one a-b-a row of strips
place $native clamp $xclamp $yn {w 0.42 l 0.9 nf 2 topc 1 botc 0}
# MN5, 2 x MN6, 2 x MI2N and MI1N on one row of W 0.5 fingers
place $nmos logic $xlogic $yn {w 0.5 l 0.5 nf 6 topc 1 botc 0}
# loads: each pair mirrored about its shared VIN strip
place $pmos diodes $xl12 $yp {w 2 l 1 nf 2 topc 0 botc 1}
place $pmos cross $xl34 $yp {w 2.38 l 1 nf 2 topc 0 botc 1}
place $pmos copies $xmp $yp {w 1 l 1 nf 2 topc 0 botc 1}
# MI1P and 4 x MI2P
place $pmos plogic $xpl $yp {w 0.5 l 0.5 nf 5 topc 0 botc 1}

# tail: gates on nb, strips up into zone B
set pitch 4.29
rect m1 [expr {$xt - 4 * $pitch - 1.98}] [expr {$yt - 0.735}] [expr {$xt + 4 * $pitch + 1.98}] [expr {$yt - 0.505}]
for {set i 0} {$i <= 9} {incr i} {
    drop B [expr {$i % 2 ? "tail" : "GND"}] [strip $xt $i 9 $pitch] [expr {$yt + 0.4}]
}
foreach side {-1 1} {drop B GND [expr {$xt + $side * 19.975}] [expr {$yt + 1.0}]}

# input pair: drains straight up, tail strips over the gate contacts down
set pitch 1.29
foreach i {0 2 4} net {a b a} {drop C $net [strip $xpair $i 4 $pitch] [expr {$yn + 0.9}]}
foreach i {1 3} {
    set x [strip $xpair $i 4 $pitch]
    hop $x [expr {$yn - 0.55}] [expr {$yn - 1.6}]
    drop B tail $x [expr {$yn - 1.6}]
}
foreach j {0 3} {drop B fb [gate $xpair $j 4 $pitch] [expr {$yn - 1.12}]}
rect m1 [expr {$xpair - 1.125}] [expr {$yn - 1.235}] [expr {$xpair + 1.125}] [expr {$yn - 1.005}]
drop B vref $xpair [expr {$yn - 1.12}]
foreach side {-1 1} {drop B GND [expr {$xpair + $side * 3.25}] [expr {$yn - 1.2}]}

# clamps: strips a b a, gates a b; MC1 joined at the left end, the other strips over the gate contacts up
set pitch 1.19
set x [strip $xclamp 0 2 $pitch]
tie $x [gate $xclamp 0 2 $pitch] [expr {$yn + 0.05}] [expr {$yn + 0.33}]
drop C a $x [expr {$yn + 0.33}]
foreach i {1 2} net {b a} {
    set x [strip $xclamp $i 2 $pitch]
    hop $x [expr {$yn - 0.2}] [expr {$yn + 0.8}]
    drop C $net $x [expr {$yn + 0.8}]
}
drop C b [gate $xclamp 1 2 $pitch] [expr {$yn + 0.33}]
drop B GND [expr {$xclamp - 1.86}] [expr {$yn - 0.7}]

# n logic: strips c1 GND c GND cmp GND d, gates c1 c1 c1 d d c; MN5 joined at the left end
set pitch 0.79
set x [strip $xlogic 0 6 $pitch]
tie $x [gate $xlogic 0 6 $pitch] [expr {$yn + 0.05}] [expr {$yn + 0.37}]
drop C c1 $x [expr {$yn + 0.37}]
foreach i {2 4 6} net {c cmp d} {
    set x [strip $xlogic $i 6 $pitch]
    hop $x [expr {$yn - 0.2}] [expr {$yn + 0.85}]
    drop C $net $x [expr {$yn + 0.85}]
}
foreach i {1 3 5} {drop B GND [strip $xlogic $i 6 $pitch] [expr {$yn - 0.2}]}
rect m1 [expr {[gate $xlogic 0 6 $pitch] - 0.2}] [expr {$yn + 0.255}] [expr {[gate $xlogic 2 6 $pitch] + 0.2}] [expr {$yn + 0.485}]
rect m1 [expr {[gate $xlogic 3 6 $pitch] - 0.2}] [expr {$yn + 0.255}] [expr {[gate $xlogic 4 6 $pitch] + 0.2}] [expr {$yn + 0.485}]
drop C d [gate $xlogic 4 6 $pitch] [expr {$yn + 0.37}]
drop C c [gate $xlogic 5 6 $pitch] [expr {$yn + 0.37}]
drop B GND [expr {$xlogic + 3.04}] [expr {$yn - 0.7}]

# MP1, MP2: strips a VIN b, gates a b, each load joined to its own gate
set pitch 1.29
set ygate [expr {$yp - 1.14}]
foreach i {0 2} j {0 1} net {a b} {
    set x [strip $xl12 $i 2 $pitch]
    tie $x [gate $xl12 $j 2 $pitch] [expr {$yp - 0.7}] $ygate
    drop C $net $x $ygate
}
vin $xl12 [expr {$yp - 0.7}]
rings $xl12 1.96

# MP3, MP4: strips a VIN b, gates b a
set ygate [expr {$yp - 1.33}]
down a [strip $xl34 0 2 $pitch] [expr {$yp - 0.89}] 0 1
down b [strip $xl34 2 2 $pitch] [expr {$yp - 0.89}] [expr {$ygate - 0.55}] 0
foreach j {0 1} net {b a} {drop C $net [gate $xl34 $j 2 $pitch] $ygate}
vin $xl34 [expr {$yp - 0.89}]
rings $xl34 1.96

# MP5, MP6: strips c1 VIN c, gates a b
set ygate [expr {$yp - 0.64}]
down c [strip $xmp 2 2 $pitch] [expr {$yp - 0.2}] 0 1
down c1 [strip $xmp 0 2 $pitch] [expr {$yp - 0.2}] [expr {$ygate - 0.55}] 0
foreach j {0 1} net {a b} {drop C $net [gate $xmp $j 2 $pitch] $ygate}
vin $xmp [expr {$yp - 0.2}]
rings $xmp 1.96

# MI2P, MI1P: strips VIN cmp VIN cmp VIN d, gates d d d d c
set pitch 0.79
set ygate [expr {$yp - 0.39}]
foreach i {1 3 5} net {cmp cmp d} {
    down $net [strip $xpl $i 5 $pitch] [expr {$yp + 0.05}] [expr {$ygate - 0.55}] 0
}
foreach i {0 2 4} {vin [strip $xpl $i 5 $pitch] [expr {$yp + 0.05}]}
rect m1 [expr {[gate $xpl 0 5 $pitch] - 0.2}] [expr {$ygate - 0.115}] [expr {[gate $xpl 3 5 $pitch] + 0.2}] [expr {$ygate + 0.115}]
drop C d [gate $xpl 1 5 $pitch] $ygate
drop C c [gate $xpl 4 5 $pitch] $ygate
rings $xpl 2.645

foreach key [array names span] {
    lassign [split $key ,] zone net
    lassign $span($key) lo hi
    set y $track($zone,$net)
    rect m2 [expr {$lo - 0.25}] [expr {$y - 0.15}] [expr {$hi + 0.25}] [expr {$y + 0.15}]
}
rect m1 [expr {$xl12 - 2.2}] $rail [expr {$xpl + 2.9}] [expr {$rail + 1.0}]

# risers closer than the m1 spacing: of one net they are filled between, of two nets they stop the build
foreach r1 $risers {
    foreach r2 $risers {
        lassign $r1 n1 x1 lo1 hi1
        lassign $r2 n2 x2 lo2 hi2
        if {$x1 < $x2 && $x2 - $x1 < 0.39 && $lo1 < $hi2 && $lo2 < $hi1} {
            if {$n1 eq $n2} {
                rect m1 $x1 [expr {max($lo1, $lo2)}] $x2 [expr {min($hi1, $hi2)}]
            } else {
                puts "error: m1 risers of $n1 at $x1 and $n2 at $x2 would touch"
            }
        }
    }
}

# ports
set order 0
foreach {name layer x y} [list \
    VIN m1 $xpair [expr {$rail + 0.5}] \
    GND m2 [lindex $span(B,GND) 0] $track(B,GND) \
    fb m2 [lindex $span(B,fb) 0] $track(B,fb) \
    vref m2 $xpair $track(B,vref) \
    nb m1 $xt [expr {$yt - 0.62}] \
    cmp m2 [lindex $span(C,cmp) 1] $track(C,cmp)] {
    box values [expr {round($x * 200) - 10}]i [expr {round($y * 200) - 10}]i [expr {round($x * 200) + 10}]i [expr {round($y * 200) + 10}]i
    label $name c $layer
    port $name make [incr order]
}

select top cell
writeall force
gds write comparator.gds
quit -noprompt
