namespace eval core {
    variable block_box {}
    variable bus {}
    variable claims {}
    variable tracks {}
    variable track_x {}
}

# INTERLEAVING
# Orders the fingers of several resistors or units so that each name is
# spread evenly along a row: every step places the name that is furthest
# behind its share.
proc core::spread {counts} {
    set total 0
    foreach {name count} $counts {incr total $count}
    set placed [dict create]
    foreach {name count} $counts {dict set placed $name 0}
    set order {}
    for {set step 1} {$step <= $total} {incr step} {
        set best ""
        set bestlag -1e9
        foreach {name count} $counts {
            set lag [expr {double($count) * $step / $total - [dict get $placed $name]}]
            if {[dict get $placed $name] < $count && $lag > $bestlag + 1e-9} {
                set best $name
                set bestlag $lag
            }
        }
        lappend order $best
        dict incr placed $best
    }
    return $order
}

# BUSES
# A met2 bus is recorded per net so that later wiring can drop onto it.
proc core::bus {net y x0 x1 {width 600}} {
    variable bus
    pw::wire metal2 $width $x0 $y $x1 $y
    dict lappend bus $net [list $y $x0 $x1]
}

proc core::on_bus {net x} {
    variable bus
    foreach segment [dict get $bus $net] {
        lassign $segment y x0 x1
        if {$x >= $x0 && $x <= $x1} {return $y}
    }
    error "core::on_bus: no $net bus passes x = $x"
}

# A met1 stub from a resistor pad to a met2 track or bus at y.
proc core::stub {pad y} {
    set x [pw::cx $pad]
    pw::wire metal1 300 $x [pw::cy $pad] $x $y
    pw::via $x $y m1 m2
}

# RESISTOR ROWS
# Draws the fingers named in `pattern` (D for a dummy) side by side, links
# each resistor's fingers in series on a met2 track of its own above and
# below the row, and takes both ends to met2 buses. `ends` gives each
# resistor's first and last nets (the last end is at the top for an odd
# number of fingers and at the bottom for an even one), `lengths` each finger's body
# length in um, and `top`/`bottom` the buses outside the tracks, inner one
# first. The buses reach at least to x = reach. Returns the row's extent
# x0 y0 x1 y1.
proc core::resistor_row {row x0 y0 w pattern lengths ends top bottom {reach 0}} {
    set pitch [expr {round($w * 1000) + 480}]
    set names {}
    foreach name $pattern {
        if {$name ne "D" && [lsearch $names $name] < 0} {lappend names $name}
    }
    set lmax 0
    dict for {name l} $lengths {set lmax [expr {max($lmax, round($l * 1000))}]}
    set ytop [expr {$y0 + $lmax + 4160}]
    set dummy [dict get $lengths [lindex $names 0]]

    # fingers
    set fingers [dict create]
    set index 0
    foreach name $pattern {
        set x [expr {$x0 + $index * $pitch}]
        set l [expr {$name eq "D" ? $dummy : [dict get $lengths $name]}]
        set finger [lindex [pw::res ${row}$index $x $y0 $w $l 1] 0]
        dict lappend fingers $name $finger
        incr index
    }
    set x1 [expr {$x0 + $index * $pitch - 480}]

    # series links, resistor k on track k at each side
    set track_top [expr {$ytop + 800}]
    set track_bottom [expr {$y0 - 800}]
    set k 0
    foreach name $names {
        set list [dict get $fingers $name]
        set n [llength $list]
        set yt [expr {$track_top + $k * 1000}]
        set yb [expr {$track_bottom - $k * 1000}]
        for {set i 0} {$i < $n - 1} {incr i} {
            set a [lindex $list $i]
            set b [lindex $list [expr {$i + 1}]]
            if {$i % 2 == 0} {
                core::stub [lindex $a 1] $yt
                core::stub [lindex $b 1] $yt
                pw::wire metal2 400 [pw::cx [lindex $a 1]] $yt [pw::cx [lindex $b 1]] $yt
            } else {
                core::stub [lindex $a 0] $yb
                core::stub [lindex $b 0] $yb
                pw::wire metal2 400 [pw::cx [lindex $a 0]] $yb [pw::cx [lindex $b 0]] $yb
            }
        }
        incr k
    }

    # buses outside the tracks
    set busx0 [expr {$x0 - 2000}]
    set busx1 [expr {max($x1 + 2000, $reach)}]
    set ybus [dict create]
    set j 0
    foreach net $top {
        dict set ybus top $net [expr {$track_top + $k * 1000 + 600 + $j * 1600}]
        core::bus $net [dict get $ybus top $net] $busx0 $busx1
        incr j
    }
    set j 0
    foreach net $bottom {
        dict set ybus bottom $net [expr {$track_bottom - $k * 1000 - 600 - $j * 1600}]
        core::bus $net [dict get $ybus bottom $net] $busx0 $busx1
        incr j
    }

    # ends
    foreach name $names {
        set list [dict get $fingers $name]
        lassign [dict get $ends $name] low high
        core::stub [lindex [lindex $list 0] 0] [dict get $ybus bottom $low]
        if {[llength $list] % 2} {
            core::stub [lindex [lindex $list end] 1] [dict get $ybus top $high]
        } else {
            core::stub [lindex [lindex $list end] 0] [dict get $ybus bottom $high]
        }
    }
    if {[dict exists $fingers D]} {
        foreach finger [dict get $fingers D] {
            core::stub [lindex $finger 0] [dict get $ybus bottom VSS]
            core::stub [lindex $finger 1] [dict get $ybus top VSS]
        }
    }
    set ylow [expr {$track_bottom - $k * 1000 - 600 - ([llength $bottom] - 1) * 1600 - 300}]
    set yhigh [expr {$track_top + $k * 1000 + 600 + ([llength $top] - 1) * 1600 + 300}]
    return [list $busx0 $ylow $busx1 $yhigh]
}

