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
# The folded rows share the vss rail, so each row lands its vss vias on its own half
# of it, to keep the met1 pads of the two rows apart.
set gnd_via_y 0.23

proc snap5 {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# Ring cells are painted through a frame: origin, then a mirror in x and in y (1 or -1).
set frame {0 0 1 1}
set painting 1
proc rect {layer x1 y1 x2 y2} {
    if {!$::painting} return
    lassign $::frame ox oy sx sy
    set ax1 [expr {$ox + $sx * $x1}]
    set ax2 [expr {$ox + $sx * $x2}]
    set ay1 [expr {$oy + $sy * $y1}]
    set ay2 [expr {$oy + $sy * $y2}]
    box values [snap5 [expr {min($ax1, $ax2)}]] [snap5 [expr {min($ay1, $ay2)}]] \
        [snap5 [expr {max($ax1, $ax2)}]] [snap5 [expr {max($ay1, $ay2)}]]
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
    dict set tracks bottom vss $gnd_via_y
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
        if {($channel eq "bottom" && $net eq "vss") || ($channel eq "top" && $net eq "vdd")} continue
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


# SENSORS
# Gate tracks are split, nMOS gates below and pMOS gates above, so gate stubs never meet.
# Inner nodes are brought into the gate channel past the gate contacts, like the ring, and
# each jumper stands beside the device that drives its net, to keep the nodes short.
set slew_pmos {
    {slew_sensor xmsp1 1 vdd pad y} {slew_sensor xmsp2 1 y pad sco 1} {slew_sensor xmsp3 1 y sco vss}
    {slew_sensor xmps1 1 vdd sco scb 1} {slew_sensor xmps2 1 vdd scb sch 1}
    {slew_sensor xmpa1 1 vdd pad rise 1} {slew_sensor xmpa2 1 vdd sch rise 1}
    {slew_sensor xmpo1 2 vdd pad no} {slew_sensor xmpo2 2 no sch fall 1}
    {slew_sensor xmpf 1 vdd fall fallb 1}
    {slew_sensor xmpm1 1 vdd slew_en freeze 1} {slew_sensor xmpm2 1 vdd rise freeze 1} {slew_sensor xmpm3 1 vdd fallb freeze 1}
    {slew_sensor xmpb 1 vdd freeze freezeb 1} {slew_sensor xmpi 1 vdd freezeb vsn_in 1} {slew_sensor xmpt 1 freezeb vss vsp_in 1}
    {slew_sensor xmpn 2 vdd vsn_in vsn} {slew_sensor xmpp 2 vdd vsp_in vsp}
}
set slew_nmos {
    {slew_sensor xmsn1 1 vss pad x} {slew_sensor xmsn2 1 x pad sco 1} {slew_sensor xmsn3 1 x sco vdd}
    {slew_sensor xmns1 1 vss sco scb 1} {slew_sensor xmns2 1 vss scb sch 1}
    {slew_sensor xmna1 1 na sch rise 1} {slew_sensor xmna2 1 vss pad na}
    {slew_sensor xmno1 1 vss pad fall 1} {slew_sensor xmno2 1 vss sch fall 1}
    {slew_sensor xmnf 1 vss fall fallb 1}
    {slew_sensor xmnm1 1 m1 slew_en freeze 1} {slew_sensor xmnm2 1 m2 rise m1} {slew_sensor xmnm3 1 vss fallb m2}
    {slew_sensor xmnb 1 vss freeze freezeb 1} {slew_sensor xmni 1 vss freezeb vsn_in 1} {slew_sensor xmnt 1 freezeb vdd vsp_in 1}
    {slew_sensor xmnn 1 vss vsn_in vsn} {slew_sensor xmnp 1 vss vsp_in vsp}
}
set slew_gates {pad sco scb sch slew_en rise fall fallb freeze freezeb}
set ground_pmos {
    {ground_sensor xmpe 1 vdd ground_en enb 1} {ground_sensor xmp1 1 vdd enb p1} {ground_sensor xmp2 1 p1 gndi sense 1}
    {ground_sensor xmpr 1 vdd sense trip 1} {ground_sensor xmpd1 1 vdd trip tripb 1} {ground_sensor xmpd2 1 vdd tripb vgnb 1}
    {ground_sensor xmpn 1 vdd vgnb vgn} {ground_sensor xmpp 2 vdd tripb vgp}
}
set ground_nmos {
    {ground_sensor xmne 1 vss ground_en enb 1} {ground_sensor xmn1 4 vss gndi sense 1} {ground_sensor xmn2 1 vss enb sense 1}
    {ground_sensor xmnr 1 vss sense trip 1} {ground_sensor xmnd1 1 vss trip tripb 1} {ground_sensor xmnd2 1 vss tripb vgnb 1}
    {ground_sensor xmnn 1 vss vgnb vgn} {ground_sensor xmnp 1 vss tripb vgp}
}
set ground_gates {ground_en gndi enb sense trip tripb vgnb}

set slew_jumpers {
    {vdd slew_sensor xmsn1} {sco slew_sensor xmsn2} {scb slew_sensor xmns1} {sch slew_sensor xmns2} {vss slew_sensor xmsp3} {pad slew_sensor xmpa1}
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
    gate_n [concat $slew_gates vsn_in vsp_in vdd] gate_p [concat $slew_gates vsn_in vsp_in vss] \
    top {{y freezeb} vss no vsn vsp} \
    jumpers $slew_jumpers \
    edges {{pad gate_n left} {slew_en gate_n left} {vsn bottom right} {vsp bottom right}}]
set ground_spec [dict create \
    pmos $ground_pmos nmos $ground_nmos \
    bottom {vgn spare vgp} \
    gate_n $ground_gates gate_p $ground_gates \
    top {p1 vgn spare vgp} \
    jumpers $ground_jumpers \
    edges {{gndi gate_n left} {ground_en gate_n left} {vgn bottom right} {vgp bottom right}}]

# Both sensors take the taller one's vdd height.
block slew_probe $slew_spec
block ground_probe $ground_spec
set sensor_vdd [expr {max($block_vdd(slew_probe), $block_vdd(ground_probe))}]
cellname delete slew_probe
cellname delete ground_probe
block slew_sensor [dict merge $slew_spec [dict create vdd_y $sensor_vdd]]
block ground_sensor [dict merge $ground_spec [dict create vdd_y $sensor_vdd]]


# RING GEOMETRY
# The ring is painted device by device in two rows that share the vss rail at y = 0. Every
# row is drawn in the frame of the top row (nMOS next to the rail, pMOS above it) and is
# mirrored into place by the frame. Heights are fixed by the straps: between the rail and its
# nMOS each row has a band for the gate pads of its slew and ground pairs and the slew strap's
# track, and another between its pMOS and its vdd rail, and no ring node runs in these bands.
set diff_gap 0.27      ;# between diffusions of different nets
set contact_width 0.29 ;# licon with 0.06 to the gate on either side
set endcap 0.13
set low_pad 0.47       ;# ground pair pads, clear of the rail's met1
set high_pad 0.82      ;# slew pair pads and track, 0.35 over the ground pads so that met2 clears
set band_gap 0.51      ;# diffusion edge to the slew pads, clear of the inverter gate's endcap

proc ring_width {list} {
    set width 0.0
    foreach {subckt inst} $list {
        lassign [device_size $subckt $inst 1] w l
        set width [expr {max($width, $w)}]
    }
    return $width
}
set nmos_width [ring_width {vco_stage xmni vco_stage xmns vco_stage xmng vco xmni vco xmns vco xmng}]
set pmos_width [ring_width {vco_stage xmpi vco_stage xmps vco_stage xmpg vco xmpi vco xmps vco xmpg}]
set nmos_top [expr {$high_pad + $band_gap + $nmos_width}]
set pmos_bottom [expr {$nmos_top + 0.6}] ;# input pad licons keep 0.19 from ndiff, 0.235 from pdiff
set pmos_top [expr {$pmos_bottom + $pmos_width}]
set vdd_y [expr {$pmos_top + $band_gap + $high_pad}]
# middle of the row: ring track (li) and input pads above, poly jogs below
set ring_y [expr {$nmos_top + 0.275}]
# gr runs along the top band at the height of the run nMOS licons, clear of the ground pads
set gr_y [expr {$nmos_top - [lindex [device_size vco xmnr 2] 0] + 0.145}]
if {$gr_y - 0.085 < $low_pad + 0.255} {error "gr has no room above the ground pair's pads"}

# FRAME
proc frame {ox oy sx sy} {
    set ::frame [list $ox $oy $sx $sy]
}

# DEVICE CHAIN
# items: {r NET CONTACT ?WIDTH? ?EDGE?} for a diffusion region, {g NET SUBCKT INST ?PARTS?} for
# a gate, PARTS being the number of fingers the device is split into.
# CONTACT is 0, 1, left or right. EDGE inner or outer makes the contact a single licon at the
# edge next to the middle of the row or at the far edge, to keep li short: outputs meet in the
# middle, stack nodes and rails need none there. nMOS hang down from nmos_top, pMOS stand on
# pmos_bottom, so a wider device grows away from the middle of the row. Where a region joins a
# narrow and a wide gate, its wide part keeps 0.075 from the narrow gate's endcap.
# Returns one list per item: kind net x1 x2 y1 y2 and, for a contacted region, its licon box.
proc chain {type x0 items} {
    set placed {}
    set x $x0
    foreach item $items {
        if {[lindex $item 0] eq "g"} {
            lassign $item kind net subckt inst parts
            if {$parts eq ""} {set parts 1}
            lassign [device_size $subckt $inst $parts] w l
            if {$type eq "n"} {
                set y1 [expr {$::nmos_top - $w}]
                set y2 $::nmos_top
            } else {
                set y1 $::pmos_bottom
                set y2 [expr {$::pmos_bottom + $w}]
            }
            lappend placed [list g $net $x [expr {$x + $l}] $y1 $y2]
            set x [expr {$x + $l}]
        } else {
            lassign $item kind net contact width edge
            lappend placed [list r $net $x $width $contact $edge]
            set x [expr {$x + ($width eq "" ? 0.0 : $width)}]
        }
    }

    # region widths that were left open depend on the neighbouring gates
    set result {}
    set count [llength $placed]
    set x $x0
    for {set index 0} {$index < $count} {incr index} {
        set item [lindex $placed $index]
        if {[lindex $item 0] eq "g"} {
            lassign $item kind net gx1 gx2 y1 y2
            set l [expr {$gx2 - $gx1}]
            lappend result [list g $net $x [expr {$x + $l}] $y1 $y2]
            set x [expr {$x + $l}]
            continue
        }
        lassign $item kind net rx width contact edge
        set left [expr {$index > 0 ? [lindex $placed [expr {$index - 1}]] : ""}]
        set right [expr {$index < $count - 1 ? [lindex $placed [expr {$index + 1}]] : ""}]
        set ranges {}
        foreach gate [list $left $right] {
            if {$gate ne ""} {lappend ranges [lrange $gate 4 5]}
        }
        set stepped [expr {[llength $ranges] == 2 && [lindex $ranges 0] ne [lindex $ranges 1]}]
        if {$width eq ""} {
            set width [expr {$stepped ? 0.325 : ($contact ne "0" ? $::contact_width : 0.21)}]
        }
        lappend result [list r $net $x [expr {$x + $width}] $ranges $contact $stepped $edge]
        set x [expr {$x + $width}]
    }

    # paint
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set contact_layer [expr {$type eq "n" ? "ndiffc" : "pdiffc"}]
    set out {}
    foreach item $result {
        if {[lindex $item 0] eq "g"} {
            lassign $item kind net x1 x2 y1 y2
            rect $diff $x1 $y1 $x2 $y2
            rect poly $x1 [expr {$y1 - $::endcap}] $x2 [expr {$y2 + $::endcap}]
            lappend out $item
            continue
        }
        lassign $item kind net x1 x2 ranges contact stepped edge
        set y1 [tcl::mathfunc::max {*}[lmap range $ranges {lindex $range 0}]]
        set y2 [tcl::mathfunc::min {*}[lmap range $ranges {lindex $range 1}]]
        rect $diff $x1 $y1 $x2 $y2
        if {$stepped} {
            lassign $ranges left right
            set wide_width [expr {min($x2 - $x1 - 0.075, $::contact_width)}]
            if {[lindex $left 1] - [lindex $left 0] > [lindex $right 1] - [lindex $right 0]} {
                rect $diff $x1 [lindex $left 0] [expr {$x1 + $wide_width}] [lindex $left 1]
            } else {
                rect $diff [expr {$x2 - $wide_width}] [lindex $right 0] $x2 [lindex $right 1]
            }
        }
        set box {}
        if {$contact ne "0"} {
            switch -- $contact {
                left {set cx1 [expr {$x1 + 0.06}]}
                right {set cx1 [expr {$x2 - 0.23}]}
                default {set cx1 [expr {($x1 + $x2) / 2.0 - 0.085}]}
            }
            set cy1 [expr {$y1 + 0.06}]
            set cy2 [expr {$y2 - 0.06}]
            if {($edge eq "inner") == ($type eq "n") && $edge ne ""} {
                set cy1 [expr {$cy2 - 0.17}]
            } elseif {$edge ne ""} {
                set cy2 [expr {$cy1 + 0.17}]
            }
            set box [list $cx1 $cy1 [expr {$cx1 + 0.17}] $cy2]
            lassign $box bx1 by1 bx2 by2
            rect $contact_layer $bx1 $by1 $bx2 $by2
            rect locali $bx1 [expr {$by1 - 0.08}] $bx2 [expr {$by2 + 0.08}]
        }
        lappend out [list r $net $x1 $x2 $y1 $y2 $box]
    }
    return $out
}

proc item {placed net {kind r} {which 0}} {
    set found [lsearch -all -inline -index 1 [lsearch -all -inline -index 0 $placed $kind] $net]
    if {[llength $found] <= $which} {error "no $kind $net in chain"}
    return [lindex $found $which]
}

proc chain_end {placed} {
    return [lindex $placed end 3]
}

# centre of a region's licon
proc contact_x {region} {
    lassign [lindex $region 6] x1 y1 x2 y2
    return [expr {($x1 + $x2) / 2.0}]
}

proc contact_y {region} {
    lassign [lindex $region 6] x1 y1 x2 y2
    return [expr {($y1 + $y2) / 2.0}]
}

# POLY AND METAL PADS
# A poly pad: licon, poly around it and li over it. Poly reaches 0.08 past the licon on the
# two sides across poly_wide (x or y) and 0.05 on the others; li reaches 0.08 past it on the
# two sides across li_wide.
proc poly_pad {x y {poly_wide x} {li_wide x}} {
    set px [expr {$poly_wide eq "x" ? 0.165 : 0.135}]
    set py [expr {$poly_wide eq "x" ? 0.135 : 0.165}]
    rect poly [expr {$x - $px}] [expr {$y - $py}] [expr {$x + $px}] [expr {$y + $py}]
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    set lx [expr {$li_wide eq "x" ? 0.165 : 0.085}]
    set ly [expr {$li_wide eq "x" ? 0.085 : 0.165}]
    rect locali [expr {$x - $lx}] [expr {$y - $ly}] [expr {$x + $lx}] [expr {$y + $ly}]
}

# mcon whose met1 is wide rather than tall, and via1 likewise, next to the rails
proc mcon_wide {x y} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

proc via1_wide {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# poly, li and met1 up to a met2 strap pad
proc strap_pad {x y {wide x}} {
    poly_pad $x $y $wide $wide
    mcon $x $y
    via1 $x $y
}

# gate column from the edge of the diffusion to a pad at height y
proc gate_to {gate y} {
    lassign $gate kind net x1 x2 y1 y2
    if {$y < $y1} {
        rect poly $x1 [expr {$y - 0.1}] $x2 $y1
    } else {
        rect poly $x1 $y2 $x2 [expr {$y + 0.1}]
    }
}

# li from a region's licon to the rail at height y
proc rail_column {region y} {
    lassign [lindex $region 6] x1 y1 x2 y2
    rect locali $x1 [expr {min($y, $y1)}] $x2 [expr {max($y, $y2)}]
}

# met1 link between the licons of two regions of one node
proc stack_link {first second} {
    set y [contact_y $first]
    set x1 [contact_x $first]
    set x2 [contact_x $second]
    mcon $x1 $y
    mcon $x2 $y
    rect metal1 [expr {min($x1, $x2) - 0.145}] [expr {$y - 0.115}] [expr {max($x1, $x2) + 0.145}] [expr {$y + 0.115}]
}

# li column joining the nMOS and pMOS licons of one output
proc output_column {nregion pregion} {
    lassign [lindex $nregion 6] x1 ny1 x2 ny2
    lassign [lindex $pregion 6] px1 py1 px2 py2
    rect locali $x1 [expr {$ny1 - 0.08}] $x2 [expr {$py2 + 0.08}]
}

# Input pad in the gap left of the output column, fed by the ring track from the left, and the
# poly jog under the output column to the gate.
proc input_pad {pad_x gate} {
    lassign $gate kind net gx1 gx2
    rect polycont [expr {$pad_x - 0.085}] [expr {$::ring_y - 0.085}] [expr {$pad_x + 0.085}] [expr {$::ring_y + 0.085}]
    rect poly [expr {$pad_x - 0.135}] [expr {$::nmos_top + 0.075}] [expr {$pad_x + 0.135}] [expr {$::ring_y + 0.165}]
    rect locali [expr {$pad_x - 0.085}] [expr {$::ring_y - 0.165}] [expr {$pad_x + 0.085}] [expr {$::ring_y + 0.165}]
    rect poly [expr {min($pad_x - 0.135, $gx1)}] [expr {$::nmos_top + 0.075}] [expr {max($pad_x + 0.135, $gx2)}] [expr {$::nmos_top + 0.225}]
}

# Input pad in the band below the output column, the gate reaching it by a poly jog under the
# output diffusion. Used where n15 crosses between the rows and no strap track runs.
proc band_pad {gate} {
    set bottom [lindex $gate 4]
    set pad_y [expr {$bottom - 0.3}]
    rect poly -0.33 [expr {$bottom - 0.225}] [lindex $gate 3] [expr {$bottom - 0.075}]
    rect poly [lindex $gate 2] [expr {$bottom - 0.225}] [lindex $gate 3] $bottom
    rect polycont -0.28 [expr {$pad_y - 0.085}] -0.11 [expr {$pad_y + 0.085}]
    rect poly -0.33 [expr {$pad_y - 0.165}] -0.06 [expr {$bottom - 0.075}]
    rect locali -0.28 [expr {$pad_y - 0.165}] -0.11 [expr {$pad_y + 0.165}]
    return $pad_y
}

# shared gate of an nMOS and a pMOS across the middle
proc gate_bridge {ngate pgate} {
    set x1 [expr {max([lindex $ngate 2], [lindex $pgate 2])}]
    set x2 [expr {min([lindex $ngate 3], [lindex $pgate 3])}]
    if {$x2 - $x1 < 0.15} {
        set x1 [lindex $pgate 2]
        set x2 [lindex $pgate 3]
    }
    rect poly $x1 $::nmos_top $x2 $::pmos_bottom
}

# li track along the middle of the row
proc ring_track {x1 x2} {
    rect locali [expr {min($x1, $x2)}] [expr {$::ring_y - 0.085}] [expr {max($x1, $x2)}] [expr {$::ring_y + 0.085}]
}

# STAGE
# Drawn with the signal running right: output column, inverter gate, stack node, slew gate,
# rail, ground-bounce gate, stack node. The input pad stands in the gap left of the output
# column and the ring track runs from the output column to the next stage's pad. The stack
# nodes need no li: a met1 link over each row joins their two licons. Strap pads hang below
# and above the rows, each offset away from the rail column between them.
proc stage {subckt names} {
    lassign $names pv nv
    set n [chain n 0 [list {r out 1 {} inner} [list g in $subckt xmni] {r nv 1 {} outer} \
        [list g vsn $subckt xmns] {r vss 1 {} outer} [list g vgn $subckt xmng] {r nv 1 {} outer}]]
    set p [chain p 0 [list {r out 1 {} inner} [list g in $subckt xmpi] {r pv 1 {} outer} \
        [list g vsp $subckt xmps] {r vdd 1 {} outer} [list g vgp $subckt xmpg] {r pv 1 {} outer}]]
    output_column [item $n out] [item $p out]
    gate_bridge [item $n in g] [item $p in g]
    stack_link [item $n nv] [item $n nv r 1]
    stack_link [item $p pv] [item $p pv r 1]
    rail_column [item $n vss] 0.0
    rail_column [item $p vdd] $::vdd_y
    return [list $n $p]
}

# strap pads of a stage: slew pair beside its rail column on the stack node side, ground pair
# on the far side. The slew pads stand high in their band, so their li can reach up and down
# rather than sideways, which moves them 0.08 um further from the inverter gate.
proc stage_straps {n p {source vss}} {
    set pads {}
    lassign [lindex [item $n $source] 6] gx1 gy1 gx2 gy2
    set x [expr {$gx1 - 0.255}]
    gate_to [item $n vsn g] $::high_pad
    strap_pad $x $::high_pad y
    dict set pads vsn $x
    set x [expr {$gx2 + 0.335}]
    gate_to [item $n vgn g] $::low_pad
    strap_pad $x $::low_pad
    dict set pads vgn $x
    lassign [lindex [item $p vdd] 6] vx1 vy1 vx2 vy2
    set x [expr {$vx1 - 0.255}]
    gate_to [item $p vsp g] [expr {$::vdd_y - $::high_pad}]
    strap_pad $x [expr {$::vdd_y - $::high_pad}] y
    dict set pads vsp $x
    set x [expr {$vx2 + 0.335}]
    gate_to [item $p vgp g] [expr {$::vdd_y - $::low_pad}]
    strap_pad $x [expr {$::vdd_y - $::low_pad}]
    dict set pads vgp $x
    return $pads
}

# STAGE 1
# As a stage, with the pairs' sources on gr in place of the rail. The run nMOS stands under
# the keeper, and gr reaches it along the band on li, above the ground pair's pad. The input
# pad sits in the band, below the output column, to shorten the climb of n15. Its poly jog
# would come within 0.21 of the slew pad, so the first nv region is 0.1 wider.
proc first_stage {} {
    set n [chain n 0 {{r n1 1 {} inner} {g n15 vco xmni} {r nv 1 0.39 outer} {g vsn vco xmns}
        {r gr 1 {} outer} {g vgn vco xmng} {r nv 1 {} outer}}]
    set p [chain p 0 {{r n1 1 {} inner} {g n15 vco xmpi} {r pv 1 {} outer} {g vsp vco xmps}
        {r vdd 1 {} outer} {g vgp vco xmpg} {r pv 1 {} outer}}]
    output_column [item $n n1] [item $p n1]
    gate_bridge [item $n n15 g] [item $p n15 g]
    stack_link [item $n nv] [item $n nv r 1]
    stack_link [item $p pv] [item $p pv r 1]
    rail_column [item $n gr] [expr {$::gr_y - 0.085}]
    rail_column [item $p vdd] $::vdd_y
    set pad_y [band_pad [item $n n15 g]]
    return [list $n $p $pad_y]
}

# KEEPER
# Its own pMOS chain between stage 2 and stage 1, drawn with the signal running left: vdd next
# to stage 2, the series pMOS at the n1 end. The n1 drain drops to the ring track, which passes
# underneath on its way from stage 1 to stage 2. Both gate pads stand above the narrow devices,
# and kx is widened to keep the run pad off the keeper gate. The n2 link crosses the vdd
# column, so vdd climbs to its rail on met1.
# The run nMOS of stage 1 takes the free nMOS row below, in two fingers that share a vss
# column, gr at both ends. Their gate pad sits below them on the run track.
proc keeper {} {
    set p [chain p 0 {{r vdd 1 {} outer} {g n2 vco xmk} {r kx 0 0.5} {g run vco xmkr} {r n1 1 {} inner}}]
    set top [expr {max([lindex [item $p n2 g] 5], [lindex [item $p run g] 5])}]
    set y [expr {$top + 0.32}]
    set keeper_gate [item $p n2 g]
    set n2_x [expr {[lindex $keeper_gate 2] + 0.165}]
    gate_to $keeper_gate $y
    poly_pad $n2_x $y
    set run_gate [item $p run g]
    set run_x [expr {[lindex $run_gate 2] - 0.055}]
    gate_to $run_gate $y
    poly_pad $run_x $y x y
    mcon $run_x $y
    via1 $run_x $y
    via2 $run_x $y
    lassign [lindex [item $p n1] 6] x1 y1 x2 y2
    rect locali $x1 [expr {$::ring_y - 0.085}] $x2 $y1
    set vdd [item $p vdd]
    mcon [contact_x $vdd] [contact_y $vdd]
    vline metal1 [contact_x $vdd] [contact_y $vdd] $::vdd_y 0.23

    # RUN NMOS
    lassign [device_size vco xmnr 2] w l
    set x0 [expr {[chain_end $p] - 3 * $::contact_width - 2 * $l}]
    set n [chain n $x0 {{r gr 1 {} outer} {g run vco xmnr 2} {r vss 1 {} outer} {g run vco xmnr 2}
        {r gr 1 {} outer}}]
    stack_link [item $n gr] [item $n gr r 1]
    rail_column [item $n vss] 0.0
    set first [item $n run g]
    set second [item $n run g 1]
    set pad_x [contact_x [item $n gr]]
    set pad_y [expr {min($::low_pad, [lindex $first 4] - 0.275)}]
    if {$pad_y < $::low_pad - 0.03} {error "the run nMOS leaves no room for its gate pad"}
    gate_to $first $pad_y
    gate_to $second $pad_y
    rect poly [expr {$pad_x - 0.165}] [expr {$pad_y - 0.1}] [lindex $second 3] [expr {$pad_y + 0.1}]
    poly_pad $pad_x $pad_y
    mcon_wide $pad_x $pad_y
    via1_wide $pad_x $pad_y
    via2 $pad_x $pad_y
    rect metal3 [expr {$pad_x - 0.2}] 0.0 [expr {$run_x + 0.15}] [expr {$pad_y + 0.2}]
    set gr_x [contact_x [item $n gr r 1]]
    return [list $p $n $n2_x $run_x $y $pad_x $gr_x]
}

# DITHER
# Switch and gate capacitor in a cell of their own between stage 8 and stage 9, drawn with the
# signal running right. The switch's n8 drain drops straight onto the ring track, which passes
# over the cell on its way to stage 9. The plate climbs from the switch to the capacitor's gate
# pad on met1. dither leaves from a pad below the plate on met3, straight across the row to its
# outer edge, so that it runs beside no ring node and no strap.
proc dither {} {
    set n [chain n 0 {{r n8 1 {} inner} {g dither vco xmdsw} {r plate 1 {} inner}}]
    set p [chain p 0 {{r vdd 1 {} outer} {g plate vco xmdc} {r vdd 1 {} outer}}]
    lassign [lindex [item $n n8] 6] x1 y1 x2 y2
    rect locali $x1 $y2 $x2 $::ring_y
    rail_column [item $p vdd] $::vdd_y
    rail_column [item $p vdd r 1] $::vdd_y

    # plate to the capacitor's gate
    set cap [item $p plate g]
    set plate [item $n plate]
    set cap_x [expr {([lindex $cap 2] + [lindex $cap 3]) / 2.0}]
    set cap_y [expr {[lindex $cap 5] + 0.32}]
    gate_to $cap $cap_y
    poly_pad $cap_x $cap_y x y
    mcon $cap_x $cap_y
    set plate_x [contact_x $plate]
    set plate_y [contact_y $plate]
    mcon $plate_x $plate_y
    vline metal1 $plate_x $plate_y $cap_y 0.23
    hline metal1 $cap_y $cap_x $plate_x 0.23

    # dither pad, clear of the slew track below and of the switch above
    set switch [item $n dither g]
    set pad_x [expr {max([chain_end $n], [chain_end $p]) - 0.18}]
    set pad_y [expr {[lindex $switch 4] - 0.275}]
    if {$pad_y < $::high_pad + 0.35} {error "the dither switch leaves no room for its gate pad"}
    gate_to $switch $pad_y
    rect poly [lindex $switch 2] [expr {$pad_y - 0.1}] $pad_x [expr {$pad_y + 0.1}]
    poly_pad $pad_x $pad_y
    mcon_wide $pad_x $pad_y
    via1_wide $pad_x $pad_y
    via2 $pad_x $pad_y
    set edge_y [expr {$::vdd_y + 0.6}]
    vline metal3 $pad_x [expr {$pad_y - 0.2}] $edge_y 0.3
    return [list $n $p $pad_x $edge_y]
}

# CLOCK TAP
# The inverter stands first, like a stage; the Schmitt follows with its input pair in one
# column and its feedback pair in another. The feedback nMOS drain (vdd) and pMOS drain (vss)
# share a column, each on a wide region whose licon sits on the opposite side, so their li
# columns pass each other.
proc clock_tap {} {
    set n [chain n 0 {{r tapin 1 {} inner} {g n15 vco xmtn} {r vss 1 {} outer} {g tapin schmitt xmn1}
        {r x 1 {} outer} {g tapin schmitt xmn2} {r clk 1 {} inner}}]
    set p [chain p 0 {{r tapin 1 {} inner} {g n15 vco xmtp} {r vdd 1 {} outer} {g tapin schmitt xmp1}
        {r y 1 {} outer} {g tapin schmitt xmp2} {r clk 1 {} inner}}]
    set x0 [expr {max([chain_end $n], [chain_end $p]) + $::diff_gap}]
    set n2 [chain n $x0 {{r x 1 {} outer} {g clk schmitt xmn3} {r vdd left 0.65 inner}}]
    set p2 [chain p $x0 {{r y 1 {} outer} {g clk schmitt xmp3} {r vss right 0.65 inner}}]

    output_column [item $n tapin] [item $p tapin]
    output_column [item $n clk] [item $p clk]
    foreach index {0 1} {
        gate_bridge [item $n tapin g $index] [item $p tapin g $index]
    }
    gate_bridge [item $n n15 g] [item $p n15 g]
    gate_bridge [item $n2 clk g] [item $p2 clk g]
    rail_column [item $n vss] 0.0
    rail_column [item $p vdd] $::vdd_y
    rail_column [item $n2 vdd] $::vdd_y
    rail_column [item $p2 vss] 0.0
    stack_link [item $n x] [item $n2 x]
    stack_link [item $p y] [item $p2 y]

    # Schmitt input: pad on the first column, poly jog to the second
    set first [item $n tapin g 0]
    set second [item $n tapin g 1]
    set pad_x [expr {([lindex $first 2] + [lindex $first 3]) / 2.0}]
    poly_pad $pad_x $::ring_y y y
    rect poly [lindex $first 2] [expr {$::nmos_top + 0.075}] [lindex $second 3] [expr {$::nmos_top + 0.225}]
    ring_track [contact_x [item $n tapin]] $pad_x

    # feedback gate: pad over the x region, left of the gate
    set feedback [item $n2 clk g]
    set clk_pad [expr {[lindex $feedback 2] - 0.135}]
    input_pad $clk_pad $feedback
    ring_track [contact_x [item $n clk]] $clk_pad
    set clk_x [contact_x [item $n clk]]
    mcon $clk_x $::ring_y
    set pad_y [band_pad [item $n n15 g]]
    return [list $n $p $n2 $p2 $clk_x $pad_y]
}

# stage geometry from a drawing that paints nothing
proc dry {script} {
    set ::painting 0
    set result [uplevel 1 $script]
    set ::painting 1
    return $result
}

# TOP CELL
# Top row, signal running left: stage 1 at the right end, the keeper left of it, then stages
# 2 onward, each drawn mirrored. The fold drops from the last of them at the left end to the
# bottom row, which runs right, mirrored about the vss rail, up to stage 14. Stage 15 is
# turned round at the right end, so n15 leaves its output column straight down through the
# band and under the rail to the input pads of stage 1 and the tap, which sit in the bands
# where no strap track runs. Both ring crossings pass the rail on li under its met1, which is
# widened there to shield them from the straps and run above.
load core
frame 0 0 1 1

lassign [dry {stage vco_stage {pv nv}}] n p
set stage_width [expr {max([chain_end $n], [chain_end $p])}]
set pitch [expr {$stage_width + $diff_gap}]
lassign [dry {first_stage}] n p
set first_width [expr {max([chain_end $n], [chain_end $p])}]
lassign [dry {keeper}] p n
set keeper_width [expr {max([chain_end $n], [chain_end $p])}]
lassign [dry {dither}] n p
set dither_space [expr {max([chain_end $n], [chain_end $p]) + $diff_gap}]
lassign [dry {clock_tap}] n p n2 p2
set tap_width [expr {max([chain_end $n2], [chain_end $p2])}]

# n15 climbs 0.195 right of stage 1's origin, under its band pad and 0.145 left of stage 15's
# origin, through its output column; the tap's band pad keeps its licon 0.19 from stage 15's
# diffusion. The fold li keeps 0.33 from the strap pads of the last top stage, which reach
# 0.085 past its diffusion. The top row holds as many stages as leaves room for the bottom
# row and the dither cell between the fold and stage 15.
set first_x 0.0
set keeper_x [expr {$first_x - $first_width - $diff_gap - $keeper_width}]
set second_x [expr {$keeper_x - $diff_gap}]
set n15_x [expr {$first_x + 0.195}]
set last_x [expr {$n15_x + 0.145}]
set tap_x [expr {$last_x + 0.5}]
for {set top_stages 1} {$top_stages < 13} {incr top_stages} {
    set top_space [expr {$top_stages + 1 >= 8 ? $dither_space : 0.0}]
    set fold_x [expr {$second_x - ($top_stages - 1) * $pitch - $stage_width - 0.5 - $top_space}]
    set span [expr {$last_x - $stage_width - ($fold_x + 0.195)}]
    if {$span >= (13 - $top_stages) * $pitch + $dither_space - $top_space} break
}
# What is left over widens the pitch of the bottom row, a little on every stage.
set bottom_pitch [expr {floor(($span - $dither_space + $top_space) / (13 - $top_stages) * 200.0) / 200.0}]
set bottom_x [expr {$fold_x + 0.195}]
set last_top [expr {$top_stages + 1}]

# stage origins and frames: x origin, mirror in x, mirror in y
set origin [dict create]
# The dither cell follows stage 8 in its row, and the later stages of that row make way.
for {set stage 2} {$stage <= $last_top} {incr stage} {
    set x [expr {$second_x - ($stage - 2) * $pitch}]
    if {$stage > 8} {set x [expr {$x - $dither_space}]}
    dict set origin $stage [list $x -1 1]
}
for {set stage [expr {$last_top + 1}]} {$stage < 15} {incr stage} {
    set x [expr {$bottom_x + ($stage - $last_top - 1) * $bottom_pitch}]
    if {$stage > 8 && $last_top < 8} {set x [expr {$x + $dither_space}]}
    dict set origin $stage [list $x 1 -1]
}
lassign [dict get $origin 8] x sx sy
set dither_frame [list [expr {$x + $sx * ($stage_width + $diff_gap)}] $sx $sy]
dict set origin 15 [list $last_x -1 -1]

proc to_global {stage x} {
    lassign [dict get $::origin $stage] ox sx sy
    return [expr {$ox + $sx * $x}]
}

# STAGES
set pads [dict create]

for {set stage 2} {$stage <= 15} {incr stage} {
    lassign [dict get $origin $stage] ox sx sy
    frame $ox 0 $sx $sy
    lassign [stage vco_stage {pv nv}] n p
    set row [expr {$sy > 0 ? "top" : "bottom"}]
    dict for {net x} [stage_straps $n $p] {
        dict lappend pads $row,$net [to_global $stage $x]
    }
    input_pad -0.195 [item $n in g]
    # ring track to the next stage's pad, 0.195 left of the next origin
    set out_x [contact_x [item $n out]]
    if {$stage == $last_top} {
        ring_track $out_x [expr {$sx * ($fold_x - $ox) + 0.085}]
    } elseif {$stage == 14} {
        # over stage 15's output column on met1 to its pad beyond
        set hop [expr {$last_x - 0.4 - $ox}]
        ring_track $out_x $hop
        mcon [expr {$hop - 0.085}] $ring_y
        mcon [expr {$last_x + 0.195 - $ox}] $ring_y
        rect metal1 [expr {$hop - 0.2}] [expr {$ring_y - 0.115}] [expr {$last_x + 0.31 - $ox}] [expr {$ring_y + 0.115}]
    } elseif {$stage < 15} {
        set end [expr {$sx * ([lindex [dict get $origin [expr {$stage + 1}]] 0] - $ox) - 0.195}]
        ring_track $out_x [expr {$end + 0.085}]
    }
}

frame $first_x 0 -1 1
lassign [first_stage] n p n15_y
dict for {net x} [stage_straps $n $p gr] {
    dict lappend pads top,$net [expr {$first_x - $x}]
}
set n1_x [expr {$first_x - [contact_x [item $n n1]]}]
set gr_column [expr {$first_x - [contact_x [item $n gr]]}]

frame $keeper_x 0 1 1
lassign [keeper] p n n2_x keeper_run_x keeper_y run_pad_x gr_x
set keeper_run_x [expr {$keeper_x + $keeper_run_x}]
set run_pad_x [expr {$keeper_x + $run_pad_x}]
set n2_x [expr {$keeper_x + $n2_x}]
set gr_x [expr {$keeper_x + $gr_x}]

lassign $dither_frame x sx dither_side
frame $x 0 $sx $dither_side
lassign [dither] n p dither_pad_x dither_edge_y
set dither_x [expr {$x + $sx * $dither_pad_x}]
set dither_y [expr {$dither_side * $dither_edge_y}]

frame $tap_x 0 1 -1
lassign [clock_tap] n p n2 p2 clk_x tap_pad_y
set clk_x [expr {$tap_x + $clk_x}]
frame 0 0 1 1

# n1 from stage 1 to stage 2's pad, under the keeper, whose drain column joins it
ring_track $n1_x [expr {$second_x + 0.11}]
rect locali [expr {$second_x + 0.11}] [expr {$ring_y - 0.085}] [expr {$keeper_x + 0.23}] [expr {$ring_y + 0.165}]
# keeper gate to stage 2's output column
set stage2_out [to_global 2 0.145]
rect locali [expr {$stage2_out - 0.085}] [expr {$keeper_y - 0.085}] $n2_x [expr {$keeper_y + 0.085}]
rect locali [expr {$stage2_out - 0.085}] $ring_y [expr {$stage2_out + 0.085}] [expr {$keeper_y + 0.085}]
# fold from pad to pad; n15 from stage 15's output column to the band pads of stage 1 and the tap
vline locali $fold_x [expr {-$ring_y - 0.085}] [expr {$ring_y + 0.085}] 0.17
vline locali $n15_x [expr {0.31 - $nmos_top}] $n15_y 0.17
rect locali [expr {$n15_x - 0.085}] [expr {-$tap_pad_y - 0.085}] [expr {$tap_x - 0.11}] [expr {-$tap_pad_y + 0.085}]
# gr from stage 1's column to the run nMOS
rect locali [expr {$gr_x - 0.085}] [expr {$gr_y - 0.085}] [expr {$gr_column + 0.085}] [expr {$gr_y + 0.085}]

# RAILS
# vss: met1 over li over a ptap strip, shared by both rows; vdd likewise over an ntap strip
# along the outer edge of each row. The li and the tap stop short of the two ring crossings.
set row_left [snap5 [expr {$fold_x - 0.6}]]
set row_right [snap5 [expr {max($tap_x + $tap_width, $first_x + 0.5) + 1.2}]]
set crossings [list $fold_x $n15_x]
proc rail_pieces {x1 x2 crossings} {
    set pieces {}
    foreach x [lsort -real $crossings] {
        lappend pieces [list $x1 [expr {$x - 0.6}]]
        set x1 [expr {$x + 0.6}]
    }
    lappend pieces [list $x1 $x2]
    return $pieces
}
foreach piece [rail_pieces $row_left $row_right $crossings] {
    lassign $piece x1 x2
    if {$x2 - $x1 < 1.0} continue
    rect psubdiff $x1 -0.125 $x2 0.125
    rect psubdiffcont [expr {$x1 + 0.12}] -0.085 [expr {$x2 - 0.12}] 0.085
    rect locali $x1 -0.17 $x2 0.17
    rect viali [expr {$x1 + 0.12}] -0.085 [expr {$x2 - 0.12}] 0.085
}
hline metal1 0.0 $row_left $row_right 0.34
# wider over the crossings, so that the li below is shielded from the straps and run above
rect metal1 [expr {$fold_x - 0.8}] -0.5 [expr {$fold_x + 0.2}] 0.5
rect metal1 [expr {$n15_x - 0.2}] -0.5 [expr {$n15_x + 0.6}] 0.5
foreach side {1 -1} {
    set y [expr {$side * $vdd_y}]
    set x1 [expr {$row_left + 0.2}]
    set x2 [expr {$row_right - 0.2}]
    rect nsubdiff $x1 [expr {$y - 0.125}] $x2 [expr {$y + 0.125}]
    rect nsubdiffcont [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect locali $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    rect viali [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    hline metal1 $y $row_left $row_right 0.34
    rect nwell $row_left [expr {$side * ($pmos_bottom - 0.18)}] $row_right [expr {$side * ($vdd_y + 0.305)}]
}
rect pwell $row_left [expr {0.18 - $pmos_bottom}] $row_right [expr {$pmos_bottom - 0.18}]
# vdd of both rows joined past the right end
set vdd_riser [expr {$row_right - 0.4}]
via1 $vdd_riser $vdd_y
via1 $vdd_riser [expr {-$vdd_y}]
vline metal2 $vdd_riser [expr {-$vdd_y}] $vdd_y 0.3

# RUN
# met3 along the vss rail, which shields it from the rows, from the keeper to the right end,
# clear of the vgn track below
vline metal3 $keeper_run_x 0.15 [expr {$keeper_y + 0.2}] 0.3
hline metal3 0.15 [expr {$run_pad_x - 0.2}] $row_right 0.3

# STRAP TRACKS
# The slew straps run on met2 along the band of each row, the ground straps on met2 over the
# rails: vgn over the shared vss rail, one track for both rows, and vgp over each vdd rail,
# each pad reaching its track by a met2 stub. The two straps of a band then lie 0.6 um or more
# apart rather than side by side. At the left end the vsn tracks drop onto the vss rail on met3
# and run beside vgn past the fold, which crosses below on li. The vsp and vgp tracks stay
# outside the ring and meet their other row on met4 risers.
set rail_track 0.1 ;# ground strap tracks sit this far off the rail centre, away from the band
set strap_y [dict create vsn $high_pad vsp [expr {$vdd_y - $high_pad}]]
set pad_y [dict create vgn $low_pad vgp [expr {$vdd_y - $low_pad}]]
set track_at [dict create vgn [expr {-$rail_track}] vgp [expr {$vdd_y + $rail_track}]]
set feed [dict create vgp_riser [expr {$row_left - 0.6}] vsp_riser [expr {$row_left - 1.4}] \
    outer [expr {$row_left - 2.2}] inner [expr {$row_left - 3.0}] vdd [expr {$row_left - 3.8}]]
set sensor_edge [expr {$row_left - 4.6}]
foreach row {top bottom} {
    set side [expr {$row eq "top" ? 1 : -1}]
    foreach net {vsn vsp} {
        set xs [dict get $pads $row,$net]
        set y [expr {$side * [dict get $strap_y $net]}]
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        if {$net eq "vsn"} {
            via2 $x1 $y
            vline metal3 $x1 [expr {min($y, 0.0)}] [expr {max($y, 0.3)}] 0.3
            dict set strap_end $row $x1
        } elseif {$row eq "top"} {
            set x1 [dict get $feed outer]
        } else {
            set x1 [dict get $feed vsp_riser]
        }
        hline metal2 $y [expr {$x1 - 0.07}] $x2 0.14
    }
    foreach net {vgn vgp} {
        set track [expr {$net eq "vgn" ? [dict get $track_at vgn] : $side * [dict get $track_at vgp]}]
        foreach x [dict get $pads $row,$net] {
            vline metal2 $x $track [expr {$side * [dict get $pad_y $net]}] 0.14
        }
        dict lappend ground_pads $net {*}[dict get $pads $row,$net]
    }
}
set vsn_end [expr {max([dict get $strap_end top], [dict get $strap_end bottom])}]
hline metal3 0.15 [expr {[dict get $feed inner] - 0.15}] $vsn_end 0.3
set vgn_x2 [tcl::mathfunc::max {*}[dict get $ground_pads vgn]]
hline metal2 [dict get $track_at vgn] [expr {[dict get $feed inner] - 0.07}] [expr {$vgn_x2 + 0.07}] 0.14
foreach side {1 -1} row {top bottom} {
    set x2 [tcl::mathfunc::max {*}[dict get $pads $row,vgp]]
    set x1 [dict get $feed [expr {$row eq "top" ? "vgp_riser" : "outer"}]]
    hline metal2 [expr {$side * [dict get $track_at vgp]}] [expr {$x1 - 0.07}] [expr {$x2 + 0.07}] 0.14
}
foreach net {vsp vgp} y [list [dict get $strap_y vsp] [dict get $track_at vgp]] {
    set x [dict get $feed ${net}_riser]
    foreach side {1 -1} {
        via2 $x [expr {$side * $y}]
        via3 $x [expr {$side * $y}]
        rect metal3 [expr {$x - 0.25}] [expr {$side * $y - 0.25}] [expr {$x + 0.25}] [expr {$side * $y + 0.25}]
    }
    vline metal4 $x [expr {-$y - 0.225}] [expr {$y + 0.225}] 0.3
}

# SENSORS
# Both blocks stand left of the rows with their right edges in line: the slew sensor upright
# above the vss rail, the ground sensor turned upside down below it, so their nMOS rows and
# strap outputs lie next to the rail and the ring.
load core
set slew_x [expr {$sensor_edge - $block_width(slew_sensor)}]
set ground_x [expr {$sensor_edge - $block_width(ground_sensor)}]
box values 0 0 0 0
getcell slew_sensor child 0 0 parent [snap5 $slew_x] 0
box values 0 0 0 0
getcell ground_sensor v child 0 0 parent [snap5 $ground_x] 0

# vss and vdd from the sensors to the rows
hline metal1 0.0 [expr {$sensor_edge - 0.8}] $row_left 0.48
via1 [expr {$sensor_edge - 0.4}] 0.0
set x [dict get $feed vdd]
foreach side {1 -1} {
    set y [expr {$side * $vdd_y}]
    set top [expr {$side * $sensor_vdd}]
    hline metal1 $y [expr {$x - 0.2}] $row_left 0.48
    via1 $x $y
    via2 $x $y
    vline metal3 $x [expr {min($y, $top) - 0.2}] [expr {max($y, $top) + 0.2}] 0.4
    via2 $x $top
    hline metal2 $top $sensor_edge $x 0.4
}

# strap outputs to the feeds
set inner [dict get $feed inner]
set outer [dict get $feed outer]
set y $track_y(slew_sensor,bottom,vsn)
hline metal2 $y $sensor_edge $inner $track_w
via2 $inner $y
vline metal3 $inner 0.0 [expr {$y + 0.2}] 0.3
set y $track_y(slew_sensor,bottom,vsp)
hline metal2 $y $sensor_edge [expr {$outer + 0.07}] $track_w
vline metal2 $outer $y [dict get $strap_y vsp] 0.14
set y [expr {-$track_y(ground_sensor,bottom,vgn)}]
hline metal2 $y $sensor_edge [expr {$inner + 0.07}] $track_w
vline metal2 $inner $y [dict get $track_at vgn] 0.14
set y [expr {-$track_y(ground_sensor,bottom,vgp)}]
hline metal2 $y $sensor_edge [expr {$outer + 0.07}] $track_w
vline metal2 $outer $y [expr {-[dict get $track_at vgp]}] 0.14

# PORTS
proc port_label {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    box values [snap5 $x1] [snap5 $y1] [snap5 $x2] [snap5 $y2]
    label $name c $layer
    port make $index
}

set y $track_y(slew_sensor,gate_n,pad)
port_label pad metal2 $slew_x [expr {$y - 0.1}] [expr {$slew_x + 0.3}] [expr {$y + 0.1}] 1
set y [expr {-$track_y(ground_sensor,gate_n,gndi)}]
port_label gndi metal2 $ground_x [expr {$y - 0.1}] [expr {$ground_x + 0.3}] [expr {$y + 0.1}] 2
set y $track_y(slew_sensor,gate_n,slew_en)
port_label slew_en metal2 $slew_x [expr {$y - 0.1}] [expr {$slew_x + 0.3}] [expr {$y + 0.1}] 3
set y [expr {-$track_y(ground_sensor,gate_n,ground_en)}]
port_label ground_en metal2 $ground_x [expr {$y - 0.1}] [expr {$ground_x + 0.3}] [expr {$y + 0.1}] 4
port_label run metal3 [expr {$row_right - 0.4}] 0.0 $row_right 0.3 5
port_label clk metal1 [expr {$clk_x - 0.145}] [expr {-$ring_y - 0.145}] [expr {$clk_x + 0.145}] [expr {-$ring_y + 0.145}] 6
set y1 [expr {min($dither_y, $dither_y - $dither_side * 0.4)}]
port_label dither metal3 [expr {$dither_x - 0.15}] $y1 [expr {$dither_x + 0.15}] [expr {$y1 + 0.4}] 7
port_label vdd metal1 [expr {$row_right - 0.6}] [expr {$vdd_y - 0.2}] [expr {$row_right - 0.2}] [expr {$vdd_y + 0.2}] 8
port_label vss metal1 [expr {$row_right - 0.6}] -0.2 [expr {$row_right - 0.2}] 0.2 9

# OUTPUT
cellname delete devices
writeall force {*}[lsearch -all -inline -not -exact [cellname list allcells] (UNNAMED)]
gds write core.gds
select top cell
puts [format "ring: stage pitch %.3f, bottom row pitch %.3f, %d stages in the top row" $pitch $bottom_pitch [expr {$top_stages + 1}]]
puts "core box: [box values]"
quit -noprompt
