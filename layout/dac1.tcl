# start from an empty cell: load would bring back the last run's dac1.mag.
file delete -force dac1.mag
load dac1
cellname delete (UNNAMED)
drc off

proc area {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# grid
# every capacitor but the half units is built from one 2.5 um cell, so the
# dither cell is a quarter of a unit by count at every capacitor corner. a
# unit is four cells stacked in a column, their top plates joined by metal4
# bars and their bottom plates by a metal3 spine on the right. the plates
# stand as far apart as those of two units, so no bar crosses metal3 beyond
# the plate margins and the bars add no more to a plate than a stub.
# the mims are painted rather than drawn by the kit's generator, whose
# bottom-plate via3 strip on metal4 faces the next unit's top plate and put
# 0.5 fF on every plate but the last of a row.
# the 1.14 um gap between plates is the closest that keeps every unrelated
# metal3 1.34 um from a capm (capm.11 in magic's deck).
set cell 2.5
set spine 0.55
set cell_w [expr {0.2 + $cell + $spine}]
set cell_h [expr {$cell + 0.4}]
set stack_pitch [expr {$cell_h + 1.14}]
set stack 4
set unit_h [expr {($stack - 1) * $stack_pitch + $cell_h}]
set pitch [expr {$cell_w + 1.14}]
set half_l 2.59
set half_h [expr {$half_l + 0.4}]
set gap 1.14
set channel 2.0
set half_channel 4.0
set line 0.3

# offsets from a plate's lower left corner: capm centre, bottom-plate via2,
# 0.12 um clear of the capm (capm.8), and a dummy's via3 on the spine
set centre_dx [expr {0.2 + $cell / 2}]
set via_dx [expr {0.2 + $cell + 0.12}]
set via3_dx [expr {0.2 + $cell + 0.15}]

proc column_x {c} {
    global pitch
    return [expr {($c + 5) * $pitch}]
}

# one mim of w by l with its plate's lower left corner at (x, y): a 0.2 um
# plate margin, the capm contact 0.2 um inside the capm, and the plate's
# spine on the right for the bottom-plate via
proc mim {x y w l} {
    global spine
    area m3 $x $y [expr {$x + 0.2 + $w + $spine}] [expr {$y + 0.4 + $l}]
    area mimcap [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + 0.2 + $w}] [expr {$y + 0.2 + $l}]
    area mimcc [expr {$x + 0.4}] [expr {$y + 0.4}] [expr {$x + $w}] [expr {$y + $l}]
    area m4 [expr {$x + 0.395}] [expr {$y + 0.395}] [expr {$x + $w + 0.005}] [expr {$y + $l + 0.005}]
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
    switch -glob $name {
        ring_* { set row_h($name) $cell_h }
        half { set row_h($name) $half_h }
        default { set row_h($name) $unit_h }
    }
    set y [expr {$y + $row_h($name)}]
    if {$above eq "channel"} {
        set height [expr {$name eq "half" ? $half_channel : $channel}]
        set line_y($name) [expr {$y + ($height - $line) / 2}]
        set y [expr {$y + $height}]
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
    set net($s,d) b${s}d
    set net($s,f) cf$s
}

# half row, each item at the left edge of its capm from the axis
# capm centres mirror about the array's capm axis. the dither cell sits next
# to the p half unit, so its plate has a p top plate beside it as every
# sampling cell has, and the balance cell is its mirror image.
set axis [expr {[column_x 0] + $centre_dx}]
set half_items {
    dummy -14.73 cell
    pd -10.34 cell
    ph -5.95 half
    nh 0.95 half
    nd 7.84 cell
    dummy 12.23 cell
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

# track levels keep clear of the gaps between a unit's cell plates, where a
# track would see the top-plate bars
set track_order {16 8 4 f 2 1 t}
set track_offset {0.7 1.7 2.6 4.7 5.7 5.7 5.7}

# half-row tracks: the outer cells' lines run below the half units' lines,
# which pass under the outer cells
set half_track(d) 0.9
set half_track(h) 2.0

# trunks and collectors
set collectors(p) {bp16 bp8 bp4 cfp bp2 bp1 bpt bph bpd}
set collectors(n) {bn16 bn8 bn4 cfn bn2 bn1 bnt bnh bnd}
set trunk_x(topp) [expr {[column_x -5] - 0.55 - $line}]
set trunk_x(topn) [expr {[column_x 5] + $cell_w + 0.55}]
set last [expr {[llength $collectors(p)] - 1}]
for {set k 0} {$k <= $last} {incr k} {
    set collector_x([lindex $collectors(p) $k]) [expr {$trunk_x(topp) - 1.34 - 0.7 * $k}]
    set collector_x([lindex $collectors(n) $k]) [expr {$trunk_x(topn) + $line + 1.0 + 0.7 * $k}]
}
set band 0.6
set ring_left [expr {$collector_x([lindex $collectors(p) end]) - 0.5 - $band}]
set ring_right [expr {$collector_x([lindex $collectors(n) end]) + 0.34 + 0.5 + $band}]
set ring_bottom_y -2.1
set ring_top_y [expr {$top_y + 1.5}]
set ring_top_edge [expr {$ring_top_y + $band}]

proc via2_at {x y} {
    area via2 $x [expr {$y - 0.14}] [expr {$x + 0.28}] [expr {$y + 0.14}]
}

# a unit: four cells, top plates joined by bars across the gaps between
# their plates, bottom plates by the spine
proc unit {x y} {
    global cell cell_w cell_h stack stack_pitch unit_h centre_dx
    for {set i 0} {$i < $stack} {incr i} {
        mim $x [expr {$y + $i * $stack_pitch}] $cell $cell
    }
    area m3 [expr {$x + 0.2 + $cell}] $y [expr {$x + $cell_w}] [expr {$y + $unit_h}]
    set x1 [expr {$x + $centre_dx - 0.15}]
    for {set i 1} {$i < $stack} {incr i} {
        set y2 [expr {$y + $i * $stack_pitch + 0.5}]
        area m4 $x1 [expr {$y2 - $stack_pitch + $cell_h - 1.0}] [expr {$x1 + 0.3}] $y2
    }
}

proc stub {x y height feed} {
    global line_y line centre_dx
    lassign $feed channel direction
    set x1 [expr {$x + $centre_dx - 0.15}]
    set x2 [expr {$x1 + 0.3}]
    if {$direction eq "down"} {
        area m4 $x1 $line_y($channel) $x2 [expr {$y + 0.5}]
    } else {
        area m4 $x1 [expr {$y + $height - 0.9}] $x2 [expr {$line_y($channel) + $line}]
    }
}

# short each dummy's top plate to its own bottom plate through a via3 on the
# spine, so the dummy needs no top-plate wiring.
proc tab {x y} {
    global cell cell_w via3_dx
    area m4 [expr {$x + $cell - 0.3}] [expr {$y + 0.4}] [expr {$x + $cell_w - 0.05}] [expr {$y + $cell}]
    area via3 [expr {$x + $via3_dx}] [expr {$y + 0.45}] [expr {$x + $via3_dx + 0.32}] [expr {$y + 0.77}]
}
proc dummy_cell {x y} {
    global cell
    mim $x $y $cell $cell
    tab $x $y
}
proc dummy_unit {x y} {
    unit $x $y
    tab $x $y
}

proc strap_x {left right y1 y2} {
    global cell_w
    area m3 [expr {$left + $cell_w - 0.06}] $y1 [expr {$right + 0.1}] $y2
}

# straps across the plain gaps are as wide as the plates: a narrow one there
# trips the large-metal halo rule (met3.3c) from both plates.
proc strap_y {x low high} {
    global channel cell_w
    if {$high - $low < $channel} {
        area m3 $x [expr {$low - 0.1}] [expr {$x + $cell_w}] [expr {$high + 0.1}]
    } else {
        area m3 [expr {$x + 1.1}] [expr {$low - 0.1}] [expr {$x + 2.1}] [expr {$high + 0.1}]
    }
}

# collector tracks on metal2, from the collector to a plate's via2
proc track {s name level via_x} {
    global collector_x collector_levels
    set collector $collector_x($name)
    if {$s eq "p"} {
        set x1 [expr {$collector - 0.05}]
        set x2 [expr {$via_x + 0.33}]
    } else {
        set x1 [expr {$via_x - 0.05}]
        set x2 [expr {$collector + 0.39}]
    }
    area m2 $x1 [expr {$level - 0.15}] $x2 [expr {$level + 0.15}]
    via2_at [expr {$collector + 0.03}] $level
    lappend collector_levels($name) $level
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
        unit $x $y
        stub $x $y $unit_h $feed($row)
        via2_at [expr {$x + $via_dx}] $level($key)
        lappend reach($key) [expr {$x + $via_dx}]
    }
    foreach key $track_order {
        if {$reach($key) eq {}} continue
        if {$s eq "p"} {
            set via_x [tcl::mathfunc::max {*}$reach($key)]
        } else {
            set via_x [tcl::mathfunc::min {*}$reach($key)]
        }
        track $s $net($s,$key) $level($key) $via_x
    }
}

# half units, dither cell, balance cell and the dummies beside them
set y $row_y(half)
foreach {item offset shape} $half_items {
    set x [expr {$axis + $offset - 0.2}]
    if {$item eq "dummy"} {
        dummy_cell $x $y
        continue
    }
    set s [string index $item 0]
    set key [string index $item 1]
    if {$shape eq "half"} {
        mim $x $y 5 $half_l
        set height $half_h
        set centre [expr {$x + 0.2 + 2.5}]
        set via_x [expr {$x + 0.2 + 5 + 0.12}]
    } else {
        mim $x $y $cell $cell
        set height $cell_h
        set centre [expr {$x + $centre_dx}]
        set via_x [expr {$x + $via_dx}]
    }
    stub [expr {$centre - $centre_dx}] $y $height $feed($s,half)
    set half_level [expr {$y + $half_track($key)}]
    via2_at $via_x $half_level
    track $s $net($s,$key) $half_level $via_x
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
        set x2 [expr {[column_x 4] + $centre_dx + 0.15}]
    } else {
        set x1 [expr {[column_x -4] + $centre_dx - 0.15}]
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
        dummy_cell [column_x $c] $y
    }
    for {set c -5} {$c < 5} {incr c} {
        strap_x [column_x $c] [column_x [expr {$c + 1}]] $y [expr {$y + $cell_h}]
    }
}
foreach c {-5 5} {
    set x [column_x $c]
    foreach row [lrange $row_names 1 end-1] {
        if {$row eq "half"} {
            dummy_cell $x $row_y($row)
        } else {
            dummy_unit $x $row_y($row)
        }
    }
    foreach low [lrange $row_names 0 end-1] high [lrange $row_names 1 end] {
        set plate_top [expr {$row_y($low) + ($low eq "half" ? $cell_h : $row_h($low))}]
        strap_y $x $plate_top $row_y($high)
    }
}