# TRANSISTORS WITH THEIR TAPS
# A pfet in a well of its own with an ntap strip below it, or an nfet with
# a ptap strip below it. With body "source" the tap is joined to the even
# strips; otherwise the tap is returned for a bus. The tap lies in the
# bottom 1.4 um, and the device above it.
proc core::fet {name type x y w l nf body} {
    set device [pw::mos $name $type $x [expr {$y + 1400}] $w $l $nf]
    set width [dict get $device width]
    set pfet [string match pfet* $type]
    if {$pfet} {
        pw::rect nwell $x $y [expr {$x + $width}] [expr {$y + 1400}]
        set tap [list [expr {$x + 300}] [expr {$y + 350}] [expr {$x + $width - 300}] [expr {$y + 850}]]
        pw::tap n {*}$tap
    } else {
        set tap [list $x [expr {$y + 300}] [expr {$x + $width}] [expr {$y + 800}]]
        pw::tap p {*}$tap
    }
    if {$body eq "source"} {
        set k 0
        foreach strip [dict get $device sd] {
            if {$k % 2 == 0} {
                pw::wire metal1 230 [pw::cx $strip] [pw::cy $tap] [pw::cx $strip] [lindex $strip 1]
            }
            incr k
        }
    }
    dict set device tap $tap
    dict set device top [expr {$y + 1400 + [dict get $device height]}]
    return $device
}

# Joins a device's even strips (which = 0) or odd strips (which = 1) with
# a met2 line at y, and returns the line.
proc core::join {device which y} {
    set xs {}
    set k 0
    foreach strip [dict get $device sd] {
        if {$k % 2 == $which} {
            pw::via [pw::cx $strip] $y m1 m2
            lappend xs [pw::cx $strip]
        }
        incr k
    }
    set x0 [tcl::mathfunc::min {*}$xs]
    set x1 [tcl::mathfunc::max {*}$xs]
    pw::wire metal2 400 $x0 $y $x1 $y
    return [list $x0 $y $x1]
}

# A via on a gate strip, raised 100 nm so that its pad clears the source
# and drain strips. Returns its y.
proc core::gate_via {device {x ""}} {
    set gate [dict get $device gate]
    if {$x eq ""} {set x [pw::cx $gate]}
    set y [expr {[pw::cy $gate] + 100}]
    pw::via $x $y m1 m2
    return $y
}

# CHANNEL
# Nets that join groups run on met2 tracks of a channel above the devices.
# Every met3 line is claimed, so that two of them can never touch.
proc core::clash {x y0 y1 net} {
    variable claims
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    foreach claim $claims {
        lassign $claim cx c0 c1 cnet
        if {$net ne "" && $net eq $cnet} continue
        if {abs($cx - $x) < 700 && $y0 < $c1 + 700 && $y1 > $c0 - 700} {
            return "met3 at x = $x from $y0 to $y1 meets the one at x = $cx from $c0 to $c1"
        }
    }
    return ""
}

