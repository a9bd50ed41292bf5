proc um {value} { return [format "%.3fum" [expr {round($value * 200) / 200.0}]] }

proc rect {type x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $type
}

# cuts from metal1 up to the last layer named, 0.4 um square
proc stack {x y layers} {
    foreach layer $layers { rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }
}

proc ring {type x1 y1 x2 y2 width} {
    rect $type [expr {$x1 - $width}] [expr {$y1 - $width}] $x2 $y1
    rect $type $x2 [expr {$y1 - $width}] [expr {$x2 + $width}] $y2
    rect $type $x1 $y2 [expr {$x2 + $width}] [expr {$y2 + $width}]
    rect $type [expr {$x1 - $width}] $y1 $x1 [expr {$y2 + $width}]
}

# a tap ring 1 um wide outside the box, its contacts 0.2 um in from the edges
proc tapring {diffusion contact x1 y1 x2 y2} {
    ring $diffusion $x1 $y1 $x2 $y2 1.0
    ring $contact [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}] 0.6
}

proc pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# place a cell with its lower left corner at x y, as Magic sees that corner
proc put {cell x y {orientation 0}} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell $orientation
}

# KIT CELLS
# The kit's own npn13G2 passes the DRC deck; Magic's generator does not.
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load frontend -silent
box 0 0 0 0
# Each generated cell is kept as a definition; its first instance is removed.
foreach {name device parameters} {
    unit sg13_hv_pmos {w 20 l 30 nf 1 m 1 guard 0 doports 0}
    cascode sg13_hv_pmos {w 10 l 2 nf 1 m 1 guard 0 doports 0}
    segment rppd {w 3 l 126.4 m 1 nx 1 bar 0 guard 0 doports 0}
} {
    set instance [magic::gencell_create $device sg13g2 $parameters]
    set $name [instance list celldef $instance]
    select cell $instance
    delete
}

# FLOORPLAN
# Magic's box of a cell leaves out the implants, so the npn13G2 is placed by its corner at
# (-3.28, -3.26) from its origin and the rppd by its poly at (-1.5, -63.63).
set npnx 10.0;  set npny 82.2;  set npnpitchx 6.7;  set npnpitchy 7.11
set resx 92.0;  set resy 100.0; set respitch 4.0
set unitx 20.0; set unity 216.0; set unitpitch 23.0

# NPN ARRAY
# Rows 1 to 4 and columns 1 to 8 hold the two sides, each row four of each, mirrored
# about both centre lines; the outer ring is dummies with every pin on VSS.
set rows {DDDDDDDDDD DABBAABBAD DBAABBAABD DBAABBAABD DABBAABBAD DDDDDDDDDD}
set last [expr {$npnx + 9 * $npnpitchx}]
set spinea [expr {$npnx - 8.5}]
set spineb [expr {$last + 8.5}]
for {set row 0} {$row < 6} {incr row} {
    set y [expr {$npny + $row * $npnpitchy}]
    set ends {}
    for {set column 0} {$column < 10} {incr column} {
        set x [expr {$npnx + $column * $npnpitchx}]
        put npn13G2 [expr {$x - 3.28}] [expr {$y - 3.26}]
        set side [string index [lindex $rows $row] $column]
        if {$side eq "D"} {
            rect m1 [expr {$x - 0.3}] [expr {$y + 0.7}] [expr {$x + 0.3}] [expr {$y + 1.05}]
            rect m1 [expr {$x - 0.3}] [expr {$y - 1.05}] [expr {$x + 0.3}] [expr {$y - 0.75}]
            continue
        }
        # collector and base strapped on the left, lifted to the side's line
        set tap [expr {$side eq "A" ? 2.3 : -2.3}]
        rect m1 [expr {$x - 1.9}] [expr {$y + 1.01}] [expr {$x - 0.9}] [expr {$y + 1.25}]
        rect m1 [expr {$x - 1.9}] [expr {$y - 1.26}] [expr {$x - 0.95}] [expr {$y - 1.02}]
        if {$side eq "A"} {
            rect m1 [expr {$x - 1.9}] [expr {$y - 1.26}] [expr {$x - 1.5}] [expr {$y + 2.6}]
        } else {
            rect m1 [expr {$x - 1.9}] [expr {$y - 2.6}] [expr {$x - 1.5}] [expr {$y + 1.25}]
        }
        stack [expr {$x - 1.7}] [expr {$y + $tap}] {via1 via2}
        dict lappend ends $side $x
    }
    # emitters on a VSS rail per row
    rect m2 [expr {$npnx - 5.55}] [expr {$y - 0.4}] [expr {$last + 5.55}] [expr {$y + 0.4}]
    foreach x [list [expr {$npnx - 5.05}] [expr {$last + 5.05}]] { stack $x $y via1 }
    if {[dict exists $ends A]} {
        rect m3 [expr {$spinea - 0.3}] [expr {$y + 2.05}] [expr {[lindex [dict get $ends A] end] - 1.4}] [expr {$y + 2.55}]
        stack $spinea [expr {$y + 2.3}] via3
        rect m3 [expr {[lindex [dict get $ends B] 0] - 2.0}] [expr {$y - 2.55}] [expr {$spineb + 0.3}] [expr {$y - 2.05}]
        stack $spineb [expr {$y - 2.3}] via3
    }
}
tapring psd psc [expr {$npnx - 4.55}] [expr {$npny - 4.53}] [expr {$last + 4.55}] [expr {$npny + 5 * $npnpitchy + 4.98}]

