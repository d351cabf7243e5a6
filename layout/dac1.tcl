# start from an empty cell: load would bring back the last run's dac1.mag.
file delete -force dac1.mag
load dac1
cellname delete (UNNAMED)
drc off

proc area {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc unit {name x y l} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 5 l $l
}

# grid
# the 1.14 um gap between plates is the closest that keeps every unrelated
# metal3 1.34 um from a capm (capm.11 in magic's deck).
set pitch 8.0
set width 6.86
set full 5.4
set half 2.83
set gap 1.14
set channel 2.0
set line 0.3
set half_l 2.425

proc column_x {c} {
    global pitch
    return [expr {($c + 5) * $pitch}]
}

# rows, bottom up
set rows {
    ring_bottom channel
    row0 gap
    row1 channel
    row2 gap
    row3 channel
    half channel
    row4 gap
    row5 channel
    row6 gap
    row7 channel
    ring_top none
}
set y 0.0
foreach {name above} $rows {
    lappend row_names $name
    set row_y($name) $y
    set row_h($name) [expr {$name eq "half" ? $half : $full}]
    set y [expr {$y + $row_h($name)}]
    if {$above eq "channel"} {
        set line_y($name) [expr {$y + ($channel - $line) / 2}]
        set y [expr {$y + $channel}]
    } elseif {$above eq "gap"} {
        set y [expr {$y + $gap}]
    }
}
set top_y $y

# unit patterns
# the n rows are the p rows mirrored about the half row, so both sides share
# one centroid.
set pattern(row0) {8 16 f 16 2 16 4 16 8}
set pattern(row3) {16 f 8 16 1 16 8 4 16}
set pattern(row5) {8 4 16 16 t 16 16 f 8}
set pattern(row6) {16 16 4 8 2 8 f 16 16}
set pattern(row7) $pattern(row0)
set pattern(row4) $pattern(row3)
set pattern(row2) $pattern(row5)
set pattern(row1) $pattern(row6)
foreach row {row0 row3 row5 row6} { set side($row) p }
foreach row {row1 row2 row4 row7} { set side($row) n }

foreach s {p n} {
    foreach key {16 8 4 2 1} { set net($s,$key) b$s$key }
    set net($s,t) b${s}t
    set net($s,h) b${s}h
    set net($s,f) cf$s
}

# top-plate channel per row
set feed(row0) {ring_bottom down}
set feed(row1) {row1 up}
set feed(row2) {row1 down}
set feed(row3) {row3 up}
set feed(row4) {half down}
set feed(row5) {row5 up}
set feed(row6) {row5 down}
set feed(row7) {row7 up}
set feed(p,half) {row3 down}
set feed(n,half) {half up}
foreach channel {ring_bottom row3 row5} { set top_net($channel) topp }
foreach channel {row1 half row7} { set top_net($channel) topn }

set track_order {16 8 4 f 2 1 t}
set track_offset {0.7 1.7 2.7 3.7 4.7 4.7 4.7}

# trunks and collectors
set collectors(p) {bp16 bp8 bp4 cfp bp2 bp1 bpt bph}
set collectors(n) {bn16 bn8 bn4 cfn bn2 bn1 bnt bnh}
set trunk_x(topp) [expr {[column_x -5] - 0.55 - $line}]
set trunk_x(topn) [expr {[column_x 5] + $width + 0.55}]
for {set k 0} {$k < 8} {incr k} {
    set collector_x([lindex $collectors(p) $k]) [expr {$trunk_x(topp) - 1.34 - 0.7 * $k}]
    set collector_x([lindex $collectors(n) $k]) [expr {$trunk_x(topn) + $line + 1.0 + 0.7 * $k}]
}
set band 0.6
set ring_left [expr {$collector_x(bph) - 0.5 - $band}]
set ring_right [expr {$collector_x(bnh) + 0.34 + 0.5 + $band}]
set ring_bottom_y -2.1
set ring_top_y [expr {$top_y + 1.5}]
set ring_top_edge [expr {$ring_top_y + $band}]

proc via2_at {x y} {
    area via2 $x [expr {$y - 0.14}] [expr {$x + 0.28}] [expr {$y + 0.14}]
}

proc stub {x y height feed} {
    global line_y line
    lassign $feed channel direction
    set x1 [expr {$x + 2.55}]
    set x2 [expr {$x + 2.85}]
    if {$direction eq "down"} {
        area m4 $x1 $line_y($channel) $x2 [expr {$y + 0.5}]
    } else {
        area m4 $x1 [expr {$y + $height - 0.9}] $x2 [expr {$line_y($channel) + $line}]
    }
}

# short each dummy's top plate to its own bottom-plate via3 strip, so the
# dummy needs no top-plate wiring.
proc dummy {x y l} {
    global dummy_count
    unit dummy_[incr dummy_count] $x $y $l
    area m4 [expr {$x + 4.95}] [expr {$y + 0.4}] [expr {$x + 6.4}] [expr {$y + $l}]
}
set dummy_count 0

proc strap_x {left right y1 y2} {
    area m3 [expr {$left + 6.8}] $y1 [expr {$right + 0.1}] $y2
}