proc core::claim {x y0 y1 {net ""}} {
    variable claims
    set clash [core::clash $x $y0 $y1 $net]
    if {$clash ne ""} {error "core::claim: $clash"}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    lappend claims [list $x $y0 $y1 $net]
}

proc core::track {net} {
    variable tracks
    return [dict get $tracks $net]
}

# A met3 line from a met2 point (x, y) up or down to the net's track.
# Also drops onto every bus of the same net that the line crosses.
proc core::to_channel {net x y {from m2}} {
    variable bus
    variable track_x
    set yt [core::track $net]
    core::claim $x $y $yt $net
    dict lappend track_x $net $x
    if {$from ne "m3"} {pw::via $x $y $from m3}
    pw::via $x $yt m2 m3
    pw::wire metal3 400 $x $y $x $yt
    if {[dict exists $bus $net]} {
        foreach segment [dict get $bus $net] {
            lassign $segment yb x0 x1
            if {$x >= $x0 && $x <= $x1 && $yb > $y && $yb < $yt} {pw::via $x $yb m2 m3}
        }
    }
}

# A met4 line from a block's pin (met3 at x, y) down to the net's track,
# clear of the met3 lines that rise from the devices.
# Where a met3 line passes the track, the via moves along it on met4.
proc core::drop {net x y} {
    set yt [core::track $net]
    pw::via $x $y m3 m4
    pw::wire metal4 400 $x $y $x $yt
    foreach shift {0 800 -800 1600 -1600 2400 -2400 3200 -3200} {
        if {[core::clash [expr {$x + $shift}] $yt $yt $net] eq ""} break
    }
    set xv [expr {$x + $shift}]
    core::claim $xv $yt $yt $net
    variable track_x
    dict lappend track_x $net $xv
    pw::wire metal4 400 $x $yt $xv $yt
    pw::via $xv $yt m2 m4
}

# The lowest bus of a net that passes x between ylow and yhigh.
proc core::lowest {net x ylow yhigh} {
    variable bus
    set best ""
    foreach segment [dict get $bus $net] {
        lassign $segment yb x0 x1
        if {$x >= $x0 && $x <= $x1 && $yb >= $ylow && $yb <= $yhigh && ($best eq "" || $yb < $best)} {
            set best $yb
        }
    }
    if {$best eq ""} {error "core::lowest: no $net bus at x = $x"}
    return $best
}

# A met3 line from one met2 point to another, with its vias.
proc core::riser {x y0 y1} {
    core::claim $x $y0 $y1
    pw::via $x $y0 m2 m3
    pw::via $x $y1 m2 m3
    pw::wire metal3 400 $x $y0 $x $y1
}

# BLOCKS
# Each block's script draws its cell and records its pins; the core places
# it upside down above the channel, so that its pins face the tracks, and
# drops each pin to its track on met4.
set here [file dirname [info script]]
foreach block {papwake_bias papwake_amp papwake_trim} {
    source [file join $here $block.tcl]
    select top cell
    dict set core::block_box $block [lmap v [box values] {expr {$v * 5}}]
}

proc core::place_block {block name x y nets} {
    variable block_box
    lassign [dict get $block_box $block] bx0 by0 bx1 by1
    pw::area $x $y $x $y
    getcell $block
    upsidedown
    identify $name
    foreach pin [dict get $pw::pins $block] {
        lassign $pin port layer px0 py0 px1 py1
        set net [expr {[dict exists $nets $port] ? [dict get $nets $port] : $port}]
        set xp [expr {$x + ($px0 + $px1) / 2 - $bx0}]
        set yp [expr {$y + $by1 - $py1 + 500}]
        core::drop $net $xp $yp
    }
    return [list $x $y [expr {$x + $bx1 - $bx0}] [expr {$y + $by1 - $by0}]]
}

# CELL
load papwake_core -silent
drc off

# DIVIDER ROW
# Each resistor is drawn as equal fingers in series, about one finger for
# every 160 um, so that the heads add the same share to every resistor and
# their ratios hold.
set lengths {R2AA 158.565 R2AB 158.565 R2BA 153.015 R2BB 153.015}
set pattern [concat D [core::spread {R2BA 19 R2AA 15 R2AB 15 R2BB 19}] D]
set ends {R2AA {A TA} R2AB {B TB} R2BA {VSS TA} R2BB {VSS TB}}
set divider [core::resistor_row rd 4000 12000 5.73 $pattern $lengths $ends {TA TB VSS} {A B VSS}]