# RESISTORS
# R_A, R_B and R_BE interleaved between two dummies at each end. Segment k of a string
# has its lower node at the bottom when k is odd, so each joint is a line above or below.
set order DDEBAEEEBAEEEEABEEEEABEEEABEDD
set strings {A {SA RA1 RA2 RA3 RA4 TA} B {SB RB1 RB2 RB3 RB4 TB}
             E {RBE RE1 RE2 RE3 RE4 RE5 RE6 RE7 RE8 RE9 RE10 RE11 RE12 RE13 RE14 RE15 VSS}}
set count {A 0 B 0 E 0}
set nets(top) {}
set nets(bottom) {}
for {set n 0} {$n < [string length $order]} {incr n} {
    set x [expr {$resx + $n * $respitch}]
    put $segment [expr {$x - 1.5}] [expr {$resy - 63.63}]
    set kind [string index $order $n]
    if {$kind eq "D"} {
        set low VSS; set high VSS
    } else {
        dict incr count $kind
        set k [dict get $count $kind]
        set low [lindex [dict get $strings $kind] [expr {$k - 1}]]
        set high [lindex [dict get $strings $kind] $k]
        if {$k % 2 == 0} { lassign [list $high $low] low high }
    }
    foreach side {top bottom} net [list $high $low] {
        if {$net ni $nets($side)} { lappend nets($side) $net }
        lappend heads($side,$net) $x
    }
}
set resend [expr {$resx + ([string length $order] - 1) * $respitch}]
set edge [expr {$spinea - 4.0}]
foreach side {top bottom} sign {1 -1} {
    set t 0
    foreach net $nets($side) {
        set places $heads($side,$net)
        set y [expr {$resy + $sign * (65.0 + $t)}]
        set from [expr {[lindex $places 0] - 0.5}]
        set to [expr {[lindex $places end] + 0.5}]
        foreach x $places {
            rect m2 [expr {$x - 0.3}] [expr {$resy + $sign * 63.3}] [expr {$x + 0.3}] [expr {$y + $sign * 0.3}]
            stack $x $y via2
        }
        switch $net {
            TA  { set from [expr {$spinea - 0.3}]; rect m4 [expr {$spinea - 0.3}] [expr {$npny + $npnpitchy + 2.0}] [expr {$spinea + 0.3}] [expr {$y + 0.3}]; stack $spinea $y via3 }
            TB  { set from [expr {$spineb - 0.3}]; rect m4 [expr {$spineb - 0.3}] [expr {$npny + $npnpitchy - 2.6}] [expr {$spineb + 0.3}] [expr {$y + 0.3}]; stack $spineb $y via3 }
            VSS { set from [expr {$edge - 0.8}]; set to [expr {$resend + 6.8}]; stack [expr {$edge - 0.5}] $y {via1 via2}; stack [expr {$resend + 6.5}] $y {via1 via2} }
        }
        rect m3 $from [expr {$y - 0.25}] $to [expr {$y + 0.25}]
        set lines($net) [list $from $y]
        incr t
    }
    set reach($side) [expr {$resy + $sign * (65.0 + $t)}]
}

# substrate ring round the lower half, tied to the npn array's ring
tapring psd psc $edge [expr {$reach(bottom) - 1.0}] [expr {$resend + 6.0}] [expr {$reach(top) + 1.0}]
rect m1 [expr {$edge - 0.8}] [expr {$npny - 1.0}] [expr {$npnx - 4.75}] [expr {$npny + 1.0}]