# straps across the plain gaps are drawn 3.4 um wide: a narrow one there
# trips the large-metal halo rule (met3.3c) from both plates.
proc strap_y {x low high} {
    global channel
    if {$high - $low < $channel} {
        area m3 [expr {$x + 1.0}] [expr {$low - 0.1}] [expr {$x + 4.4}] [expr {$high + 0.1}]
    } else {
        area m3 [expr {$x + 2.2}] [expr {$low - 0.1}] [expr {$x + 3.2}] [expr {$high + 0.1}]
    }
}

# active units and bottom-plate tracks
foreach row {row0 row1 row2 row3 row4 row5 row6 row7} {
    set s $side($row)
    set y $row_y($row)
    foreach key $track_order offset $track_offset {
        set reach($key) {}
        set level($key) [expr {$y + $offset}]
    }
    for {set c -4} {$c <= 4} {incr c} {
        set key [lindex $pattern($row) [expr {$c + 4}]]
        set x [column_x $c]
        unit c$s$key\_[incr count($s,$key)] $x $y 5
        stub $x $y $full $feed($row)
        via2_at [expr {$x + 5.45}] $level($key)
        lappend reach($key) [expr {$x + 5.45}]
    }
    foreach key $track_order {
        if {$reach($key) eq {}} continue
        set name $net($s,$key)
        set collector $collector_x($name)
        if {$s eq "p"} {
            set x1 [expr {$collector - 0.05}]
            set x2 [expr {[tcl::mathfunc::max {*}$reach($key)] + 0.33}]
        } else {
            set x1 [expr {[tcl::mathfunc::min {*}$reach($key)] - 0.05}]
            set x2 [expr {$collector + 0.39}]
        }
        area m2 $x1 [expr {$level($key) - 0.15}] $x2 [expr {$level($key) + 0.15}]
        via2_at [expr {$collector + 0.03}] $level($key)
        lappend collector_levels($name) $level($key)
    }
}

# half units
set y $row_y(half)
set half_level [expr {$y + $half / 2}]
foreach s {p n} slot {-0.5 0.5} {
    set x [column_x $slot]
    set name $net($s,h)
    unit c${s}h $x $y $half_l
    stub $x $y $half $feed($s,half)
    via2_at [expr {$x + 5.45}] $half_level
    if {$s eq "p"} {
        area m2 [expr {$collector_x($name) - 0.05}] [expr {$half_level - 0.15}] [expr {$x + 5.78}] [expr {$half_level + 0.15}]
    } else {
        area m2 [expr {$x + 5.4}] [expr {$half_level - 0.15}] [expr {$collector_x($name) + 0.39}] [expr {$half_level + 0.15}]
    }
    via2_at [expr {$collector_x($name) + 0.03}] $half_level
    lappend collector_levels($name) $half_level
}

# collectors
foreach name [concat $collectors(p) $collectors(n)] {
    set low [expr {[tcl::mathfunc::min {*}$collector_levels($name)] - 0.3}]
    area m3 $collector_x($name) $low [expr {$collector_x($name) + 0.34}] $ring_top_edge
}

# top-plate lines and trunks
foreach channel {ring_bottom row3 row5 row1 half row7} {
    set name $top_net($channel)
    set y $line_y($channel)
    if {$name eq "topp"} {
        set x1 $trunk_x(topp)
        set x2 [expr {[column_x 4] + 2.85}]
    } else {
        set x1 [expr {[column_x -4] + 2.55}]
        set x2 [expr {$trunk_x(topn) + $line}]
    }
    area m4 $x1 $y $x2 [expr {$y + $line}]
    set line_span($channel) [list $x1 $x2]
    lappend trunk_levels($name) $y
}
foreach name {topp topn} {
    set low [tcl::mathfunc::min {*}$trunk_levels($name)]
    set high [expr {[tcl::mathfunc::max {*}$trunk_levels($name)] + $line}]
    area m4 $trunk_x($name) $low [expr {$trunk_x($name) + $line}] $high
    set trunk_top($name) $high
}

# dummy ring
foreach row {ring_bottom ring_top} {
    set y $row_y($row)
    for {set c -5} {$c <= 5} {incr c} {
        dummy [column_x $c] $y 5
    }
    for {set c -5} {$c < 5} {incr c} {
        strap_x [column_x $c] [column_x [expr {$c + 1}]] [expr {$y + 1.0}] [expr {$y + 4.4}]
    }
}
foreach c {-5 5} {
    set x [column_x $c]
    foreach row [lrange $row_names 1 end-1] {
        dummy $x $row_y($row) [expr {$row eq "half" ? $half_l : 5}]
    }
    foreach low [lrange $row_names 0 end-1] high [lrange $row_names 1 end] {
        strap_y $x [expr {$row_y($low) + $row_h($low)}] $row_y($high)
    }
}

# half-row dummies
set y1 [expr {$row_y(half) + 0.8}]
set y2 [expr {$row_y(half) + 2.03}]
foreach chain {{-5 -3.5 -2.5 -1.5} {1.5 2.5 3.5 5}} {
    foreach slot $chain {
        if {abs($slot) != 5} {
            dummy [column_x $slot] $row_y(half) $half_l
        }
    }
    foreach left [lrange $chain 0 end-1] right [lrange $chain 1 end] {
        strap_x [column_x $left] [column_x $right] $y1 $y2
    }
}