# CORE ROW
set lengths {R4 165.325 R5A 175.07 R5B 175.07 R1 153.435}
set pattern [concat D [core::spread {R5A 5 R4 11 R1 2 R5B 5}] D]
set ends {R4 {VSS VREF} R5A {A E3} R5B {B E3} R1 {B E2}}
set ybase [expr {[lindex $divider 3] + 19000}]
set corerow [core::resistor_row rc 4000 $ybase 2.85 $pattern $lengths $ends {E3 VREF VSS} {A B E2 VSS}]

# DEGENERATION ROW
set lengths {RSQ 165.45}
set counts {}
foreach mirror {A B O} {
    foreach unit {1 2 3 4} {
        dict set lengths RS$mirror$unit 142.275
        lappend counts RS$mirror$unit 7
    }
}
lappend counts RSQ 1
set pattern [concat D [core::spread $counts] D]
set ends {RSQ {VDDA SQ}}
set topnets {}
foreach mirror {A B O} {
    foreach unit {1 2 3 4} {
        dict set ends RS$mirror$unit [list VDDA S$mirror$unit]
        lappend topnets S$mirror$unit
    }
}
set xdeg [expr {[lindex $corerow 2] + 12000}]
set degrow [core::resistor_row rs $xdeg $ybase 1.41 $pattern $lengths $ends [concat $topnets SQ VSS] {VDDA VSS} \
    [expr {$xdeg + 3000 + 13 * 19500}]]

# PNP ARRAY
# Q1's unit in the middle of the eight Q2 units, the four Q3 units at the
# corners of that block and dummies round it, on a 7.1 um pitch so that
# the units' tap rings and implants keep their spacing. Four met2 lines cross every row of
# units, one per emitter net, and each emitter drops onto its own.
set pnprows {
    {D D   D   D   D   D   D}
    {D QC1 QB1 QB2 QB3 QC2 D}
    {D D   QB4 QA  QB5 D   D}
    {D QC3 QB6 QB7 QB8 QC4 D}
    {D D   D   D   D   D   D}
}
set emitter_net {QA A QB1 E2 QB2 E2 QB3 E2 QB4 E2 QB5 E2 QB6 E2 QB7 E2 QB8 E2 QC1 E3 QC2 E3 QC3 E3 QC4 E3 D VSS}
set emitter_line {VSS 2050 E2 2850 E3 3650 A 4450}
set xpnp [expr {[lindex $degrow 2] + 8000}]
set pnp_pitch 7100
set ypnp [expr {$ybase + 20000}]
set pnpwidth [expr {7 * $pnp_pitch - 400}]
set dummy 0
for {set row 0} {$row < 5} {incr row} {
    set y [expr {$ypnp + $row * $pnp_pitch}]
    for {set col 0} {$col < 7} {incr col} {
        set x [expr {$xpnp + $col * $pnp_pitch}]
        set name [lindex $pnprows $row $col]
        if {$name eq "D"} {set name QD[incr dummy]}
        set emitter [pw::pnp $name $x $y]
        set net [dict get $emitter_net [string trimright [regsub {^QD.*} $name D] ""]]
        pw::via [pw::cx $emitter] [expr {$y + [dict get $emitter_line $net]}] m1 m2
        # base ring to the collector ring, which is the substrate tap
        pw::rect locali [expr {$x + 130}] [expr {$y + 3200}] [expr {$x + 1300}] [expr {$y + 3500}]
    }
    dict for {net dy} $emitter_line {
        pw::wire metal2 400 [expr {$xpnp - 3000}] [expr {$y + $dy}] [expr {$xpnp + $pnpwidth + 6500}] [expr {$y + $dy}]
    }
}
set emitter_x [expr {$xpnp + $pnpwidth + 1500}]
foreach net {VSS E2 E3 A} {
    for {set row 0} {$row < 5} {incr row} {
        pw::via $emitter_x [expr {$ypnp + $row * $pnp_pitch + [dict get $emitter_line $net]}] m2 m3
    }
    pw::wire metal3 400 $emitter_x [expr {$ypnp + [dict get $emitter_line $net]}] $emitter_x [expr {$ypnp + 4 * $pnp_pitch + [dict get $emitter_line $net]}]
    dict set pnp_spine $net $emitter_x
    incr emitter_x 1500
}

