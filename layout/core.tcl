units microns
snap internal
drc off

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
cd $out
# Magic would load cells left by an earlier run and paint over them.
foreach old [glob -nocomplain *.mag core.gds] {
    file delete $old
}

# GRID
# Tracks are met2 at 0.5 um pitch in three channels per cell: nMOS sources and drains
# below the nMOS row, gates between the rows, pMOS sources and drains above the pMOS row.
# Stubs are met1, jumpers between channels met3.
set pitch 0.5
set gap 0.48        ;# between device boxes, keeps guard-ring taps 0.31 um apart
set jumper_w 0.4
set track_w 0.28    ;# as tall as a via2 pad, so pads leave no notch
set rail_w 0.9
# The folded rows share the gnd rail, so each row lands its gnd vias on its own half
# of it, to keep the met1 pads of the two rows apart.
set gnd_via_y 0.23

proc snap5 {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap5 $x1] [snap5 $y1] [snap5 $x2] [snap5 $y2]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.225}] [expr {$y - 0.225}] [expr {$x + 0.225}] [expr {$y + 0.225}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc mcon {x y} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

proc vline {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc hline {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

# SIZES FROM THE SCHEMATIC
# Every device takes w and l from its line in circuits/, so a size change there redraws here.
proc read_sizes {file} {
    global size
    set handle [open [file join $::root circuits $file]]
    set subckt ""
    foreach line [split [read $handle] \n] {
        set words [string tolower [regexp -all -inline {\S+} $line]]
        if {[lindex $words 0] eq ".subckt"} {
            set subckt [lindex $words 1]
        } elseif {[regexp {^x} [lindex $words 0]] && [regexp {sky130_fd_pr__} $line]} {
            foreach word $words {
                if {[regexp {^(w|l)=([0-9.e+-]+)$} $word -> key value]} {
                    set size($subckt,[lindex $words 0],$key) $value
                }
            }
        }
    }
    close $handle
}

foreach file {slew_sensor.spice ground_sensor.spice schmitt.spice vco.spice vco_stage.spice} {
    read_sizes $file
}

proc device_size {subckt inst parts} {
    global size
    if {![info exists size($subckt,$inst,w)]} {
        error "no size for $inst in $subckt"
    }
    set w [expr {$size($subckt,$inst,w) / $parts}]
    if {abs($w * 200.0 - round($w * 200.0)) > 1e-6} {
        error "$inst in $subckt: $parts parts of w=$size($subckt,$inst,w) fall off the 5 nm grid"
    }
    return [list [snap5 $w] $size($subckt,$inst,l)]
}

# DEVICE CELLS
# One generated cell per type and size. Gate contacts face the gate channel only.
load devices
set device_count 0
proc device_cell {type w l} {
    global device_cell device_box device_count
    set key $type,$w,$l
    if {[info exists device_cell($key)]} {
        return $device_cell($key)
    }
    load devices
    box values 0 0 0 0
    set name gen[incr device_count]
    if {$type eq "n"} {
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $w l $l nf 1 guard 1 topc 1 botc 0
    } else {
        magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name w $w l $l nf 1 guard 1 topc 0 botc 1
    }
    set cell [instance list celldef $name]
    load $cell
    set device_box($cell) [property FIXED_BBOX]
    set device_cell($key) $cell
    return $cell
}

# A gate net lands on its own row's gate tracks if it has them, else on the other row's.
proc gate_track {tracks channel net} {
    set other [expr {$channel eq "gate_n" ? "gate_p" : "gate_n"}]
    foreach name [list $channel $other] {
        if {[dict exists $tracks $name $net]} {
            return [list $name [dict get $tracks $name $net]]
        }
    }
    error "no gate track for $net"
}

# BLOCK
# spec keys: pmos, nmos ({subckt inst parts source gate drain ?inward?} left to right), bottom,
# gate_n, gate_p, top (track nets, outward from the row; a sublist shares one track),
# jumpers ({net x}), edges ({net channel side}), and optional aligned, width, nmos_height,
# pmos_height, vdd_y.
proc block {name spec} {
    global pitch gap jumper_w track_w rail_w gnd_via_y device_box track block_width block_vdd

    # Devices stand in columns. With aligned columns the n-th nMOS and the n-th pMOS share a
    # centre, so gate stubs of the two rows meet only where they carry the same net.
    set aligned [expr {[dict exists $spec aligned] && [dict get $spec aligned]}]
    set units {}
    foreach type {n p} key {nmos pmos} {
        set list {}
        foreach entry [dict get $spec $key] {
            lassign $entry subckt inst parts source gate drain inward
            if {$inward eq ""} {set inward 0}
            lassign [device_size $subckt $inst $parts] w l
            set cell [device_cell $type $w $l]
            lassign $device_box($cell) bx1 by1 bx2 by2
            for {set part 0} {$part < $parts} {incr part} {
                lappend list [list $cell [expr {$bx2 - $bx1}] [expr {$by2 - $by1}] $l $source $gate $drain $inward $subckt/$inst]
            }
        }
        dict set units $type $list
    }
    set columns {}
    foreach type {n p} {
        set index 0
        foreach unit [dict get $units $type] {
            set width [expr {[lindex $unit 1] + $gap}]
            set column [expr {$aligned ? $index : "$type$index"}]
            if {![dict exists $columns $column] || [dict get $columns $column] < $width} {
                dict set columns $column $width
            }
            incr index
        }
    }
    set rows {}
    set anchors {}
    foreach type {n p} {
        set cursor 0.0
        set height 0.0
        set placed {}
        set index 0
        foreach unit [dict get $units $type] {
            lassign $unit cell width box_height l source gate drain inward id
            set column [dict get $columns [expr {$aligned ? $index : "$type$index"}]]
            set center [expr {$cursor + $column / 2.0}]
            if {![dict exists $anchors $id]} {dict set anchors $id [list $center $l]}
            lappend placed [list $cell $center $width $box_height $l $source $gate $drain $inward]
            set cursor [expr {$cursor + $column}]
            set height [expr {max($height, $box_height)}]
            incr index
        }
        dict set rows $type [list $placed $cursor $height]
    }
    lassign [dict get $rows n] nmos_placed nmos_width nmos_height
    lassign [dict get $rows p] pmos_placed pmos_width pmos_height
    if {[dict exists $spec nmos_height]} {set nmos_height [dict get $spec nmos_height]}
    if {[dict exists $spec pmos_height]} {set pmos_height [dict get $spec pmos_height]}
    set width [expr {max($nmos_width, $pmos_width)}]
    if {[dict exists $spec width]} {set width [expr {max($width, [dict get $spec width])}]}
    set width [snap5 $width]

    # CHANNEL HEIGHTS
    set y [expr {$rail_w / 2.0 + 0.3 - $pitch}]
    foreach nets [dict get $spec bottom] {
        set y [expr {$y + $pitch}]
        foreach net $nets {dict set tracks bottom $net $y}
    }
    set nmos_bottom [expr {$y + 0.4}]
    set nmos_top [expr {$nmos_bottom + $nmos_height}]
    set y [expr {$nmos_top + 0.4 - $pitch}]
    foreach channel {gate_n gate_p} {
        foreach nets [dict get $spec $channel] {
            set y [expr {$y + $pitch}]
            foreach net $nets {dict set tracks $channel $net $y}
        }
    }
    set pmos_bottom [expr {$y + 0.4}]
    set pmos_top [expr {$pmos_bottom + $pmos_height}]
    set y [expr {$pmos_top + 0.4 - $pitch}]
    foreach nets [dict get $spec top] {
        set y [expr {$y + $pitch}]
        foreach net $nets {dict set tracks top $net $y}
    }
    set vdd_y [expr {$y + $pitch}]
    if {[dict exists $spec vdd_y]} {
        if {[dict get $spec vdd_y] < $vdd_y} {error "$name needs vdd at $vdd_y or above"}
        set vdd_y [dict get $spec vdd_y]
    }
    dict set tracks bottom gnd $gnd_via_y
    dict set tracks top vdd $vdd_y

    load $name
    set reach [dict create]

    # NMOS ROW, gates up, sources and drains down
    # An inward drain turns up past the gate contact into the gate channel instead.
    foreach device $nmos_placed {
        lassign $device cell x box_width box_height l source gate drain inward
        set yc [expr {$nmos_top - $box_height / 2.0}]
        box values 0 0 0 0
        getcell $cell child 0 0 parent [snap5 $x] [snap5 $yc]
        set offset [expr {$l / 2.0 + 0.145}]
        set ends [list [list $source [expr {$x - $offset}]]]
        if {$inward} {
            set jx [expr {$x + max(0.145, $l / 2.0 - 0.02) + 0.655}]
            set ty [gate_track $tracks gate_n $drain]
            rect metal1 [expr {$x + $l / 2.0 + 0.03}] [expr {$nmos_top - 1.015}] [expr {$jx + 0.115}] [expr {$nmos_top - 0.785}]
            vline metal1 $jx [expr {$nmos_top - 1.015}] [expr {[lindex $ty 1] + 0.16}] 0.23
            via1 $jx [lindex $ty 1]
            dict lappend reach [lindex $ty 0],$drain [list $jx 0.16]
        } else {
            lappend ends [list $drain [expr {$x + $offset}]]
        }
        foreach end $ends {
            lassign $end net sx
            set ty [dict get $tracks bottom $net]
            vline metal1 $sx [expr {$ty - 0.16}] [expr {$yc - 0.155}] 0.23
            via1 $sx $ty
            dict lappend reach bottom,$net [list $sx 0.16]
        }
        set ty [gate_track $tracks gate_n $gate]
        vline metal1 $x [expr {$nmos_top - 0.51}] [expr {[lindex $ty 1] + 0.16}] 0.23
        via1 $x [lindex $ty 1]
        dict lappend reach [lindex $ty 0],$gate [list $x 0.16]
        set edge [expr {$x - $box_width / 2.0}]
        set tap_y [expr {$nmos_top - $box_height + 0.35}]
        mcon $edge $tap_y
        vline metal1 $edge [expr {$gnd_via_y - 0.16}] $tap_y 0.23
        via1 $edge $gnd_via_y
    }

    # PMOS ROW, gates down, sources and drains up
    foreach device $pmos_placed {
        lassign $device cell x box_width box_height l source gate drain inward
        set yc [expr {$pmos_bottom + $box_height / 2.0}]
        box values 0 0 0 0
        getcell $cell child 0 0 parent [snap5 $x] [snap5 $yc]
        set offset [expr {$l / 2.0 + 0.145}]
        set ends [list [list $source [expr {$x - $offset}]]]
        if {$inward} {
            set jx [expr {$x + max(0.145, $l / 2.0 - 0.02) + 0.655}]
            set ty [gate_track $tracks gate_p $drain]
            rect metal1 [expr {$x + $l / 2.0 + 0.03}] [expr {$pmos_bottom + 0.835}] [expr {$jx + 0.115}] [expr {$pmos_bottom + 1.065}]
            vline metal1 $jx [expr {[lindex $ty 1] - 0.16}] [expr {$pmos_bottom + 1.065}] 0.23
            via1 $jx [lindex $ty 1]
            dict lappend reach [lindex $ty 0],$drain [list $jx 0.16]
        } else {
            lappend ends [list $drain [expr {$x + $offset}]]
        }
        foreach end $ends {
            lassign $end net sx
            set ty [dict get $tracks top $net]
            vline metal1 $sx [expr {$yc + 0.18}] [expr {$ty + 0.16}] 0.23
            via1 $sx $ty
            dict lappend reach top,$net [list $sx 0.16]
        }
        set ty [gate_track $tracks gate_p $gate]
        vline metal1 $x [expr {[lindex $ty 1] - 0.16}] [expr {$pmos_bottom + 0.515}] 0.23
        via1 $x [lindex $ty 1]
        dict lappend reach [lindex $ty 0],$gate [list $x 0.16]
        set edge [expr {$x - $box_width / 2.0}]
        set tap_y [expr {$pmos_bottom + $box_height - 0.35}]
        mcon $edge $tap_y
        vline metal1 $edge $tap_y [expr {$vdd_y + 0.16}] 0.23
        via1 $edge $vdd_y
    }
    rect nwell 0 [expr {$pmos_bottom - 0.265}] $width [expr {$pmos_top + 0.265}]

    # JUMPERS
    # A jumper stands at an x of its own, or right of the drain of an anchor device and then
    # stepped on until its via2 clears the via1s of its net and every other jumper.
    set jumper_xs {}
    foreach jumper [dict get $spec jumpers] {
        set channels {}
        set net [lindex $jumper 0]
        foreach channel {bottom gate_n gate_p top} {
            if {[dict exists $tracks $channel $net]} {lappend channels $channel}
        }
        if {[llength $channels] < 2} {error "$name: jumper $net meets one track only"}
        if {[llength $jumper] == 3} {
            lassign $jumper net subckt inst
            lassign [dict get $anchors $subckt/$inst] ax al
            set x [expr {$ax + $al / 2.0 + 0.52}]
            for {set step 0} {$step < 40} {incr step} {
                set clear 1
                foreach other $jumper_xs {
                    if {abs($other - $x) < 0.8} {set clear 0}
                }
                foreach channel $channels {
                    if {![dict exists $reach $channel,$net]} continue
                    foreach point [dict get $reach $channel,$net] {
                        if {abs([lindex $point 0] - $x) < 0.3} {set clear 0}
                    }
                }
                if {$clear} break
                set x [expr {$x + 0.1}]
            }
            if {!$clear} {error "$name: no place for the jumper of $net"}
        } else {
            lassign $jumper net x
        }
        lappend jumper_xs $x
        set ys {}
        foreach channel $channels {
            set ty [dict get $tracks $channel $net]
            lappend ys $ty
            via2 $x $ty
            dict lappend reach $channel,$net [list $x 0.19]
        }
        vline metal3 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}] $jumper_w
    }

    # TRACKS
    set ends [dict create]
    foreach edge [dict get $spec edges] {
        lassign $edge net channel side
        dict lappend ends $channel,$net $side
        dict lappend reach $channel,$net [list [expr {$side eq "left" ? 0.0 : $width}] 0.0]
    }
    dict for {key points} $reach {
        lassign [split $key ,] channel net
        if {($channel eq "bottom" && $net eq "gnd") || ($channel eq "top" && $net eq "vdd")} continue
        set ty [dict get $tracks $channel $net]
        set x1 $width
        set x2 0.0
        foreach point $points {
            lassign $point px half
            set x1 [expr {min($x1, $px - $half)}]
            set x2 [expr {max($x2, $px + $half)}]
        }
        set x1 [expr {max(0.0, $x1)}]
        set x2 [expr {min($width, $x2)}]
        if {[dict exists $ends $channel,$net]} {
            if {"left" in [dict get $ends $channel,$net]} {set x1 0.0}
            if {"right" in [dict get $ends $channel,$net]} {set x2 $width}
        }
        hline metal2 $ty $x1 $x2 $track_w
        dict set track $name $channel $net [list $ty $x1 $x2]
    }
    hline metal2 0.0 0 $width $rail_w
    hline metal2 $vdd_y 0 $width 0.4

    set block_width($name) $width
    set block_vdd($name) $vdd_y
    foreach channel {bottom gate_n gate_p top} {
        if {[dict exists $tracks $channel]} {
            dict for {net ty} [dict get $tracks $channel] {
                set ::track_y($name,$channel,$net) $ty
            }
        }
    }
}

# RING CELLS
# Stage 1, vco_stage and the tap share one grid, so straps, rails and the ring track run
# straight through abutting cells. The ring track is the lowest gate track: a stage's input
# comes in on its left and its output, brought down and up past the gate contacts, leaves
# on its right. The run and keeper tracks are spare in vco_stage. Each strap has an empty
# slot or a spare track on both sides, because the coupling to the neighbouring strap was a
# third of each slew strap's wiring charge.
set ring_nmos_height 0.0
set ring_pmos_height 0.0
foreach {type subckt inst} {n vco_stage xmns n vco_stage xmni n vco xmnr n schmitt xmn1
                            p vco_stage xmps p vco_stage xmpi p vco xmk p schmitt xmp1} {
    lassign [device_size $subckt $inst 1] w l
    set cell [device_cell $type $w $l]
    lassign $device_box($cell) bx1 by1 bx2 by2
    if {$type eq "n"} {
        set ring_nmos_height [expr {max($ring_nmos_height, $by2 - $by1)}]
    } else {
        set ring_pmos_height [expr {max($ring_pmos_height, $by2 - $by1)}]
    }
}
set ring_grid [dict create aligned 1 gate_p {} nmos_height $ring_nmos_height pmos_height $ring_pmos_height \
    gate_n {{in out} run vsn {} vgn n2 {} vgp {} vsp} bottom {nv nr} top {pv spare} jumpers {}]
set straps {vsn vgn vgp vsp}

proc strap_edges {} {
    set edges {}
    foreach net $::straps {
        lappend edges [list $net gate_n left] [list $net gate_n right]
    }
    return $edges
}

# The inverter pair stands first, then the slew pair and the ground pair side by side, alike.
block vco_stage [dict merge $ring_grid [dict create \
    pmos {{vco_stage xmpi 1 pv in out 1} {vco_stage xmps 1 vdd vsp pv} {vco_stage xmpg 1 vdd vgp pv}} \
    nmos {{vco_stage xmni 1 nv in out 1} {vco_stage xmns 1 gnd vsn nv} {vco_stage xmng 1 gnd vgn nv}} \
    edges [concat [strap_edges] {{in gate_n left} {out gate_n right}}]]]
set stage_pitch $block_width(vco_stage)

# Stage 1 takes the run nMOS under its keeper, so its inverter stands third and its input
# lies close to stage 15 across the rail.
block stage1 [dict merge $ring_grid [dict create \
    top {pv kx} \
    pmos {{vco xmps 1 vdd vsp pv} {vco xmpg 1 vdd vgp pv} {vco xmpi 1 pv in out 1} {vco xmkr 1 vdd run kx} {vco xmk 1 kx n2 out 1}} \
    nmos {{vco xmns 1 gnd vsn nv} {vco xmng 1 gnd vgn nv} {vco xmni 1 nr in out 1} {vco xmnr 1 nv run nr}} \
    edges [concat [strap_edges] {{in gate_n left} {out gate_n right} {run gate_n left} {n2 gate_n right}}]]]
set first_width $block_width(stage1)

# Clock tap, on the ring grid: the inverter next to stage 15, then the Schmitt. Its input track
# runs the whole width, so stage 15 and the first stage both reach it. The Schmitt's input
# sits on the run track and its output on the keeper track. The supply jumpers stand beside
# the last Schmitt column, so the cell is drawn once to find its width.
set tap_spec [dict merge $ring_grid [dict create \
    gate_n {in mid vsn {} vgn out {} vgp {} vsp} \
    bottom {x vdd} \
    top {y gnd} \
    pmos {{vco xmtp 1 vdd in mid 1} {schmitt xmp1 1 vdd mid y} {schmitt xmp2 1 y mid out 1} {schmitt xmp3 1 y out gnd}} \
    nmos {{vco xmtn 1 gnd in mid 1} {schmitt xmn1 1 gnd mid x} {schmitt xmn2 1 x mid out 1} {schmitt xmn3 1 x out vdd}} \
    jumpers {{vdd 0.0} {gnd 0.8}} \
    edges [concat [strap_edges] {{in gate_n left} {in gate_n right}}]]]
block tap_probe $tap_spec
set tap_width $block_width(tap_probe)
cellname delete tap_probe
block tap [dict merge $tap_spec [dict create \
    jumpers [list [list vdd [expr {$tap_width - 0.43}]] [list gnd [expr {$tap_width - 1.23}]]]]]

# SENSORS
# Gate tracks are split, nMOS gates below and pMOS gates above, so gate stubs never meet.
# Inner nodes are brought into the gate channel past the gate contacts, like the ring, and
# each jumper stands beside the device that drives its net, to keep the nodes short.
set slew_pmos {
    {schmitt xmp1 1 vdd pad y} {schmitt xmp2 1 y pad sch 1} {schmitt xmp3 1 y sch gnd}
    {slew_sensor xmpa1 1 vdd pad rise 1} {slew_sensor xmpa2 1 vdd sch rise 1}
    {slew_sensor xmpo1 2 vdd pad no} {slew_sensor xmpo2 2 no sch fall 1}
    {slew_sensor xmpf 1 vdd fall fallb 1}
    {slew_sensor xmpm1 1 vdd slew_en freeze 1} {slew_sensor xmpm2 1 vdd rise freeze 1} {slew_sensor xmpm3 1 vdd fallb freeze 1}
    {slew_sensor xmpb 1 vdd freeze freezeb 1} {slew_sensor xmpi 1 vdd freezeb vsn_in 1} {slew_sensor xmpt 1 freezeb gnd vsp_in 1}
    {slew_sensor xmpn 2 vdd vsn_in vsn} {slew_sensor xmpp 2 vdd vsp_in vsp}
}
set slew_nmos {
    {schmitt xmn1 1 gnd pad x} {schmitt xmn2 1 x pad sch 1} {schmitt xmn3 1 x sch vdd}
    {slew_sensor xmna1 1 na pad rise 1} {slew_sensor xmna2 1 gnd sch na}
    {slew_sensor xmno1 1 gnd pad fall 1} {slew_sensor xmno2 1 gnd sch fall 1}
    {slew_sensor xmnf 1 gnd fall fallb 1}
    {slew_sensor xmnm1 1 m1 slew_en freeze 1} {slew_sensor xmnm2 1 m2 rise m1} {slew_sensor xmnm3 1 gnd fallb m2}
    {slew_sensor xmnb 1 gnd freeze freezeb 1} {slew_sensor xmni 1 gnd freezeb vsn_in 1} {slew_sensor xmnt 1 freezeb vdd vsp_in 1}
    {slew_sensor xmnn 1 gnd vsn_in vsn} {slew_sensor xmnp 1 gnd vsp_in vsp}
}
set slew_gates {pad sch slew_en rise fall fallb freeze freezeb}
set ground_pmos {
    {ground_sensor xmpe 1 vdd ground_en enb 1} {ground_sensor xmp1 1 vdd enb p1} {ground_sensor xmp2 1 p1 gndi sense 1}
    {ground_sensor xmpr 1 vdd sense trip 1} {ground_sensor xmpd1 1 vdd trip tripb 1} {ground_sensor xmpd2 1 vdd tripb vgnb 1}
    {ground_sensor xmpn 1 vdd vgnb vgn} {ground_sensor xmpp 2 vdd tripb vgp}
}
set ground_nmos {
    {ground_sensor xmne 1 gnd ground_en enb 1} {ground_sensor xmn1 4 gnd gndi sense 1} {ground_sensor xmn2 1 gnd enb sense 1}
    {ground_sensor xmnr 1 gnd sense trip 1} {ground_sensor xmnd1 1 gnd trip tripb 1} {ground_sensor xmnd2 1 gnd tripb vgnb 1}
    {ground_sensor xmnn 1 gnd vgnb vgn} {ground_sensor xmnp 1 gnd tripb vgp}
}
set ground_gates {ground_en gndi enb sense trip tripb vgnb}

set slew_jumpers {
    {vdd schmitt xmn1} {sch schmitt xmn2} {gnd schmitt xmp3} {pad slew_sensor xmpa1}
    {rise slew_sensor xmpa2} {fall slew_sensor xmno2} {fallb slew_sensor xmnf}
    {slew_en slew_sensor xmnm1} {freeze slew_sensor xmnm3} {vsn slew_sensor xmnn}
    {vsp slew_sensor xmnp} {freezeb slew_sensor xmpb} {vsn_in slew_sensor xmni} {vsp_in slew_sensor xmnt}
}
set ground_jumpers {
    {ground_en ground_sensor xmne} {enb ground_sensor xmp1} {gndi ground_sensor xmp2}
    {sense ground_sensor xmpr} {trip ground_sensor xmpd1} {tripb ground_sensor xmpd2}
    {vgnb ground_sensor xmpn} {vgn ground_sensor xmnn} {vgp ground_sensor xmnp}
}

set slew_spec [dict create \
    pmos $slew_pmos nmos $slew_nmos \
    bottom {{x freezeb} vdd na m1 m2 vsn vsp} \
    gate_n [concat $slew_gates vsn_in vsp_in vdd] gate_p [concat $slew_gates vsn_in vsp_in gnd] \
    top {{y freezeb} gnd no vsn vsp} \
    jumpers $slew_jumpers \
    edges {{pad gate_n left} {slew_en gate_n left} {vsn top right} {vsp top right}}]
set ground_spec [dict create \
    pmos $ground_pmos nmos $ground_nmos \
    bottom {vgn spare vgp} \
    gate_n $ground_gates gate_p $ground_gates \
    top {p1 vgn spare vgp} \
    jumpers $ground_jumpers \
    edges {{gndi gate_n left} {ground_en gate_n left} {vgn top right} {vgp top right}}]

# Both sensors take the taller one's vdd height, so their rails meet.
block slew_probe $slew_spec
block ground_probe $ground_spec
set sensor_vdd [expr {max($block_vdd(slew_probe), $block_vdd(ground_probe))}]
cellname delete slew_probe
cellname delete ground_probe
block slew_sensor [dict merge $slew_spec [dict create vdd_y $sensor_vdd]]
block ground_sensor [dict merge $ground_spec [dict create vdd_y $sensor_vdd]]

# TOP CELL
# Folded row: stages 1 to 8 run right along y > 0, stages 9 to 15 come back, turned by
# 180 degrees, along y < 0 and end at the tap. Both rows share the gnd rail at y = 0. The
# return row is shifted so that stage 9's input gate lies right under stage 8's output, and
# the fold and the return to stage 1 cross little more than the rail.
load core
proc slot_x {slot} {
    return [expr {$::first_width + ($slot - 1) * $::stage_pitch}]
}
lassign [dict get $track vco_stage gate_n in] ring_y in_start in_end
lassign [dict get $track vco_stage gate_n out] ring_y out_start out_end
set stage_gate [expr {$in_end - 0.16}]
set stage_output [expr {$out_start + 0.16}]
set shift [expr {$stage_output + $stage_gate - $stage_pitch}]

box values 0 0 0 0
getcell stage1 child 0 0 parent 0 0
for {set stage 2} {$stage <= 8} {incr stage} {
    getcell vco_stage child 0 0 parent [snap5 [slot_x [expr {$stage - 1}]]] 0
}
set return_x [expr {[slot_x 7] + $shift}]
for {set stage 9} {$stage <= 15} {incr stage} {
    set x [expr {$return_x - ($stage - 9) * $stage_pitch}]
    getcell vco_stage 180 child 0 0 parent [snap5 [expr {$x + $stage_pitch}]] 0
}
set tap_end [expr {$return_x - 6 * $stage_pitch}]
set tap_x [expr {$tap_end - $tap_width}]
getcell tap 180 child 0 0 parent [snap5 $tap_end] 0

proc riser {x y1 y2} {
    via2 $x $y1
    via2 $x $y2
    vline metal3 $x [expr {min($y1, $y2) - 0.2}] [expr {max($y1, $y2) + 0.2}] $::jumper_w
}
# fold, n8
riser [expr {[slot_x 7] + $stage_output + 0.4}] $ring_y [expr {-$ring_y}]
# return, n15 to stage 1 and the tap, clear of the gate vias on both sides
lassign [dict get $track stage1 gate_n in] ring_y first_start first_end
riser [expr {$first_end - 0.16 - 0.95}] $ring_y [expr {-$ring_y}]
# keeper gate, n2, along the spare track of stage 2 and down to its output
set n2_y $track_y(stage1,gate_n,n2)
set n2_x [expr {[slot_x 1] + ($out_start + $out_end) / 2.0}]
hline metal2 $n2_y $first_width [expr {$n2_x + 0.19}] $track_w
riser $n2_x $n2_y $ring_y

# SENSOR PLACEMENT
# The gap between the sensors and the rows holds the strap and vdd risers, measured from
# the left end of the rows.
set row_left [expr {min(0.0, $tap_x)}]
set gap_width 6.6
set slew_x [expr {$row_left - $gap_width - $block_width(slew_sensor)}]
set sensor_gap 2.0
set ground_x [expr {$slew_x - $sensor_gap - $block_width(ground_sensor)}]
getcell slew_sensor child 0 0 parent [snap5 $slew_x] 0
getcell ground_sensor child 0 0 parent [snap5 $ground_x] 0

# rails
hline metal2 0.0 [expr {$ground_x + $block_width(ground_sensor)}] $slew_x $rail_w
hline metal2 $sensor_vdd [expr {$ground_x + $block_width(ground_sensor)}] $slew_x 0.4
hline metal2 0.0 [expr {$slew_x + $block_width(slew_sensor)}] 0 $rail_w

set ring_vdd $block_vdd(vco_stage)
set vdd_x [expr {$row_left - 5.0}]
hline metal2 $ring_vdd $vdd_x 0 0.4
hline metal2 [expr {-$ring_vdd}] $vdd_x $tap_x 0.4
hline metal2 $sensor_vdd [expr {$slew_x + $block_width(slew_sensor)}] $vdd_x 0.4
via2 $vdd_x $ring_vdd
via2 $vdd_x [expr {-$ring_vdd}]
via2 $vdd_x $sensor_vdd
vline metal3 $vdd_x [expr {-$ring_vdd - 0.2}] [expr {$sensor_vdd + 0.2}] $jumper_w

# STRAPS
# Each strap leaves both rows on met2 to its own met3 riser in the gap. The sensor outputs
# reach the risers on met4, the ground sensor's across the slew sensor. A strap never runs
# beside its complement (vsn and vsp, vgn and vgp), which swings the other way.
set riser_x [dict create vsn [expr {$row_left - 1.0}] vgn [expr {$row_left - 1.8}] \
    vsp [expr {$row_left - 2.6}] vgp [expr {$row_left - 3.4}]]
set feed_y [dict create vsn 1.5 vgn 2.5 vsp 3.5 vgp 4.5]
set feed_x [dict create vsn [expr {$row_left - 4.2}] vsp [expr {$row_left - 5.8}] \
    vgn [expr {$slew_x - 1.6}] vgp [expr {$slew_x - 0.4}]]
set sensor_of [dict create vsn slew_sensor vsp slew_sensor vgn ground_sensor vgp ground_sensor]
set sensor_x [dict create slew_sensor $slew_x ground_sensor $ground_x]
foreach net $straps {
    set x [dict get $riser_x $net]
    set y $track_y(vco_stage,gate_n,$net)
    hline metal2 $y 0 [expr {$x - 0.19}] $track_w
    hline metal2 [expr {-$y}] $tap_x [expr {$x - 0.19}] $track_w
    via2 $x $y
    via2 $x [expr {-$y}]

    set sensor [dict get $sensor_of $net]
    set out_y $track_y($sensor,top,$net)
    set out_start [expr {[dict get $sensor_x $sensor] + $block_width($sensor)}]
    set fx [dict get $feed_x $net]
    set fy [dict get $feed_y $net]
    hline metal2 $out_y $out_start [expr {$fx + 0.19}] $track_w
    via2 $fx $out_y
    vline metal3 $fx $out_y $fy $jumper_w
    via3 $fx $fy
    hline metal4 $fy $fx $x 0.3
    via3 $x $fy
    vline metal3 $x [expr {-$y - 0.2}] [expr {max($y, $fy) + 0.2}] $jumper_w
}

# PORTS
proc port_label {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    box values [snap5 $x1] [snap5 $y1] [snap5 $x2] [snap5 $y2]
    label $name c $layer
    port make $index
}

set y $track_y(slew_sensor,gate_n,pad)
port_label pad metal2 $slew_x [expr {$y - 0.1}] [expr {$slew_x + 0.3}] [expr {$y + 0.1}] 1
set y $track_y(ground_sensor,gate_n,gndi)
port_label gndi metal2 $ground_x [expr {$y - 0.1}] [expr {$ground_x + 0.3}] [expr {$y + 0.1}] 2
set y $track_y(slew_sensor,gate_n,slew_en)
port_label slew_en metal2 $slew_x [expr {$y - 0.1}] [expr {$slew_x + 0.3}] [expr {$y + 0.1}] 3
set y $track_y(ground_sensor,gate_n,ground_en)
port_label ground_en metal2 $ground_x [expr {$y - 0.1}] [expr {$ground_x + 0.3}] [expr {$y + 0.1}] 4
set y $track_y(stage1,gate_n,run)
port_label run metal2 0 [expr {$y - 0.1}] 0.3 [expr {$y + 0.1}] 5
# clk is the tap output track, turned with the tap
set clk_y [expr {-$track_y(tap,gate_n,out)}]
set clk_x [expr {$tap_end - [lindex [dict get $track tap gate_n out] 1]}]
port_label clk metal2 [expr {$clk_x - 0.3}] [expr {$clk_y - 0.14}] $clk_x [expr {$clk_y + 0.14}] 6
port_label vdd metal2 [expr {$row_left - 1.0}] [expr {$ring_vdd - 0.2}] [expr {$row_left - 0.4}] [expr {$ring_vdd + 0.2}] 7
port_label gnd metal2 [expr {$row_left - 1.0}] -0.2 [expr {$row_left - 0.4}] 0.2 8

# OUTPUT
cellname delete devices
writeall force {*}[lsearch -all -inline -not -exact [cellname list allcells] (UNNAMED)]
gds write core.gds
select top cell
puts "core box: [box values]"
quit -noprompt