# substrate ring
proc ring_band {x1 y1 x2 y2} {
    area psd $x1 $y1 $x2 $y2
    area li [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    area m1 $x1 $y1 $x2 $y2
    area psc [expr {$x1 + 0.215}] [expr {$y1 + 0.215}] [expr {$x2 - 0.215}] [expr {$y2 - 0.215}]
    area mcon [expr {$x1 + 0.215}] [expr {$y1 + 0.215}] [expr {$x2 - 0.215}] [expr {$y2 - 0.215}]
}
ring_band $ring_left $ring_bottom_y $ring_right [expr {$ring_bottom_y + $band}]
ring_band $ring_left $ring_top_y $ring_right $ring_top_edge
ring_band $ring_left $ring_bottom_y [expr {$ring_left + $band}] $ring_top_edge
ring_band [expr {$ring_right - $band}] $ring_bottom_y $ring_right $ring_top_edge

# dummy ring to substrate ring
foreach c {-3 0 3} {
    set x [column_x $c]
    foreach {strap_y1 strap_y2 band_y} [list [expr {$ring_bottom_y + 0.11}] 0.1 $ring_bottom_y \
            [expr {$top_y - 0.1}] [expr {$ring_top_edge - 0.11}] $ring_top_y] {
        set mid [expr {$band_y + $band / 2}]
        area m3 [expr {$x + 2.0}] $strap_y1 [expr {$x + 3.0}] $strap_y2
        area m2 [expr {$x + 2.05}] [expr {$mid - 0.16}] [expr {$x + 2.93}] [expr {$mid + 0.16}]
        area via1 [expr {$x + 2.1}] [expr {$mid - 0.13}] [expr {$x + 2.36}] [expr {$mid + 0.13}]
        via2_at [expr {$x + 2.6}] $mid
    }
}

# vss shield
set shield 1.6
set shield_margin [expr {($shield - $line) / 2}]
foreach name {topp topn} {
    set rail_x($name) [expr {$trunk_x($name) - $shield_margin}]
}

# frame over the dummy ring
foreach row {ring_bottom ring_top} {
    set frame_y($row) [expr {$row_y($row) + ($full - $shield) / 2}]
    area m5 $rail_x(topp) $frame_y($row) [expr {$rail_x(topn) + $shield}] [expr {$frame_y($row) + $shield}]
}

# rails over the trunks
foreach name {topp topn} {
    area m5 $rail_x($name) $frame_y(ring_bottom) [expr {$rail_x($name) + $shield}] [expr {$frame_y(ring_top) + $shield}]
}

# magic draws via4 with its 0.19 um met4 enclosure and refuses one over the
# mim contact, so each lands on a dummy's met4 tab, clear of the capm edge.
set via4 1.18
foreach row {ring_bottom ring_top} {
    set y [expr {$row_y($row) + ($full - $via4) / 2}]
    for {set c -5} {$c <= 5} {incr c} {
        set x [expr {[column_x $c] + 5.2}]
        area via4 $x $y [expr {$x + $via4}] [expr {$y + $via4}]
    }
}

# the stubs sit off centre in each unit, so topn's lines start 1.46 um
# further from the array centre than topp's lines end. run the topp strips on
# to the mirror image of the topn strip start, so both top plates see the
# same shield.
set centre [expr {([column_x -5] + [column_x 5] + $width) / 2}]
set strip_start [expr {[lindex $line_span(row1) 0] - $shield_margin}]
set strip_end [expr {2 * $centre - $strip_start}]

# strips over the lines
foreach channel {ring_bottom row3 row5 row1 half row7} {
    set y [expr {$line_y($channel) - $shield_margin}]
    if {$top_net($channel) eq "topp"} {
        area m5 $rail_x(topp) $y $strip_end [expr {$y + $shield}]
    } else {
        area m5 $strip_start $y [expr {$rail_x(topn) + $shield}] [expr {$y + $shield}]
    }
}

# ports
set index 0
proc pin {name layer x1 y1 x2 y2} {
    global index
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make [incr index]
}
foreach name {topp topn} {
    pin $name metal4 $trunk_x($name) [expr {$trunk_top($name) - 1.0}] [expr {$trunk_x($name) + $line}] $trunk_top($name)
}
set pin_y [expr {$ring_top_edge - 0.6}]
foreach name {cfp cfn bp16 bp8 bp4 bp2 bp1 bpt bph bn16 bn8 bn4 bn2 bn1 bnt bnh} {
    pin $name metal3 $collector_x($name) $pin_y [expr {$collector_x($name) + 0.34}] $ring_top_edge
}
pin vss metal1 $ring_left 30.0 [expr {$ring_left + $band}] 31.0

# checks and output
select top cell
drc on
drc style drc(full)
drc check
drc catchup
puts "dac1 drc count: [drc list count total]"
select top cell
puts "dac1 bbox: [box values]"
writeall force
gds write dac1
quit -noprompt