# guard ring, tied to the dummies' VSS line
set ring [list [expr {$xpnp - 4500}] [expr {$ypnp - 2000}] [expr {$emitter_x + 500}] [expr {$ypnp + 5 * $pnp_pitch + 1600}]]
pw::ring p {*}$ring
set x [dict get $pnp_spine VSS]
set y [expr {[lindex $ring 1] + 250}]
pw::via $x $y m1 m3
pw::wire metal3 400 $x $y $x [expr {$ypnp + [dict get $emitter_line VSS]}]
core::claim $x $y [expr {$ypnp + 4 * $pnp_pitch + [dict get $emitter_line VSS]}] VSS

# CORE MIRRORS
# Twelve 40/4 units in one row, A B O O B A A B O O B A, so that the three
# mirrors share one centroid. Each unit sits in its own well tied to its
# source, which a met3 line takes down to its degeneration resistor.
set ymirror [expr {[lindex $degrow 3] + 3000}]
set xmirror [expr {[lindex $degrow 0] + 3000}]
set mirror_pitch 19500
set order {A B O O B A A B O O B A}
set drain_line {A 4400 B 6400 O 8400}
set used {A 0 B 0 O 0}
set index 0
foreach mirror $order {
    dict incr used $mirror
    set unit [dict get $used $mirror]
    set name [expr {$unit == 1 ? "M$mirror" : "M$mirror$unit"}]
    set x [expr {$xmirror + $index * $mirror_pitch}]
    set device [core::fet $name pfet_01v8 $x $ymirror 10 4 4 source]
    set source [core::join $device 0 [expr {$ymirror + 1400 + 1300}]]
    core::riser [lindex $source 0] [lindex $source 1] [core::on_bus S$mirror$unit [lindex $source 0]]
    set k 0
    foreach strip [dict get $device sd] {
        if {$k % 2} {pw::via [pw::cx $strip] [expr {$ymirror + 1400 + [dict get $drain_line $mirror]}] m1 m2}
        incr k
    }
    set ygate [core::gate_via $device]
    set mirror_top [dict get $device top]
    incr index
}

# Q3's mirror and its degeneration, at the end of the row
set x [expr {$xmirror + $index * $mirror_pitch}]
set mq [core::fet MQ pfet_01v8 $x $ymirror 13.025 1 4 source]
set source [core::join $mq 0 [expr {$ymirror + 1400 + 1300}]]
core::riser [lindex $source 0] [lindex $source 1] [core::on_bus SQ [lindex $source 0]]
set mq_drain [core::join $mq 1 [expr {$ymirror + 1400 + 9400}]]
set mirror_x1 [expr {$x + [dict get $mq width]}]

# drain and gate lines along the row
dict for {mirror dy} $drain_line {
    pw::wire metal2 400 $xmirror [expr {$ymirror + 1400 + $dy}] [expr {$xmirror + 12 * $mirror_pitch}] [expr {$ymirror + 1400 + $dy}]
}
set xq [pw::cx [dict get $mq gate]]
pw::wire metal2 400 $xmirror $ygate $xq $ygate
pw::wire metal2 400 $xq $ygate $xq [core::gate_via $mq]
set mirror_gate [list $xmirror $ygate]

# CASCODES
# One well on VDDA. The sources take the mirror drains through met3
# risers; MQC stands over MQ so that one riser reaches both.
set ycas [expr {$ymirror + 18000}]
set cascodes {MAC A 10 10 MBC B 10 10 MOC O 10 10}
set x [expr {$xmirror + 20000}]
set cas_gate {}
foreach {name mirror w nf} $cascodes {
    set device [core::fet $name pfet_01v8_lvt $x $ycas $w 1 $nf VDDA]
    set source [core::join $device 0 [expr {$ycas + 1400 + 1500}]]
    set xr [expr {[lindex $source 0] + 1290}]
    core::riser $xr [expr {$ymirror + 1400 + [dict get $drain_line $mirror]}] [lindex $source 1]
    dict set cas_drain $mirror [core::join $device 1 [expr {$ycas + 1400 + 8000}]]
    lappend cas_gate [pw::cx [dict get $device gate]] [core::gate_via $device]
    dict set cas_tap $name [dict get $device tap]
    set x [expr {$x + [dict get $device width] + 1000}]
}
set xq [expr {[lindex $mq_drain 0] - 4 * 1290}]
set mqc [core::fet MQC pfet_01v8_lvt $xq $ycas 15 1 16 VDDA]
set source [core::join $mqc 0 [expr {$ycas + 1400 + 1500}]]
core::riser [lindex $mq_drain 0] [lindex $mq_drain 1] [lindex $source 1]
dict set cas_drain Q [core::join $mqc 1 [expr {$ycas + 1400 + 8000}]]
set gq [list [pw::cx [dict get $mqc gate]] [core::gate_via $mqc]]
dict set cas_tap MQC [dict get $mqc tap]