# UNIT SOURCES AND CASCODES
# Thirteen units in a row, ONE at the centre, each cascode straight above its unit.
# Units and cascodes are turned so that the drain is on top and the gate on the right.
set row DEECEEOEECEED
set outputs {E {EIGHT 23.0} O {ONE 24.5} C {COPY 26.0}}
set left [expr {$unitx - 12.0}]
set right [expr {$unitx + 12 * $unitpitch + 12.0}]
for {set n 0} {$n < 13} {incr n} {
    set x [expr {$unitx + $n * $unitpitch}]
    set y $unity
    set cy [expr {$y + 19.0}]
    put $unit [expr {$x - 10.62}] [expr {$y - 15.96}] 90
    put $cascode [expr {$x - 5.62}] [expr {$cy - 1.96}] 90
    rect m1 [expr {$x - 8.0}] [expr {$y - 17.0}] [expr {$x + 8.0}] [expr {$y - 15.1}]
    rect m1 [expr {$x - 3.0}] [expr {$y + 15.1}] [expr {$x + 3.0}] [expr {$cy - 1.25}]
    # well ties between units, since no P+ may lie 20 um or more from one
    if {$n < 12} {
        rect nsd [expr {$x + 11.0}] [expr {$y - 18.0}] [expr {$x + 12.0}] [expr {$y + 15.0}]
        rect nsc [expr {$x + 11.2}] [expr {$y - 17.8}] [expr {$x + 11.8}] [expr {$y + 14.8}]
        rect m1 [expr {$x + 11.2}] [expr {$y - 19.0}] [expr {$x + 11.8}] [expr {$y - 17.0}]
    }
    set kind [string index $row $n]
    # benches probe these drains by their schematic names
    if {[dict exists {1 N1 3 N10 6 N9} $n]} {
        set probe [dict get {1 N1 3 N10 6 N9} $n]
        box [um [expr {$x - 1.0}]] [um [expr {$y + 16.0}]] [um [expr {$x + 1.0}]] [um [expr {$y + 16.5}]]
        label $probe c metal1
    }
    if {$kind eq "D"} {
        # gate, drain and source on VDD, cascode too
        rect m1 [expr {$x + 9.5}] [expr {$y - 15.34}] [expr {$x + 10.325}] [expr {$y - 14.5}]
        rect m1 [expr {$x + 9.5}] [expr {$y + 14.5}] [expr {$x + 10.325}] [expr {$y + 15.34}]
        rect m1 [expr {$x + 4.5}] [expr {$cy + 0.9}] [expr {$x + 5.325}] [expr {$cy + 1.34}]
        rect m1 [expr {$x + 4.5}] [expr {$cy - 1.34}] [expr {$x + 5.325}] [expr {$cy - 0.9}]
        continue
    }
    rect m2 [expr {$x + 9.97}] [expr {$y - 0.3}] [expr {$x + 10.47}] [expr {$y + 0.3}]
    stack [expr {$x + 10.22}] $y via2
    rect m2 [expr {$x + 4.97}] [expr {$cy - 0.3}] [expr {$x + 5.47}] [expr {$cy + 0.3}]
    stack [expr {$x + 5.22}] $cy via2
    set track [expr {$y + [lindex [dict get $outputs $kind] 1]}]
    rect m1 [expr {$x - 2.3}] [expr {$cy + 1.1}] [expr {$x - 1.7}] [expr {$track + 0.3}]
    stack [expr {$x - 2.0}] $track {via1 via2}
}
rect m1 [expr {$left - 0.8}] [expr {$unity - 19.0}] [expr {$right + 0.8}] [expr {$unity - 17.0}]
rect m3 $left [expr {$unity - 0.3}] $right [expr {$unity + 0.3}]
rect m3 $left [expr {$unity + 18.7}] $right [expr {$unity + 19.3}]
dict for {kind output} $outputs {
    set track [expr {$unity + [lindex $output 1]}]
    rect m3 $left [expr {$track - 0.25}] $right [expr {$track + 0.25}]
    set lines([lindex $output 0]) [list $left $track]
}
tapring nsd nsc $left [expr {$unity - 20.0}] $right [expr {$unity + 27.5}]
rect nwell [expr {$left - 2.0}] [expr {$unity - 21.8}] [expr {$right + 2.0}] [expr {$unity + 29.3}]

# PORTS
proc port_on {name layer x y} { pin $name $layer $x [expr {$y - 0.25}] [expr {$x + 2.0}] [expr {$y + 0.25}] }
foreach name {SA SB RBE TA TB EIGHT ONE COPY} {
    lassign $lines($name) x y
    port_on $name metal3 $x $y
}
port_on PG metal3 $left $unity
port_on PC metal3 $left [expr {$unity + 19.0}]
port_on VDD metal1 $left [expr {$unity - 18.0}]
pin VSS metal1 [expr {$edge - 0.8}] [expr {$npny - 1.0}] [expr {$edge + 1.0}] [expr {$npny + 1.0}]

select top cell
file mkdir build/layout
gds write build/layout/frontend.magic.gds
puts "FEEDBACK [feedback count]"
for {set n 0} {$n < [feedback count]} {incr n} { feedback find $n; puts "FB [box values] [feedback why]" }
quit -noprompt
