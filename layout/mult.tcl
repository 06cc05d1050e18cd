# ---------------------------------------------------------------------------
# mult.tcl                Villard stage and four-stage multiplier layout
# ---------------------------------------------------------------------------

# Run from the project root by make layout. Every coordinate is in um.

set build build/layout

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

proc um {value} {
    return [format "%.3fum" $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Via with square landing pads, cut layers from via1 (M1-M2) to via5 (M5-TM1)
proc via {level x y} {
    set metals {- metal1 metal2 metal3 metal4 metal5 metal6}
    if {$level == 5} {
        centred metal5 $x $y 1.4 1.4
        centred metal6 $x $y 2.0 2.0
        centred via5 $x $y 0.62 0.62
        return
    }
    centred [lindex $metals $level] $x $y 0.4 0.4
    centred [lindex $metals [expr {$level + 1}]] $x $y 0.4 0.4
    centred via$level $x $y 0.2 0.2
}

proc stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
}

proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

proc net_label {text layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $text FreeSans 0.3 0 0 0 c $layer
}

proc pin_label {text layer x y} {
    net_label $text $layer $x $y
    port make
}

# Position of a generator's pin label, relative to the cell origin
proc anchor {cell pin} {
    load $cell
    box values 0 0 0 0
    findlabel $pin
    return [lrange [box values] 0 1]
}

# ---------------------------------------------------------------------------
# Device cells
# ---------------------------------------------------------------------------

set mos_common {l 0.2 guard 0 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0}
set rectifier [magic::gencell_makecell sg13g2::sg13_lv_pmos w 8 nf 16 {*}$mos_common]
set ladder2   [magic::gencell_makecell sg13g2::sg13_lv_pmos w 4 nf 2 {*}$mos_common]
set ladder4   [magic::gencell_makecell sg13g2::sg13_lv_pmos w 4 nf 4 {*}$mos_common]
set limiter   [magic::gencell_makecell sg13g2::sg13_lv_pmos w 0.15 l 1 nf 1 \
                   guard 0 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
set opener    [magic::gencell_makecell sg13g2::sg13_lv_pmos w 0.15 l 4 nf 1 \
                   guard 0 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
set cap_rf    [magic::gencell_makecell sg13g2::cap_cmim w 40 l 40]
set cap_hold  [magic::gencell_makecell sg13g2::cap_cmim w 31.6 l 31.6]
set cap_bias  [magic::gencell_makecell sg13g2::cap_cmim w 20 l 20]
set cap_k     [magic::gencell_makecell sg13g2::cap_cmim w 14 l 14]

# The generators centre a device on its gates and shift it when only the
# bottom gate contacts are drawn, so the first drain is located by its label.
foreach cell [list $rectifier $ladder2 $ladder4] {
    set first_drain($cell) [anchor $cell D0]
}
foreach cell [list $limiter $opener] {
    set first_drain($cell) [anchor $cell D]
}

gds readonly true
gds read $build/stage_r1.gds

# ---------------------------------------------------------------------------
# Floorplan of one stage
# ---------------------------------------------------------------------------

set pitch        0.58
set device_y     6.8
set stage_width  93.0
set row_b        24.5
set row_a        49.2

# The upper row of capacitors stands 3.5 um clear of the lower one, so that
# the TopMetal1 pads under its tabs keep 1.64 um from the lower top plates.
# Its Metal4 drops pass under the lower capacitors to reach the channel.

# Channel tracks on Metal3, bottom to top
set track_y [dict create lo 13.8 ga 15.2 p 16.6 gb 18.0 a1 19.4 k 20.8 hi 22.2]
set track_width 0.6

# Each net collects the x of every riser and drop that lands on its track.
# Risers come up from the devices on Metal2, drops down from the capacitors
# on Metal4, so neither crosses a track of another net.
foreach net [dict keys $track_y] {
    set landing($net) {}
}

proc riser {net x y_start} {
    global track_y landing
    set y_track [dict get $track_y $net]
    rect metal2 [expr {$x - 0.2}] $y_start [expr {$x + 0.2}] [expr {$y_track + 0.2}]
    via 2 $x $y_track
    lappend landing($net) $x
}

proc descend {net x y_start} {
    global track_y landing
    set y_track [dict get $track_y $net]
    rect metal4 [expr {$x - 0.2}] [expr {$y_track - 0.2}] [expr {$x + 0.2}] $y_start
    via 3 $x $y_track
    lappend landing($net) $x
}

# ---------------------------------------------------------------------------
# Multi-finger devices
# ---------------------------------------------------------------------------

# Fingers of 0.2 um at a pitch of 0.58 um. Gates are strapped on Metal1
# below the device, drains on Metal1 above it together with the well tie,
# and sources on a Metal2 plate. Returns the extent of its well.
proc fingers {cell name w nf x0 gate drain source {diode 0}} {
    global pitch device_y first_drain
    lassign $first_drain($cell) anchor_x anchor_y
    place $cell $name [expr {$x0 - $anchor_x}] [expr {$device_y - $anchor_y}]
    set xn  [expr {$x0 + $nf * $pitch}]
    set top [expr {$device_y + $w / 2.0}]
    set bot [expr {$device_y - $w / 2.0}]

    # gate strap
    set x_gate [expr {$diode ? $x0 - 0.13 : $x0 - 1.1}]
    rect metal1 $x_gate [expr {$bot - 0.40}] [expr {$xn + 0.13}] [expr {$bot - 0.14}]

    # drain strap and well tie
    for {set i 0} {$i <= $nf} {incr i 2} {
        set x [expr {$x0 + $i * $pitch}]
        rect metal1 [expr {$x - 0.13}] [expr {$top - 0.07}] [expr {$x + 0.13}] [expr {$top + 0.3}]
    }
    rect metal1 [expr {$x0 - 0.13}] [expr {$top + 0.3}] [expr {$xn + 0.13}] [expr {$top + 1.4}]
    rect ntap   [expr {$x0 - 0.13}] [expr {$top + 0.9}] [expr {$xn + 0.13}] [expr {$top + 1.4}]
    rect ntapc  [expr {$x0 + 0.05}] [expr {$top + 0.98}] [expr {$xn - 0.05}] [expr {$top + 1.32}]

    # source plate
    for {set i 1} {$i < $nf} {incr i 2} {
        set x [expr {$x0 + $i * $pitch}]
        rect via1 [expr {$x - 0.1}] [expr {$bot + 0.2}] [expr {$x + 0.1}] [expr {$top - 0.2}]
    }
    rect metal2 [expr {$x0 - 0.13}] [expr {$bot + 0.07}] [expr {$xn + 0.13}] [expr {$top - 0.07}]

    if {$diode} {
        rect metal1 [expr {$x0 - 0.13}] [expr {$bot - 0.40}] [expr {$x0 + 0.13}] [expr {$bot + 0.07}]
    } else {
        via 1 [expr {$x0 - 0.9}] [expr {$bot - 0.27}]
        riser $gate [expr {$x0 - 0.9}] [expr {$bot - 0.47}]
    }

    # Narrow devices put both risers at the ends to keep Metal2 spacing
    set inset [expr {$nf > 2 ? 0.4 : 0.1}]
    set x_drain [expr {$x0 + $inset}]
    via 1 $x_drain [expr {$top + 0.55}]
    riser $drain $x_drain [expr {$top + 0.35}]
    riser $source [expr {$xn - ($nf > 2 ? 0.2 : 0.1)}] [expr {$top - 0.5}]

    return [list [expr {$x0 - 0.6}] [expr {$bot - 0.45}] [expr {$xn + 0.6}] [expr {$top + 1.7}]]
}

# ---------------------------------------------------------------------------
# Single-finger devices of 0.15 um width
# ---------------------------------------------------------------------------

# Gate and drain tied for a diode; otherwise the gate leaves below the
# device and its riser passes between drain and source.
proc single {cell name l x drain source {gate ""}} {
    global device_y first_drain
    lassign $first_drain($cell) anchor_x anchor_y
    place $cell $name $x [expr {$device_y - $anchor_y}]
    set x_drain  [expr {$x + $anchor_x}]
    set x_source [expr {$x - $anchor_x}]
    set y        $device_y
    set y_gate   [expr {$y - 0.305}]

    set bottom [expr {$gate eq "" ? $y_gate - 0.08 : $y - 0.08}]
    rect metal1 [expr {$x_drain - 0.13}] $bottom [expr {$x_drain + 0.13}] [expr {$y + 0.95}]
    rect metal1 [expr {$x_source - 0.13}] [expr {$y - 0.08}] [expr {$x_source + 0.13}] [expr {$y + 0.95}]
    foreach {net x_pin} [list $drain $x_drain $source $x_source] {
        via 1 $x_pin [expr {$y + 0.75}]
        riser $net $x_pin [expr {$y + 0.55}]
    }

    if {$gate eq ""} {
        rect metal1 [expr {$x_drain - 0.13}] [expr {$y_gate - 0.08}] \
            [expr {$x - $l / 2.0 + 0.12}] [expr {$y_gate + 0.08}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 1.0}] [expr {$x + 0.13}] [expr {$y_gate + 0.08}]
        via 1 $x [expr {$y - 0.9}]
        riser $gate $x [expr {$y - 1.1}]
    }
    return [list [expr {$x_drain - 0.55}] [expr {$y - 0.9}] [expr {$x_source + 0.55}] [expr {$y + 0.9}]]
}

# ---------------------------------------------------------------------------
# Capacitor terminals
# ---------------------------------------------------------------------------

# Top plate: a TopMetal1 tab down past the bottom plate to an island of
# Metal5, then down to Metal4. Bottom plate: a Metal5 tab and Via4.
proc top_plate {net x plate_bottom} {
    set island [expr {$plate_bottom - 2.1}]
    rect metal6 [expr {$x - 1.0}] $island [expr {$x + 1.0}] [expr {$plate_bottom + 1.8}]
    rect metal5 [expr {$x - 0.7}] $island [expr {$x + 0.7}] [expr {$island + 1.4}]
    via 5 $x [expr {$island + 0.7}]
    via 4 $x [expr {$island + 0.7}]
    descend $net $x [expr {$island + 0.9}]
}

proc bottom_plate {net x plate_bottom} {
    rect metal5 [expr {$x - 0.5}] [expr {$plate_bottom - 1.3}] [expr {$x + 0.5}] [expr {$plate_bottom + 0.1}]
    via 4 $x [expr {$plate_bottom - 0.9}]
    descend $net $x [expr {$plate_bottom - 0.7}]
}

proc capacitor {cell name w x0 y0 top bottom x_top x_bottom} {
    set half [expr {$w / 2.0 + 0.6}]
    place $cell $name [expr {$x0 + $half}] [expr {$y0 + $half}]
    top_plate $top $x_top $y0
    if {$bottom ne ""} {
        bottom_plate $bottom $x_bottom $y0
    }
}

# ---------------------------------------------------------------------------
# Stage
# ---------------------------------------------------------------------------

# Created in memory first, so that a stray stage.mag in the working
# directory is never loaded in its place.
cellname create stage
load stage

# rectifier M1 with limiter M6, both on p
set well_a [fingers $rectifier xm1 8 16 2.4 ga p lo]
set well_m6 [single $limiter xm6 1 14.2 ga p]

# rectifier M2 with limiter M7 and opener M8, all on hi
set well_b [fingers $rectifier xm2 8 16 18.4 gb hi p]
set well_m7 [single $limiter xm7 1 30.2 gb hi]
set well_m8 [single $opener xm8 4 34.8 gb hi p]

# ladder M3, M4, M5, each in its own well on its cathode
set well_c [fingers $ladder2 xm3 4 2 40.4 gb gb ga 1]
set well_d [fingers $ladder4 xm4 4 4 44.8 a1 a1 gb 1]
set well_e [fingers $ladder4 xm5 4 4 50.3 k k a1 1]

proc well {args} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach extent $args {
        lassign $extent a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    rect nwell $x1 $y1 $x2 $y2
}
well $well_a $well_m6
well $well_b $well_m7 $well_m8
well $well_c
well $well_d
well $well_e

# caps, lower row: C3, C4, C5, C6
capacitor $cap_bias xc3 20 0.5  $row_b p  ga 5  15
capacitor $cap_bias xc4 20 23.7 $row_b gb hi 28 38
capacitor $cap_bias xc5 20 46.9 $row_b p  a1 51 62
capacitor $cap_k    xc6 14 70.1 $row_b k  hi 74 81

# caps, upper row: C1 with its bottom plate on rf, C2
capacitor $cap_rf   xc1 40   0.5  $row_a p  "" 9  0
capacitor $cap_hold xc2 31.6 43.7 $row_a hi lo 48 57

# R1, pins on Metal1 at its foot
set r1_x 78.7
set r1_y 50.5
place stage_r1 xr1 $r1_x $r1_y
foreach {net dx dy} {k 0.25 -0.28 hi 13.17 -0.38} {
    set x [expr {$r1_x + $dx}]
    set y [expr {$r1_y + $dy}]
    stack 1 4 $x $y
    descend $net $x [expr {$y + 0.2}]
}

# rf tab above C1
set rf_x [expr {0.5 + 20.6}]
set rf_top [expr {$row_a + 41.2 + 1.1}]
rect metal5 [expr {$rf_x - 0.5}] [expr {$row_a + 40}] [expr {$rf_x + 0.5}] $rf_top

# channel tracks
foreach net [dict keys $track_y] {
    set y [dict get $track_y $net]
    set xs $landing($net)
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    if {$net eq "lo"} { set x1 0 }
    if {$net eq "hi"} { set x2 $stage_width }
    rect metal3 $x1 [expr {$y - $track_width / 2}] $x2 [expr {$y + $track_width / 2}]
}

# substrate tie along the foot
rect ptap  0.6 0.4 [expr {$stage_width - 0.6}] 1.0
rect ptapc 0.8 0.5 [expr {$stage_width - 0.8}] 0.9

# inner nets named as in the schematic, for the extraction's probes
foreach net {ga p gb a1 k} {
    net_label $net metal3 [expr {[tcl::mathfunc::min {*}$landing($net)] - 0.1}] [dict get $track_y $net]
}

# ports
pin_label rf  metal5 $rf_x [expr {$rf_top - 0.5}]
pin_label lo  metal3 0.3 [dict get $track_y lo]
pin_label hi  metal3 [expr {$stage_width - 0.3}] [dict get $track_y hi]
pin_label vss metal1 2.0 0.7

# ---------------------------------------------------------------------------
# Multiplier
# ---------------------------------------------------------------------------

cellname create mult
load mult

set stage_pitch [expr {$stage_width + 3.0}]
set y_lo [dict get $track_y lo]
set y_hi [dict get $track_y hi]

for {set index 0} {$index < 4} {incr index} {
    place stage x[expr {$index + 1}] [expr {$index * $stage_pitch}] 0
}

# hi of each stage to lo of the next
for {set index 0} {$index < 3} {incr index} {
    set x_right [expr {$index * $stage_pitch + $stage_width}]
    set x_mid [expr {$x_right + 1.5}]
    rect metal3 [expr {$x_right - 0.3}] [expr {$y_hi - 0.3}] [expr {$x_mid + 0.2}] [expr {$y_hi + 0.3}]
    rect metal4 [expr {$x_mid - 0.2}] [expr {$y_lo - 0.2}] [expr {$x_mid + 0.2}] [expr {$y_hi + 0.2}]
    via 3 $x_mid $y_hi
    via 3 $x_mid $y_lo
    rect metal3 [expr {$x_mid - 0.2}] [expr {$y_lo - 0.3}] [expr {$x_right + 3.3}] [expr {$y_lo + 0.3}]
    net_label n[expr {$index + 1}] metal4 $x_mid [expr {($y_lo + $y_hi) / 2.0}]
}

# lo of the first stage to vss, and the vss rail across the gaps
set x_last [expr {3 * $stage_pitch + $stage_width}]
rect metal1 -1.7 0.4 [expr {$x_last - 0.6}] 1.0
rect metal3 -1.7 [expr {$y_lo - 0.3}] 0.3 [expr {$y_lo + 0.3}]
via 2 -1.5 $y_lo
rect metal2 -1.7 0.5 -1.3 $y_lo
via 1 -1.5 0.7

# vout at the end of the last hi track
rect metal3 [expr {$x_last - 0.3}] [expr {$y_hi - 0.3}] [expr {$x_last + 1.5}] [expr {$y_hi + 0.3}]

# rfin tree on Metal5: every coupling capacitor sits at the same path length
set y_tap [expr {$rf_top - 0.5}]
set y_one [expr {$rf_top + 2.0}]
set y_two [expr {$y_one + 3.0}]
set y_feed [expr {$y_two + 3.0}]
set leaves {}
for {set index 0} {$index < 4} {incr index} {
    set x [expr {$index * $stage_pitch + $rf_x}]
    lappend leaves $x
    rect metal5 [expr {$x - 0.5}] $y_tap [expr {$x + 0.5}] [expr {$y_one + 0.5}]
}
set branches {}
foreach {left right} $leaves {
    rect metal5 [expr {$left - 0.5}] [expr {$y_one - 0.5}] [expr {$right + 0.5}] [expr {$y_one + 0.5}]
    set x [expr {($left + $right) / 2.0}]
    lappend branches $x
    rect metal5 [expr {$x - 0.5}] $y_one [expr {$x + 0.5}] [expr {$y_two + 0.5}]
}
lassign $branches left right
rect metal5 [expr {$left - 0.5}] [expr {$y_two - 0.5}] [expr {$right + 0.5}] [expr {$y_two + 0.5}]
set x_feed [expr {($left + $right) / 2.0}]
rect metal5 [expr {$x_feed - 0.5}] $y_two [expr {$x_feed + 0.5}] $y_feed

# ports
pin_label rfin metal5 $x_feed [expr {$y_feed - 0.5}]
pin_label vout metal3 [expr {$x_last + 1.0}] $y_hi
pin_label vss  metal1 -1.0 0.7

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

select top cell
puts "stage [expr {$stage_width}] um wide, mult bounding box [box values]"
gds write $build/mult.gds
quit -noprompt