# MQC's fingers are 15 um, so its well takes a second tap above the gate
set mqc_top [dict get $mqc top]
set x0 [expr {$xq + 300}]
set x1 [expr {$xq + [dict get $mqc width] - 300}]
pw::rect nwell $xq [expr {$mqc_top - 100}] [expr {$x1 + 300}] [expr {$mqc_top + 1400}]
pw::tap n $x0 [expr {$mqc_top + 400}] $x1 [expr {$mqc_top + 900}]
set mqc_tap [list $x1 [expr {$mqc_top + 650}]]

# gate line and well taps
lassign $cas_gate x0 ygc
pw::wire metal2 400 $x0 $ygc [lindex $gq 0] $ygc
pw::wire metal2 400 [lindex $gq 0] $ygc {*}$gq
set tap0 [dict get $cas_tap MAC]
set tap1 [dict get $cas_tap MQC]
pw::rect nwell [expr {[lindex $tap0 0] - 300}] $ycas [expr {[lindex $tap1 2] + 300}] [expr {$ycas + 1400 + 10810}]
pw::rect nsubdiff [lindex $tap0 0] [lindex $tap0 1] [lindex $tap1 2] [lindex $tap1 3]
pw::rect metal1 [lindex $tap0 0] [lindex $tap0 1] [lindex $tap1 2] [lindex $tap1 3]

# SWITCHES AND INVERTERS
# nfets in one row over a ptap line, pfets in a row above in one VDDA well,
# each terminal on a met3 line of its own to the channel.
set switches {
    MHN AOUT GATE HOLD_B  MHP AOUT GATE HOLD
    MRN TB INP SHORT_B    MRP TB INP SHORT
    MSN TA INP SHORT      MSP TA INP SHORT_B
    MIHN HOLD_B VSS HOLD  MIHP HOLD_B VDDA HOLD
    MISN SHORT_B VSS SHORT  MISP SHORT_B VDDA SHORT
    MIPN PARK_B VSS PARK  MIPP PARK_B VDDA PARK
}
set inverter_width {MIHP 0.84 MISP 0.84 MIPP 0.84}
# The group sits just under the channel, so that INP's lines run short
# beside the logic levels.
set ysw [expr {max([lindex $ring 3] + 4000, $mqc_top + 1400 - 9050)}]
set xsw [expr {$xpnp - 2000}]
set switch_risers {}
set index 0
foreach {name net0 net1 gatenet} $switches {
    set pfet [string match *P $name]
    set x [expr {$xsw + ($index / 2) * 6500 + ($pfet ? 3000 : 0)}]
    set y [expr {$ysw + ($pfet ? 6000 : 0)}]
    set w [expr {[dict exists $inverter_width $name] ? [dict get $inverter_width $name] : 0.42}]
    set device [core::fet $name [expr {$pfet ? "pfet_01v8" : "nfet_01v8"}] $x $y $w 0.15 1 bulk]
    lassign [dict get $device sd] strip0 strip1
    set ymid [pw::cy $strip0]
    pw::wire metal1 230 [pw::cx $strip0] $ymid [expr {[pw::cx $strip0] - 900}] $ymid
    lappend switch_risers $net0 [expr {[pw::cx $strip0] - 900}] $ymid m1
    pw::wire metal1 230 [pw::cx $strip1] $ymid [expr {[pw::cx $strip1] + 900}] $ymid
    lappend switch_risers $net1 [expr {[pw::cx $strip1] + 900}] $ymid m1
    set gate [dict get $device gate]
    lappend switch_risers $gatenet [pw::cx $gate] [expr {[pw::cy $gate] + 100}] m1
    dict set switch_tap $name [dict get $device tap]
    incr index
}
set switch_x1 [expr {$xsw + 6 * 6500}]
pw::rect nwell [expr {$xsw + 2700}] [expr {$ysw + 6000}] [expr {$switch_x1 + 300}] [expr {$ysw + 6000 + 1400 + 1650}]
pw::rect metal1 [expr {$xsw - 2000}] [expr {$ysw + 300}] $switch_x1 [expr {$ysw + 800}]
pw::rect metal1 [expr {$xsw + 3300}] [expr {$ysw + 6350}] [expr {$switch_x1 - 300}] [expr {$ysw + 6850}]
set switch_top [expr {$ysw + 6000 + 1400 + 1650}]

