# the build folder keeps the last resamp.mag, which load would read and
# draw over; a cell created first in memory starts empty.
cellname create resamp
load resamp
cellname delete (UNNAMED)
drc off
units microns

# drawing helpers
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc area {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc frame {layer x1 y1 x2 y2 width} {
    area $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    area $layer $x1 [expr {$y2 - $width}] $x2 $y2
    area $layer $x1 $y1 [expr {$x1 + $width}] $y2
    area $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

proc tap {kind x1 y1 x2 y2 {metal 1}} {
    area ${kind}sd $x1 $y1 $x2 $y2
    area ${kind}sc [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
    area li [expr {$x1 + 0.08}] [expr {$y1 + 0.08}] [expr {$x2 - 0.08}] [expr {$y2 - 0.08}]
    if {$metal} {
        area mcon [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
        area m1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    }
}

proc tap_ring {kind x1 y1 x2 y2} {
    tap $kind $x1 $y1 $x2 [expr {$y1 + 0.5}]
    tap $kind $x1 [expr {$y2 - 0.5}] $x2 $y2
    tap $kind $x1 $y1 [expr {$x1 + 0.5}] $y2
    tap $kind [expr {$x2 - 0.5}] $y1 $x2 $y2
}

proc via1 {x y} {
    area m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    area m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    area via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    area m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    area m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    area via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    area m3 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    area m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    area via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc label_on {name layer x y} {
    box [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $name c $layer
}

# bus slots
# metal 2 across, metal 3 down, metal 4 across
proc channel {key start dir nets} {
    global slot
    set edge $start
    foreach {net width} $nets {
        set far [expr {$edge + $dir * $width}]
        set slot($key,$net) [list [expr {($edge + $far) / 2.0}] $width]
        set edge [expr {$far + $dir * 0.3}]
    }
    return [expr {$edge - $dir * 0.3}]
}

proc slot_y {key net} {
    global slot
    return [lindex $slot($key,$net) 0]
}

proc bus {key net x1 x2} {
    global slot
    lassign $slot($key,$net) y width
    area m2 $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

# a bus cut to its outermost contacts
proc short_bus {key net} {
    global taps
    set xs $taps($key,$net)
    bus $key $net [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
}

# matched columns
# the columns of a matched pair, and of the replica net between them, all
# run to the far edge of the pair's outer bus; otherwise one half crosses
# buses that the other half does not.
proc match {key nets} {
    global matched
    foreach net $nets {
        set matched($key,$net) $nets
    }
}

proc column_end {key net from y} {
    global matched
    if {![info exists matched($key,$net)]} {
        return $y
    }
    set ys {}
    foreach other $matched($key,$net) {
        lappend ys [slot_y $key $other]
    }
    if {$y < $from} {
        return [expr {[tcl::mathfunc::min {*}$ys] - 0.16}]
    }
    return [expr {[tcl::mathfunc::max {*}$ys] + 0.16}]
}

# numeric stops only stretch the trunk
proc trunk {net x width stops} {
    global taps
    set ys {}
    foreach key $stops {
        if {[string is double $key]} {
            lappend ys $key
            continue
        }
        set y [slot_y $key $net]
        lappend ys $y
        lappend taps($key,$net) $x
        via2 $x $y
    }
    set half [expr {$width / 2.0}]
    area m3 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

proc link {net y x1 x2 xs} {
    area m4 [expr {$x1 - 0.25}] [expr {$y - 0.25}] [expr {$x2 + 0.25}] [expr {$y + 0.25}]
    foreach x $xs {
        area m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        via3 $x $y
    }
}

# transistors
# edge is the diffusion edge on the gate side; the offsets are those of the
# kit's generator with guard 0: its gate contacts reach 0.44 um past the
# diffusion and the far poly end 0.13 um, and a pfet adds its own n-well.
proc mos {name model w l nf x edge side key} {
    global device
    if {[string match *pfet* $model]} {
        set well 0.18
        set near 0.5
        set far 0.31
    } else {
        set well 0.0
        set near 0.44
        set far 0.13
    }
    if {$side eq "top"} {
        set top $edge
        set bottom [expr {$edge - $w}]
        set low [expr {$bottom - $far}]
    } else {
        set bottom $edge
        set top [expr {$edge + $w}]
        set low [expr {$bottom - $near}]
    }
    box [grid $x]um [grid $low]um [grid $x]um [grid $low]um
    magic::gencell sky130::$model $name w $w l $l nf $nf guard 0 \
        topc [expr {$side eq "top"}] botc [expr {$side eq "bottom"}]
    set device($name,x) [expr {$x + $well + 0.145}]
    set device($name,pitch) [expr {$l + 0.29}]
    set device($name,pad) [expr {max($l / 2.0 - 0.02, 0.145)}]
    set device($name,top) $top
    set device($name,bottom) $bottom
    set device($name,side) $side
    set device($name,key) $key
}

proc span {model l nf} {
    set width [expr {$nf * ($l + 0.29) + 0.29}]
    if {[string match *pfet* $model]} {
        set width [expr {$width + 0.36}]
    }
    return $width
}

# centred row
proc row {key edge side center devices} {
    global row_span
    set total -0.4
    foreach {name model w l nf} $devices {
        set total [expr {$total + [span $model $l $nf] + 0.4}]
    }
    set x [grid [expr {$center - $total / 2.0}]]
    set row_span($key) [list $x [expr {$x + $total}]]
    foreach {name model w l nf} $devices {
        mos $name $model $w $l $nf $x $edge $side $key
        set x [expr {$x + [span $model $l $nf] + 0.4}]
    }
}

proc column_x {name i} {
    global device
    return [expr {$device($name,x) + $i * $device($name,pitch)}]
}

proc gate_x {name i} {
    global device
    return [expr {$device($name,x) + ($i + 0.5) * $device($name,pitch)}]
}

# source or drain to its bus
proc tie {name i net} {
    global device taps
    set x [column_x $name $i]
    set key $device($name,key).sd
    set y [slot_y $key $net]
    if {$device($name,side) eq "top"} {
        set from [expr {$device($name,bottom) + 0.2}]
    } else {
        set from [expr {$device($name,top) - 0.2}]
    }
    area m1 [expr {$x - 0.115}] $from [expr {$x + 0.115}] [column_end $key $net $from $y]
    via1 $x $y
    lappend taps($key,$net) $x
}

# gate contacts to their bus
proc gate {name first last_name last net} {
    global device taps
    set key $device($name,key).gate
    set y [slot_y $key $net]
    set x1 [expr {[gate_x $name $first] - $device($name,pad)}]
    set x2 [expr {[gate_x $last_name $last] + $device($last_name,pad)}]
    if {$device($name,side) eq "top"} {
        set from [expr {$device($name,top) + 0.16}]
        area m1 $x1 $from $x2 [column_end $key $net $from [expr {$y + 0.16}]]
    } else {
        set from [expr {$device($name,bottom) - 0.16}]
        area m1 $x1 $from $x2 [column_end $key $net $from [expr {$y - 0.16}]]
    }
    set x [grid [expr {($x1 + $x2) / 2.0}]]
    via1 $x $y
    lappend taps($key,$net) $x
}

# matched order
# A and B are the p and n halves and R the replica; the sequence reads the
# same from either end with A and B swapped, and the replica's two units sit
# on the axis, at the centroid of A and B together.
set matched_order {A B B A A R R B B A A B}
set slots [llength $matched_order]
set half_core 21.5
set half_width 34.5
set core_left [expr {-$half_core + 1.0}]
set core_right [expr {$half_core - 1.0}]

# pmos region
set nwell_top 0.0
set y [expr {$nwell_top - 1.2}]

# folded sources
set y [channel sources.gate $y -1 {bp 0.5}]
set sources_top [expr {$y - 0.5}]
row sources $sources_top top 0.0 {
    xmb2 sky130_fd_pr__pfet_01v8 16 1 1
    sources sky130_fd_pr__pfet_01v8 24 1 24
    xmb5 sky130_fd_pr__pfet_01v8 16 1 1
}
# the drain columns cross this tap row on metal 1, so it is tied through
# local interconnect at the ring only.
set sources_tap_top [expr {$sources_top - 24 - 0.6}]
set y [expr {$sources_tap_top - 0.8}]
set y [channel sources.sd $y -1 {vdd 1.0 fp 0.8 rfold 0.5 fn 0.8 guard 0.5 bp 0.5 bnc 0.5}]
match sources.sd {fp rfold fn}

set source_net(A) fp
set source_net(B) fn
set source_net(R) rfold
for {set k 0} {$k < $slots} {incr k} {
    tie sources [expr {2 * $k + 1}] $source_net([lindex $matched_order $k])
}
for {set i 0} {$i <= 2 * $slots} {incr i 2} {
    tie sources $i vdd
}
tie xmb2 0 vdd
tie xmb2 1 bp
tie xmb5 0 bnc
tie xmb5 1 vdd
gate xmb2 0 xmb5 0 bp

# middle tap row
# the pmos region is 66 um tall; this row keeps every pmos within the 15 um
# latch-up reach of a tap.
set y [expr {$y - 0.4}]
set middle_tap_top $y
set y [expr {$y - 0.9}]

# folded cascodes
set y [channel cascodes.sd $y -1 {bpc 0.5 vdd 1.0 outp 0.8 cmref 0.5 outn 0.8 guard 0.5 fp 0.8 rfold 0.5 fn 0.8 near_guard 0.5}]
match cascodes.sd {outp cmref outn}
match cascodes.sd {fp rfold fn}
# a second tap row over the 18 um cascode strip, tied like the one under the
# sources, keeps it within the latch-up reach
set cascodes_tap_top [expr {$y - 0.3}]
set cascodes_bottom [expr {$cascodes_tap_top - 1.1 - 18}]
set y [channel cascodes.gate [expr {$cascodes_bottom - 0.5}] -1 {bpc 0.5}]
set devices {}
for {set k 0} {$k < $slots} {incr k} {
    lappend devices cascode$k sky130_fd_pr__pfet_01v8 18 0.8 2
}
# the row sits 1.2 um left of the axis so that its bias diode clears the ring
row cascodes $cascodes_bottom bottom -1.2 $devices
mos xmb4 sky130_fd_pr__pfet_01v8 3.5 1 1 [expr {[lindex $row_span(cascodes) 1] + 0.4}] $cascodes_bottom bottom cascodes

set drain_net(A) outp
set drain_net(B) outn
set drain_net(R) cmref
for {set k 0} {$k < $slots} {incr k} {
    set part [lindex $matched_order $k]
    tie cascode$k 0 $source_net($part)
    tie cascode$k 1 $drain_net($part)
    tie cascode$k 2 $source_net($part)
}
tie xmb4 0 bpc
tie xmb4 1 vdd
gate cascode0 0 xmb4 0 bpc

# n-well and its taps
set nwell_bottom [expr {$y - 1.2}]
area nwell [expr {-$half_width}] $nwell_bottom $half_width $nwell_top
tap_ring n [expr {-$half_width + 0.3}] [expr {$nwell_bottom + 0.3}] [expr {$half_width - 0.3}] [expr {$nwell_top - 0.3}]
tap_ring n [expr {-$half_core + 0.3}] [expr {$nwell_bottom + 0.3}] [expr {$half_core - 0.3}] [expr {$nwell_top - 0.3}]
tap n [expr {-$half_core + 0.3}] [expr {$middle_tap_top - 0.5}] [expr {$half_core - 0.3}] $middle_tap_top
tap n [expr {-$half_core + 0.3}] [expr {$sources_tap_top - 0.5}] [expr {$half_core - 0.3}] $sources_tap_top 0
tap n [expr {-$half_core + 0.3}] [expr {$cascodes_tap_top - 0.5}] [expr {$half_core - 0.3}] $cascodes_tap_top 0

foreach key {sources.sd cascodes.sd} {
    bus $key vdd [expr {-$half_core + 0.35}] [expr {$half_core - 0.35}]
    via1 [expr {-$half_core + 0.55}] [slot_y $key vdd]
    via1 [expr {$half_core - 0.55}] [slot_y $key vdd]
}
foreach net {fp fn rfold guard bp bnc} {
    bus sources.sd $net $core_left $core_right
}
foreach net {bpc cmref outn outp guard rfold fn fp near_guard} {
    bus cascodes.sd $net $core_left $core_right
}
bus sources.gate bp $core_left $core_right
bus cascodes.gate bpc $core_left $core_right

# vdd rail
set vdd_rail_y [expr {$nwell_top + 0.25}]
area m2 [expr {-$half_width}] [expr {$nwell_top - 0.75}] $half_width [expr {$nwell_top + 1.25}]
for {set x -33.5} {$x <= 33.5} {set x [expr {$x + 2.0}]} {
    via1 $x [expr {$nwell_top - 0.55}]
}
# vdd trunks and guard buses
foreach x {-18.0 -14.4 14.4 18.0} {
    via2 $x $vdd_rail_y
    via2 $x [slot_y sources.sd guard]
    via2 $x [slot_y cascodes.sd guard]
    via2 $x [slot_y cascodes.sd near_guard]
    trunk vdd $x 1.0 [list $vdd_rail_y sources.sd cascodes.sd [slot_y cascodes.sd near_guard]]
}

# nmos region
set nmos_ring_top [expr {$nwell_bottom - 0.5}]

# sink cascodes
set y [channel sinkcascodes.gate [expr {$nmos_ring_top - 1.2}] -1 {bnc 0.5}]
set sinkcascodes_top [expr {$y - 0.5}]
set y [channel sinkcascodes.sd [expr {$sinkcascodes_top - 4 - 0.5}] -1 {near_guard 0.5 outp 0.8 cmref 0.5 outn 0.8 guard 0.5 sp 0.5 rsink 0.5 sn 0.5 vss 1.0 bnc 0.5}]
match sinkcascodes.sd {outp cmref outn}
match sinkcascodes.sd {sp rsink sn}
set devices {}
for {set k 0} {$k < $slots} {incr k} {
    lappend devices sinkcascode$k sky130_fd_pr__nfet_01v8 4 0.5 1
}
row sinkcascodes $sinkcascodes_top top 0.0 $devices
mos xmb6 sky130_fd_pr__nfet_01v8 1 1.6 1 [expr {[lindex $row_span(sinkcascodes) 1] + 0.4}] $sinkcascodes_top top sinkcascodes

set sink_net(A) sp
set sink_net(B) sn
set sink_net(R) rsink
for {set k 0} {$k < $slots} {incr k} {
    set part [lindex $matched_order $k]
    tie sinkcascode$k 0 $sink_net($part)
    tie sinkcascode$k 1 $drain_net($part)
}
tie xmb6 0 bnc
tie xmb6 1 vss
gate sinkcascode0 0 xmb6 0 bnc

# sinks
set y [channel sinks.sd [expr {$y - 0.3}] -1 {vss 1.0 sp 0.5 rsink 0.5 sn 0.5 guard 0.5}]
match sinks.sd {sp rsink sn}
set sinks_bottom [expr {$y - 0.5 - 4.5}]
set y [channel sinks.gate [expr {$sinks_bottom - 0.5}] -1 {cmg 0.5 cmref 0.5}]
set devices {}
for {set k 0} {$k < $slots} {incr k} {
    lappend devices sink$k sky130_fd_pr__nfet_01v8 4.5 0.75 1
}
row sinks $sinks_bottom bottom 0.0 $devices

for {set k 0} {$k < $slots} {incr k} {
    tie sink$k 0 vss
    tie sink$k 1 $sink_net([lindex $matched_order $k])
}
gate sink0 0 sink4 0 cmg
gate sink5 0 sink6 0 cmref
gate sink7 0 sink11 0 cmg

# nmos guard ring
set nmos_ring_bottom [expr {$y - 0.9}]
tap_ring p [expr {-$half_core + 0.3}] $nmos_ring_bottom [expr {$half_core - 0.3}] $nmos_ring_top
foreach key {sinkcascodes.sd sinks.sd} {
    foreach net {vss guard near_guard} {
        if {![info exists slot($key,$net)]} {
            continue
        }
        bus $key $net [expr {-$half_core + 0.35}] [expr {$half_core - 0.35}]
        via1 [expr {-$half_core + 0.55}] [slot_y $key $net]
        via1 [expr {$half_core - 0.55}] [slot_y $key $net]
    }
}
foreach net {outp outn cmref sp sn rsink bnc} {
    bus sinkcascodes.sd $net $core_left $core_right
}
foreach net {rsink sn sp} {
    bus sinks.sd $net $core_left $core_right
}
bus sinkcascodes.gate bnc $core_left $core_right
bus sinks.gate cmg $core_left $core_right
bus sinks.gate cmref $core_left $core_right

# input pair pocket
# the pair's body is the tail: a deep n-well pocket with its n-well ring on
# vdd, and inside it a p-well with its own tap ring on the tail.
set pocket_half 14.5
set dnwell_top [expr {$nmos_ring_bottom - 1.0}]
set y [channel pair.sd [expr {$dnwell_top - 2.9}] -1 {rtail 0.5 guard 0.5 fp 0.8 rfold 0.5 fn 0.8 tail 1.0}]
match pair.sd {fp rfold fn}
set pair_bottom [expr {$y - 0.5 - 5}]
set y [channel pair.gate [expr {$pair_bottom - 0.5}] -1 {tail 0.5 topp 0.5 vcm 0.5 topn 0.5 guard 0.5}]
match pair.gate {topp vcm topn}
set dnwell_bottom [expr {$y - 2.9}]
row pair $pair_bottom bottom 0.0 {
    xmr2a sky130_fd_pr__nfet_01v8_lvt 5 0.5 2
    pair sky130_fd_pr__nfet_01v8_lvt 5 0.5 22
    xmr2b sky130_fd_pr__nfet_01v8_lvt 5 0.5 2
}

# two-finger units between end dummies
set input_net(A) topp
set input_net(B) topn
set pair_drain(A) fp
set pair_drain(B) fn
set pair_order {A B B A A B B A A B}
tie pair 0 tail
tie pair 1 tail
gate pair 0 pair 0 tail
for {set k 0} {$k < 10} {incr k} {
    set part [lindex $pair_order $k]
    tie pair [expr {2 * $k + 2}] $pair_drain($part)
    tie pair [expr {2 * $k + 3}] tail
    gate pair [expr {2 * $k + 1}] pair [expr {2 * $k + 2}] $input_net($part)
}
tie pair 22 tail
gate pair 21 pair 21 tail
foreach name {xmr2a xmr2b} {
    tie $name 0 rtail
    tie $name 1 rfold
    tie $name 2 rtail
    gate $name 0 $name 1 vcm
}

set dnwell_left [expr {-$pocket_half}]
set dnwell_right $pocket_half
area dnwell $dnwell_left $dnwell_bottom $dnwell_right $dnwell_top
area pwell [expr {$dnwell_left + 1.5}] [expr {$dnwell_bottom + 1.5}] [expr {$dnwell_right - 1.5}] [expr {$dnwell_top - 1.5}]
frame nwell [expr {$dnwell_left - 0.5}] [expr {$dnwell_bottom - 0.5}] [expr {$dnwell_right + 0.5}] [expr {$dnwell_top + 0.5}] 2.0
tap_ring n [expr {$dnwell_left + 0.2}] [expr {$dnwell_bottom + 0.2}] [expr {$dnwell_right - 0.2}] [expr {$dnwell_top - 0.2}]
tap_ring p [expr {$dnwell_left + 2.0}] [expr {$dnwell_bottom + 2.0}] [expr {$dnwell_right - 2.0}] [expr {$dnwell_top - 2.0}]
set pocket_left [expr {$dnwell_left + 2.05}]
set pocket_right [expr {$dnwell_right - 2.05}]
foreach key {pair.sd pair.gate} {
    foreach net {tail guard} {
        bus $key $net $pocket_left $pocket_right
        via1 [expr {$pocket_left + 0.2}] [slot_y $key $net]
        via1 [expr {$pocket_right - 0.2}] [slot_y $key $net]
    }
}
foreach net {rtail rfold fn fp} {
    bus pair.sd $net [expr {$pocket_left + 0.8}] [expr {$pocket_right - 0.8}]
}
foreach net {topp topn vcm} {
    bus pair.gate $net [expr {$pocket_left + 0.8}] [expr {$pocket_right - 0.8}]
}

# tail and bias mirror
set mirror_half 13.0
set mirror_ring_top [expr {$dnwell_bottom - 1.0}]
set y [channel mirror.sd [expr {$mirror_ring_top - 1.2}] -1 {vss 1.0 bpc 0.5 bp 0.5 ibias 0.5 rtail 0.5 tail 1.0}]
set mirror_bottom [expr {$y - 0.5 - 8}]
set y [channel mirror.gate [expr {$mirror_bottom - 0.5}] -1 {ibias 0.5}]
set mirror_ring_bottom [expr {$y - 0.9}]
row mirror $mirror_bottom bottom 0.0 {
    xmb1 sky130_fd_pr__nfet_01v8 4 1 1
    xmb0 sky130_fd_pr__nfet_01v8 4 1 1
    xmr1a sky130_fd_pr__nfet_01v8 8 1 1
    tail sky130_fd_pr__nfet_01v8 8 1 10
    xmr1b sky130_fd_pr__nfet_01v8 8 1 1
    xmb3 sky130_fd_pr__nfet_01v8 4 1 1
}

tie xmb1 0 bp
tie xmb1 1 vss
tie xmb0 0 ibias
tie xmb0 1 vss
for {set i 0} {$i <= 10} {incr i} {
    tie tail $i [expr {$i % 2 ? "tail" : "vss"}]
}
tie xmr1a 0 rtail
tie xmr1a 1 vss
tie xmr1b 0 vss
tie xmr1b 1 rtail
tie xmb3 0 vss
tie xmb3 1 bpc
gate xmb1 0 xmb3 0 ibias

tap_ring p [expr {-$mirror_half}] $mirror_ring_bottom $mirror_half $mirror_ring_top
bus mirror.sd vss [expr {-$mirror_half + 0.05}] [expr {$mirror_half - 0.05}]
via1 [expr {-$mirror_half + 0.25}] [slot_y mirror.sd vss]
via1 [expr {$mirror_half - 0.25}] [slot_y mirror.sd vss]
foreach net {bpc bp ibias rtail tail} {
    bus mirror.sd $net [expr {-$mirror_half + 0.8}] [expr {$mirror_half - 0.8}]
}
bus mirror.gate ibias [expr {-$mirror_half + 0.8}] [expr {$mirror_half - 0.8}]

# vss rail
set vss_rail_y [expr {$mirror_ring_bottom - 0.55}]
area m2 [expr {-$mirror_half}] [expr {$mirror_ring_bottom - 1.55}] $mirror_half [expr {$mirror_ring_bottom + 0.45}]
for {set x -12.0} {$x <= 12.0} {set x [expr {$x + 2.0}]} {
    via1 $x [expr {$mirror_ring_bottom + 0.25}]
}

# core trunks
# the replica's nets run on the axis or in mirrored pairs, and so does every
# bias net that the output links cross.
trunk cmref 0.0 0.5 {cascodes.sd sinkcascodes.sd sinks.gate}
trunk tail 0.0 0.8 {pair.sd mirror.sd}
trunk fp -1.2 0.8 {sources.sd cascodes.sd pair.sd}
trunk fn 1.2 0.8 {sources.sd cascodes.sd pair.sd}
trunk outp -3.6 0.8 {cascodes.sd sinkcascodes.sd}
trunk outn 3.6 0.8 {cascodes.sd sinkcascodes.sd}
trunk sp -4.8 0.5 {sinkcascodes.sd sinks.sd}
trunk sn 4.8 0.5 {sinkcascodes.sd sinks.sd}
foreach s {-1 1} {
    trunk rfold [expr {$s * 2.4}] 0.5 {sources.sd cascodes.sd pair.sd}
    trunk rsink [expr {$s * 3.6}] 0.5 {sinkcascodes.sd sinks.sd}
    trunk bp [expr {$s * 6.0}] 0.5 {sources.gate sources.sd mirror.sd}
    trunk bpc [expr {$s * 7.2}] 0.5 {cascodes.sd cascodes.gate mirror.sd}
    trunk bnc [expr {$s * 8.4}] 0.5 {sources.sd sinkcascodes.gate sinkcascodes.sd}
}
trunk rtail 8.4 0.5 {pair.sd mirror.sd}
trunk ibias -8.4 0.5 {mirror.sd mirror.gate}

# pocket and ring ties
foreach s {-1 1} {
    set x [expr {$s * 10.8}]
    stack $x [expr {$nwell_bottom + 0.55}]
    stack $x [expr {$dnwell_top - 0.45}]
    area m3 [expr {$x - 0.4}] [expr {$dnwell_top - 0.65}] [expr {$x + 0.4}] [expr {$nwell_bottom + 0.75}]
    set x [expr {$s * 12.0}]
    stack $x [expr {$nmos_ring_bottom + 0.25}]
    stack $x [expr {$mirror_ring_top - 0.25}]
    via2 $x [slot_y mirror.sd vss]
    via2 $x $vss_rail_y
    area m3 [expr {$x - 0.5}] [expr {$vss_rail_y - 0.2}] [expr {$x + 0.5}] [expr {$nmos_ring_bottom + 0.45}]
}

# switches, control buffers and sense capacitors
# the p half sits on the left and the n half mirrors it on the right; the
# left side buffers sh and the right side rst, each for both halves.
# each side stacks its switches above and below its buffers, so that the
# buffer trunks never pass a switch's source or drain bus.
proc group {key edge side center model l specs mirror} {
    set entries {}
    foreach {name w nf gate_net nets} $specs {
        if {$mirror} {
            set nets [lreverse $nets]
        }
        lappend entries [list $name $w $nf $gate_net $nets]
    }
    if {$mirror} {
        set entries [lreverse $entries]
    }
    set devices {}
    foreach entry $entries {
        lassign $entry name w nf
        lappend devices $name $model $w $l $nf
    }
    row $key $edge $side $center $devices
    foreach entry $entries {
        lassign $entry name w nf gate_net nets
        set i 0
        foreach net $nets {
            tie $name $i $net
            incr i
        }
        gate $name 0 $name [expr {$nf - 1}] $gate_net
    }
}

array set side_net {
    left,top topp left,out outp left,cf cfp
    left,input sh left,stage1 shb left,stage2 shp left,stage3 shn
    right,top topn right,out outn right,cf cfn
    right,input rst right,stage1 rsb right,stage2 rsp right,stage3 rsn
}
array set sign {left -1 right 1}
array set cap_name {left xcc1 right xcc2}
array set summing_column {left {xs1a 1} right {xs3a 0}}

# name, width, fingers, gate, columns
# the pmos summing-node switch sits at the core end of its row, under its
# own trunk, so that no output column or bus passes the summing node there.
set pmos_switches(left) {
    xr2 10 1 rsn {vcm outp}
    xr6 4 1 rsn {vcm cfp}
    xa2 10 1 rsp {cfp outp}
    xs2 12 4 shn {vcm topp vcm topp vcm}
}
set pmos_switches(right) {
    xr4 10 1 rsn {vcm outn}
    xr8 4 1 rsn {vcm cfn}
    xa4 10 1 rsp {cfn outn}
    xs4 12 4 shn {vcm topn vcm topn vcm}
}
set nmos_switches(left) {
    xs1a 12 1 shp {vcm topp}
    xs1b 12 1 shp {vcm topp}
    xr1 5 1 rsp {vcm outp}
    xr5 2 1 rsp {vcm cfp}
    xa1 5 1 rsn {cfp outp}
}
set nmos_switches(right) {
    xs3a 12 1 shp {vcm topn}
    xs3b 12 1 shp {vcm topn}
    xr3 5 1 rsp {vcm outn}
    xr7 2 1 rsp {vcm cfn}
    xa3 5 1 rsn {cfn outn}
}

# the refresh switches sit at the outer end of the right rows, next to the
# cms and cmref trunks, so that their short buses cross no control trunk.
set pmos_buffers(left) {
    xsb2 2 1 sh {vdd shb}
    xsb4 12 1 shb {vdd shp}
    xsb6 12 1 shp {vdd shn}
}
set pmos_buffers(right) {
    xr10 1 1 rsn {cms cmref}
    xrb2 2 1 rst {vdd rsb}
    xrb4 6 1 rsb {vdd rsp}
    xrb6 6 1 rsp {vdd rsn}
}
set nmos_buffers(left) {
    xsb1 1 1 sh {vss shb}
    xsb3 6 1 shb {vss shp}
    xsb5 6 1 shp {vss shn}
}
set nmos_buffers(right) {
    xr9 1 1 rsp {cms cmref}
    xrb1 1 1 rst {vss rsb}
    xrb3 3 1 rsb {vss rsp}
    xrb5 3 1 rsp {vss rsn}
}
set extra_slots(left) {}
set extra_slots(right) {cmref 0.5 cms 0.5}

# trunk lanes
# cf, vcm and the summing node stay clear of the buffer rows, with vss
# lanes between them and the controls; cms keeps 1.34 um from the sense cap.
# the vcm lane runs between the output and the summing node: side by side
# they added 8 fF to the feedback capacitor.
array set lane {
    cf 21.95 out 22.9 vcm 24.0 top 24.9 guard 25.7
    stage3 26.5 stage2 27.3 stage1 28.1 input 28.9
    cross0 29.7 cross1 30.5 outer_guard 31.3 cmref 32.1 cms 33.9
}
array set cross_nets {left {rsn rsp} right {shn shp}}

set side_center 28.0

# sense capacitors
# each plate keeps 1.34 um from the cms lane and stays clear of the core's buses
set cap_side 10.0
set cap_center 26.5
set cap_y -5.3
set cap_feed_y [expr {$cap_y - $cap_side / 2.0 - 1.6}]

# control links over the cascode devices
set control_y [expr {[slot_y cascodes.sd fn] - 2.5}]
# the cms link runs above the bottom-plate feeds of the sense capacitors
array set link_y [list cms 0.75 outp [expr {$nwell_bottom - 0.6}] \
    outn [expr {$nwell_bottom - 0.6}] cmref [expr {$nwell_bottom - 2.6}]]
foreach net {rsn rsp shn shp} {
    set link_y($net) $control_y
    set control_y [expr {$control_y - 1.0}]
}

# pmos side and nmos buffers
foreach side {left right} {
    set s $sign($side)
    set mirror [expr {$side eq "right"}]
    set center [expr {$s * $side_center}]
    foreach part {top out cf input stage1 stage2 stage3} {
        set $part $side_net($side,$part)
    }

    # sense capacitor
    # the right one is mirrored so that both bottom-plate feeds face the
    # core; the plates leave on metal 4 because metal 3 must keep 1.34 um
    # from the cap.
    set cap_x [expr {$s * $cap_center}]
    set half [expr {$cap_side / 2.0}]
    box [grid [expr {$cap_x - $half - 0.93}]]um [grid [expr {$cap_y - $half - 0.2}]]um \
        [grid [expr {$cap_x - $half - 0.93}]]um [grid [expr {$cap_y - $half - 0.2}]]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $cap_name($side) w $cap_side l $cap_side
    if {$mirror} {
        select cell $cap_name($side)
        sideways
    }
    area m4 [expr {$cap_x + $s * 3.5}] [expr {$cap_y + $half - 0.5}] [expr {$cap_x + $s * 1.5}] [expr {$link_y(cms) + 0.25}]
    set out_x [expr {$cap_x - $s * ($half + 0.67)}]
    set out_lane [expr {$s * $lane(out)}]
    area m4 [expr {$out_x - 0.24}] [expr {$cap_y - $half + 0.1}] [expr {$out_x + 0.24}] [expr {$cap_feed_y - 0.25}]
    area m4 $out_x [expr {$cap_feed_y - 0.25}] $out_lane [expr {$cap_feed_y + 0.25}]
    via3 $out_lane $cap_feed_y

    # pmos switches
    set y [channel $side.pswitch.sd -11.5 -1 [list $out 0.8 $cf 0.5 vcm 0.8 $top 0.8]]
    set edge [expr {$y - 0.5 - 12}]
    set y [channel $side.pswitch.gate [expr {$edge - 0.5}] -1 {shn 0.5 rsn 0.5 rsp 0.5}]
    group $side.pswitch $edge bottom $center sky130_fd_pr__pfet_01v8_lvt 0.35 $pmos_switches($side) $mirror

    # pmos buffers
    set y [channel $side.pbuffer.sd [expr {$y - 0.3}] -1 [concat [list $stage3 0.5 $stage2 0.5 $stage1 0.5 vdd 1.0] $extra_slots($side)]]
    set edge [expr {$y - 0.5 - 12}]
    set gate_slots [list $stage2 0.5 $stage1 0.5 $input 0.5]
    if {$side eq "right"} {
        lappend gate_slots rsn 0.5
    }
    set y [channel $side.pbuffer.gate [expr {$edge - 0.5}] -1 $gate_slots]
    group $side.pbuffer $edge bottom $center sky130_fd_pr__pfet_01v8 0.15 $pmos_buffers($side) $mirror

    # nmos buffers
    set y [channel $side.nbuffer.gate [expr {$nmos_ring_top - 1.2}] -1 [list $input 0.5 $stage1 0.5 $stage2 0.5]]
    set edge [expr {$y - 0.5}]
    set y [channel $side.nbuffer.sd [expr {$edge - 6 - 0.5}] -1 [concat $extra_slots($side) [list vss 1.0 $stage1 0.5 $stage2 0.5 $stage3 0.5]]]
    group $side.nbuffer $edge top $center sky130_fd_pr__nfet_01v8 0.15 $nmos_buffers($side) $mirror
    set buffer_bottom($side) $y
}

# nmos switches, level on both halves
set switch_top [expr {min($buffer_bottom(left), $buffer_bottom(right)) - 0.3}]
foreach side {left right} {
    set s $sign($side)
    set mirror [expr {$side eq "right"}]
    set center [expr {$s * $side_center}]
    foreach part {top out cf} {
        set $part $side_net($side,$part)
    }
    set y [channel $side.nswitch.gate $switch_top -1 {rsn 0.5 rsp 0.5 shp 0.5}]
    set edge [expr {$y - 0.5}]
    set y [channel $side.nswitch.sd [expr {$edge - 12 - 0.5}] -1 [list $out 0.8 $cf 0.5 vcm 0.8 $top 0.8]]
    group $side.nswitch $edge top $center sky130_fd_pr__nfet_01v8_lvt 0.15 $nmos_switches($side) $mirror
    tap_ring p [expr {min($s * 20.7, $s * 34.2)}] [expr {$y - 0.9}] [expr {max($s * 20.7, $s * 34.2)}] $nmos_ring_top
}

# side trunks
foreach side {left right} {
    set s $sign($side)
    foreach part {top out cf input stage1 stage2 stage3} {
        set $part $side_net($side,$part)
    }
    # the supply buses stop short of the core's ring, where a core vss bus
    # may run at nearly the same height; the outer ring ties them.
    foreach {key net} {pbuffer.sd vdd nbuffer.sd vss} {
        bus $side.$key $net [expr {$s * 21.5}] [expr {$s * ($half_width - 0.35)}]
        via1 [expr {$s * 33.95}] [slot_y $side.$key $net]
    }

    trunk $out [expr {$s * $lane(out)}] 0.8 [list $cap_feed_y $side.pswitch.sd $side.nswitch.sd $link_y($out)]
    foreach {part net stops} [list \
            vcm vcm [list $side.pswitch.sd $side.nswitch.sd [slot_y pair.gate vcm]] \
            cf $cf [list $side.pswitch.sd $side.nswitch.sd] \
            stage3 $stage3 [list $side.pbuffer.sd $side.nbuffer.sd] \
            stage2 $stage2 [list $side.pbuffer.sd $side.pbuffer.gate $side.nbuffer.sd $side.nbuffer.gate $side.nswitch.gate] \
            stage1 $stage1 [list $side.pbuffer.sd $side.pbuffer.gate $side.nbuffer.sd $side.nbuffer.gate] \
            input $input [list $side.pbuffer.gate $side.nbuffer.gate]] {
        set trunk_x($side,$net) [expr {$s * $lane($part)}]
        trunk $net $trunk_x($side,$net) 0.5 $stops
    }
    foreach net $cross_nets($side) part {cross0 cross1} {
        set trunk_x($side,$net) [expr {$s * $lane($part)}]
    }

    # summing-node trunk
    # the nmos output switches lie outside the summing-node lane, so below
    # the control trunks the trunk steps out over the outer summing-node
    # switch; the output bus then ends short of it.
    set step_y [expr {[slot_y $side.nswitch.gate shp] - 0.7}]
    set step_x [column_x {*}$summing_column($side)]
    trunk $top [expr {$s * $lane(top)}] 0.5 [list $side.pswitch.sd $step_y]
    area m3 [expr {$s * $lane(top)}] [expr {$step_y - 0.2}] $step_x [expr {$step_y + 0.2}]
    trunk $top $step_x 0.5 [list $step_y $side.nswitch.sd [slot_y pair.gate $top]]
    set trunk_x($side,$top) $step_x

    # guard lanes
    set guard_stops [list $side.nbuffer.sd [slot_y $side.pswitch.gate shn] [slot_y $side.nswitch.gate shp]]
    trunk vss [expr {$s * $lane(guard)}] 0.5 $guard_stops
    if {$side eq "right"} {
        trunk vss $lane(outer_guard) 0.5 $guard_stops
    }
}
set trunk_x(right,cmref) $lane(cmref)
set trunk_x(right,cms) $lane(cms)

# nets across the halves
trunk shn $trunk_x(left,shn) 0.5 [list left.pswitch.gate left.pbuffer.sd left.nbuffer.sd $link_y(shn)]
trunk shp $trunk_x(left,shp) 0.5 [list left.pbuffer.sd left.pbuffer.gate left.nbuffer.sd left.nbuffer.gate left.nswitch.gate $link_y(shp)]
trunk rsn $trunk_x(left,rsn) 0.5 [list left.pswitch.gate left.nswitch.gate $link_y(rsn)]
trunk rsp $trunk_x(left,rsp) 0.5 [list left.pswitch.gate left.nswitch.gate $link_y(rsp)]
trunk rsn $trunk_x(right,rsn) 0.5 [list right.pswitch.gate right.pbuffer.sd right.pbuffer.gate right.nbuffer.sd right.nswitch.gate $link_y(rsn)]
trunk rsp $trunk_x(right,rsp) 0.5 [list right.pswitch.gate right.pbuffer.sd right.pbuffer.gate right.nbuffer.sd right.nbuffer.gate right.nswitch.gate $link_y(rsp)]
trunk shn $trunk_x(right,shn) 0.5 [list right.pswitch.gate $link_y(shn)]
trunk shp $trunk_x(right,shp) 0.5 [list right.nswitch.gate $link_y(shp)]
trunk cmref $trunk_x(right,cmref) 0.5 [list right.pbuffer.sd right.nbuffer.sd $link_y(cmref)]
trunk cms $trunk_x(right,cms) 0.5 [list $link_y(cms) right.pbuffer.sd right.nbuffer.sd]
foreach net {rsn rsp shn shp} {
    link $net $link_y($net) $trunk_x(left,$net) $trunk_x(right,$net) [list $trunk_x(left,$net) $trunk_x(right,$net)]
}
link cms $link_y(cms) [expr {-$side_center - 2.5}] $trunk_x(right,cms) [list $trunk_x(right,cms)]
link outp $link_y(outp) -$lane(out) -3.6 [list -$lane(out) -3.6]
link outn $link_y(outn) 3.6 $lane(out) [list 3.6 $lane(out)]

# the cmref link runs as far left as right so that both halves see it.
link cmref $link_y(cmref) -$trunk_x(right,cmref) $trunk_x(right,cmref) [list 0.0 $trunk_x(right,cmref)]
via2 -9.6 [slot_y pair.gate topp]
via2 9.6 [slot_y pair.gate topn]
via2 -10.0 [slot_y pair.gate vcm]
via2 10.0 [slot_y pair.gate vcm]
link topp [slot_y pair.gate topp] $trunk_x(left,topp) -9.6 [list $trunk_x(left,topp) -9.6]
link topn [slot_y pair.gate topn] 9.6 $trunk_x(right,topn) [list 9.6 $trunk_x(right,topn)]
link vcm [slot_y pair.gate vcm] $trunk_x(left,vcm) $trunk_x(right,vcm) [list $trunk_x(left,vcm) -10.0 10.0 $trunk_x(right,vcm)]

# side buses, cut to their contacts
foreach name [concat [array names slot left.*] [array names slot right.*]] {
    lassign [split $name ,] key net
    if {$net ni {vdd vss}} {
        short_bus $key $net
    }
}

# ports and probed nets
set index 0
proc pin {name layer x y} {
    global index
    label_on $name $layer $x $y
    port make [incr index]
}
pin vdd metal2 0.0 $vdd_rail_y
pin vss metal2 0.0 $vss_rail_y
pin ibias metal2 0.0 [slot_y mirror.gate ibias]
pin vcm metal4 0.0 [slot_y pair.gate vcm]
pin topp metal2 -5.0 [slot_y pair.gate topp]
pin topn metal2 5.0 [slot_y pair.gate topn]
pin cfp metal2 $trunk_x(left,cfp) [slot_y left.pswitch.sd cfp]
pin cfn metal2 $trunk_x(right,cfn) [slot_y right.pswitch.sd cfn]
pin outp metal2 -10.0 [slot_y sinkcascodes.sd outp]
pin outn metal2 10.0 [slot_y sinkcascodes.sd outn]
pin sh metal2 $trunk_x(left,sh) [slot_y left.pbuffer.gate sh]
pin rst metal2 $trunk_x(right,rst) [slot_y right.pbuffer.gate rst]
pin cms metal4 0.0 $link_y(cms)
pin cmg metal2 0.0 [slot_y sinks.gate cmg]
foreach {name key} {tail pair.sd fp sources.sd fn sources.sd sp sinkcascodes.sd sn sinkcascodes.sd bp sources.gate bpc cascodes.gate bnc sinkcascodes.gate cmref sinks.gate} {
    label_on $name metal2 0.5 [slot_y $key $name]
}

# checks and output
select top cell
drc on
drc style drc(full)
drc check
drc catchup
puts "resamp drc count: [drc list count total]"
select top cell
puts "resamp bbox: [box values]"
writeall force
gds write resamp
quit -noprompt