# half-row dummies to the ring
set y $row_y(half)
set left_dummies {}
set right_dummies {}
foreach {item offset shape} $half_items {
    if {$item ne "dummy"} continue
    set x [expr {$axis + $offset - 0.2}]
    if {$offset < 0} { lappend left_dummies $x } else { lappend right_dummies $x }
}
foreach chain [list [concat [column_x -5] $left_dummies] [concat $right_dummies [column_x 5]]] {
    foreach left [lrange $chain 0 end-1] right [lrange $chain 1 end] {
        strap_x $left $right $y [expr {$y + $cell_h}]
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
        area m3 [expr {$x + 1.0}] $strap_y1 [expr {$x + 2.0}] $strap_y2
        area m2 [expr {$x + 1.05}] [expr {$mid - 0.16}] [expr {$x + 1.93}] [expr {$mid + 0.16}]
        area via1 [expr {$x + 1.1}] [expr {$mid - 0.13}] [expr {$x + 1.36}] [expr {$mid + 0.13}]
        via2_at [expr {$x + 1.6}] $mid
    }
}

# vss shield
set shield 1.6
set shield_margin [expr {($shield - $line) / 2}]
foreach name {topp topn} {
    set rail_x($name) [expr {$trunk_x($name) - $shield_margin}]
}