# CHANNEL TRACKS
# The amplifier's inputs, the folding nodes, the low biases and the logic
# levels each sit between VSS shields, and GATE between VDDA shields, since
# a few femtofarads from a supply-following net onto INP alone cost 20 dB
# of supply rejection. Shields run the channel's length; a net's track
# spans only its own taps and is drawn last.
set channel_nets {
    VSS A B E2 E3 VREF
    VSS TA INP TB
    VSS F1 F2
    VSS VBN VCASN ISTEP
    VSS HOLD HOLD_B SHORT SHORT_B PARK PARK_B EQ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 AOUT
    VDDA VBP VCASP
    VDDA GATE MIRROR
    VDDA
}
set below_top [expr {max($mqc_top + 1400, $switch_top)}]
set ychannel [expr {$below_top + 5000}]
set xchannel0 2000
set xchannel1 [expr {[lindex $divider 2]}]
set y $ychannel
set shields {}
set last [llength $channel_nets]
set index 0
foreach net $channel_nets {
    incr index
    set main [expr {($net eq "VSS" && ![dict exists $core::tracks VSS]) || ($net eq "VDDA" && $index == $last)}]
    set width [expr {$main && $net in {VDDA VSS} ? 2000 : 600}]
    set y [expr {$y + $width / 2}]
    if {$net in {VDDA VSS} && !$main} {
        lappend shields $net $y
    } else {
        dict set core::tracks $net $y
    }
    set y [expr {$y + $width / 2 + 1000}]
}
set channel_top $y

# RISERS FROM THE DEVICES
# divider row, between the core row and the degeneration row
set x [expr {[lindex $corerow 2] + 1500}]
foreach net {TA TB A B VSS} {
    core::to_channel $net $x [core::lowest $net $x [lindex $divider 1] [lindex $divider 3]]
    incr x 1200
}

# core row, at its left end
set x 3000
foreach net {E3 VREF A B E2 VSS} {
    core::to_channel $net $x [core::lowest $net $x [lindex $corerow 1] [lindex $corerow 3]]
    incr x 1200
}

# degeneration row supply, at its left end
set x [expr {[lindex $degrow 0] + 300}]
foreach net {VDDA VSS} {
    core::to_channel $net $x [core::lowest $net $x [lindex $degrow 1] [lindex $degrow 3]]
    incr x 1200
}

# emitter lines of the PNP array
foreach net {VSS E2 E3 A} {
    set x [dict get $pnp_spine $net]
    core::to_channel $net $x [expr {$ypnp + 4 * $pnp_pitch + [dict get $emitter_line $net]}]
}

# mirror gates, cascode gates, drains and well
core::to_channel MIRROR [expr {$xmirror + 300}] $ygate
core::to_channel VCASP [lindex $cas_gate 0] $ygc
foreach {mirror net} {A A B B O VREF Q E3} {
    set line [dict get $cas_drain $mirror]
    core::to_channel $net [lindex $line 0] [lindex $line 1]
}
set x [expr {[lindex [dict get $cas_tap MOC] 2] + 2000}]
core::to_channel VDDA $x [pw::cy [dict get $cas_tap MOC]] m1
core::to_channel VDDA [expr {[lindex $mqc_tap 0] - 400}] [lindex $mqc_tap 1] m1

# switches and inverters, and their taps
foreach {net x y from} $switch_risers {
    core::to_channel $net $x $y $from
}
core::to_channel VSS [expr {$xsw - 1600}] [expr {$ysw + 550}] m1
core::to_channel VDDA [expr {$switch_x1 - 600}] [expr {$ysw + 6600}] m1

# BLOCKS ABOVE THE CHANNEL
set yblock [expr {$channel_top + 4000}]
set x [expr {$xchannel0 + 4000}]
foreach {block name nets} {
    papwake_bias XBIAS {}
    papwake_amp XAMP {INN TA}
    papwake_trim XTRIM {}
} {
    set extent [core::place_block $block $name $x $yblock $nets]
    set x [expr {[lindex $extent 2] + 12000}]
}

# HOLD CAPACITOR
# Four 15.8 um units in a row. Their bottom plates (VDDA) are joined on
# met3 and drop beside the last unit; their top plates (GATE) rise
# on met4 past the bottom plates to a bar that drops on the row's left.
set xc [expr {$x + 3000}]
set ybar [expr {$yblock + 15800 + 2400}]
set bars {}
set previous ""
for {set unit 1} {$unit <= 4} {incr unit} {
    set xu [expr {$xc + ($unit - 1) * 20660}]
    set chold [pw::mim CHOLD$unit $xu $yblock 15.8 15.8]
    set top [dict get $chold top]
    set bottom [dict get $chold bottom]
    pw::rect metal4 [expr {[lindex $top 0] + 1000}] [expr {[lindex $top 3] - 500}] [expr {[lindex $top 0] + 3000}] [expr {$ybar + 500}]
    lappend bars [expr {[lindex $top 0] + 2000}]
    if {$previous ne ""} {
        pw::rect metal3 [lindex $previous 2] [lindex $bottom 1] [lindex $bottom 0] [lindex $bottom 3]
    }
    set previous $bottom
}
set xout [expr {$xc - 2500}]
pw::wire metal4 1000 $xout $ybar [lindex $bars end] $ybar
core::drop GATE $xout $ybar
set xv [expr {[lindex $bottom 2] + 1500}]
pw::rect metal3 [expr {[lindex $bottom 2] - 100}] [expr {[pw::cy $bottom] - 500}] [expr {$xv + 300}] [expr {[pw::cy $bottom] + 500}]
core::drop VDDA $xv [pw::cy $bottom]

# PORTS AND TRACKS
# Ports sit at the channel's left end, but AOUT's sits just past its last
# tap, where the latch joins it: from the left end its track ran 363 um
# beside TRIM5, and the load on AOUT slows the integration that each
# decision waits for, which moved calls at ff (signoff/pending, vos_cal).
foreach port {VDDA VSS VREF GATE MIRROR AOUT A HOLD SHORT PARK EQ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5} {
    set y [core::track $port]
    if {$port eq "AOUT"} {
        set xport [expr {[tcl::mathfunc::max {*}[dict get $core::track_x AOUT]] + 1500}]
    } else {
        set xport [expr {$xchannel0 + 500}]
    }
    pw::pin $port m2 $xport [expr {$y - 300}] [expr {$xport + 1000}] [expr {$y + 300}]
    dict lappend core::track_x $port $xport
}
set xchannel1 [expr {max($xchannel1, [tcl::mathfunc::max {*}[concat {*}[dict values $core::track_x]]] + 1000)}]
dict for {net xs} $core::track_x {
    set width [expr {$net in {VDDA VSS} ? 2000 : 600}]
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 1000}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + 1000}]
    if {$net in {VDDA VSS}} {
        set x0 $xchannel0
        set x1 $xchannel1
    }
    pw::wire metal2 $width $x0 [core::track $net] $x1 [core::track $net]
}
foreach {net y} $shields {
    pw::wire metal2 600 $xchannel0 $y $xchannel1 $y
}

# VDDA tracks and shields joined at the channel's right end
set xtie [expr {$xchannel1 + 1500}]
set ys [list [core::track VDDA]]
foreach {net y} $shields {
    if {$net eq "VDDA"} {lappend ys $y}
}
foreach y $ys {
    pw::wire metal2 600 $xchannel1 $y $xtie $y
    pw::via $xtie $y m2 m3
}
pw::wire metal3 400 $xtie [tcl::mathfunc::min {*}$ys] $xtie [tcl::mathfunc::max {*}$ys]

# GUARD RING
# VSS and its shields tie to the ring's left side.
select top cell
lassign [lmap v [box values] {expr {$v * 5}}] bx0 by0 bx1 by1
set ring [list [expr {$bx0 - 3000}] [expr {$by0 - 3000}] [expr {$bx1 + 3000}] [expr {$by1 + 3000}]]
pw::ring p {*}$ring
set ys [list [core::track VSS]]
foreach {net y} $shields {
    if {$net eq "VSS"} {lappend ys $y}
}
foreach y $ys {
    pw::wire metal2 600 [expr {[lindex $ring 0] + 250}] $y $xchannel0 $y
    pw::via [expr {[lindex $ring 0] + 250}] $y m1 m2
}