# frame over the dummy ring
# the ring rows are too low to keep the frame 1.6 um (met5.2) from the strip
# over the next line, so the frame runs on to meet that strip.
set frame_y(ring_bottom) [expr {$row_y(ring_bottom) + ($cell_h - $shield) / 2}]
set frame_y(ring_top) [expr {$row_y(ring_top) + ($cell_h - $shield) / 2}]
area m5 $rail_x(topp) $frame_y(ring_bottom) [expr {$rail_x(topn) + $shield}] [expr {$line_y(ring_bottom) - $shield_margin + 0.01}]
area m5 $rail_x(topp) [expr {$line_y(row7) - $shield_margin + $shield - 0.01}] [expr {$rail_x(topn) + $shield}] [expr {$frame_y(ring_top) + $shield}]

# rails over the trunks
foreach name {topp topn} {
    area m5 $rail_x($name) $frame_y(ring_bottom) [expr {$rail_x($name) + $shield}] [expr {$frame_y(ring_top) + $shield}]
}

# magic refuses a via4 over the mim contact, so each lands on a pad in the
# gap beside a ring dummy, joined to the dummy's tab.
set via4 1.18
foreach row {ring_bottom ring_top} {
    set y [expr {$row_y($row) + ($cell_h - $via4) / 2}]
    for {set c -5} {$c <= 5} {incr c} {
        set x [expr {[column_x $c] + $cell_w - 0.25}]
        area m4 $x $y [expr {$x + $via4}] [expr {$y + $via4}]
        area via4 $x $y [expr {$x + $via4}] [expr {$y + $via4}]
    }
}

# the stubs sit off centre in each unit, so topn's lines start further from
# the array centre than topp's lines end. run the topp strips on to the
# mirror image of the topn strip start, so both top plates see the same
# shield.
set centre [expr {([column_x -5] + [column_x 5] + $cell_w) / 2}]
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
foreach name {cfp cfn bp16 bp8 bp4 bp2 bp1 bpt bph bpd bn16 bn8 bn4 bn2 bn1 bnt bnh bnd} {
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
