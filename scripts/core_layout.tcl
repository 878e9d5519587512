# Layout of the core: residue amplifier and comparator in one cell, drawn with the kit's device generators.
# Run from an empty folder: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc core_layout.tcl

# Residue amplifier sizes (cells/residue_amp.sch): W in um over all fingers, L in um, fingers
set amp_pair      {28 0.5 4}
set amp_load      {2 22.9}
set amp_bias      {8 1 1}
set amp_tail      {80 1 10}

# Comparator sizes (cells/comparator.sch)
set comp_pair     {16 0.5 1}
set comp_tail     {1 0.5 1}
set comp_nlatch   {8 0.5 1}
set comp_platch   {4 0.4 1}
set comp_precharge {1 0.13 1}
set clock_first_p {1 0.13 1}
set clock_first_n {0.5 0.13 1}
set clock_second_p {4 0.13 1}
set clock_second_n {2 0.13 1}
set inverter_p    {1 0.13 1}
set inverter_n    {0.5 0.13 1}
set nor_p         {2 0.13 1}
set nor_n         {0.5 0.13 1}
set driver_p      {2 0.13 1}
set driver_n      {1 0.13 1}

# Routing grid
set pitch 0.5
set wire 0.2
set riser_pitch 0.6

drc off
load core
box 0 0 0 0

# Drawing helpers

proc um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# A channel holds one horizontal Metal3 track for each entry, in the order given, from the cursor up.
proc channel {name nets {axis ""}} {
    global y pitch channel_nets channel_base channel_axis
    set channel_nets($name) $nets
    set channel_base($name) [expr {$y + 0.25}]
    set channel_axis($name) $axis
    set y [expr {$y + [llength $nets] * $pitch + 0.2}]
}

proc track {name net} {
    global pitch channel_nets channel_base
    set index [lsearch -exact $channel_nets($name) $net]
    if {$index < 0} {set index [lsearch -glob $channel_nets($name) "$net|*"]}
    if {$index < 0} {set index [lsearch -glob $channel_nets($name) "*|$net"]}
    if {$index < 0} {error "no track for $net in channel $name"}
    return [expr {$channel_base($name) + $index * $pitch}]
}

proc pin {name net x from {margin 0}} {
    global pins
    lappend pins($name,$net) [list $x $from $margin]
}

# Rows: gates up (SD channel below, gate channel above) or gates down. Returns the diffusion centre.
proc row_up {width} {
    global y
    set centre [expr {$y + 0.3 + $width / 2.0}]
    set y [expr {$centre + $width / 2.0 + 1.0}]
    return $centre
}

proc row_down {width} {
    global y
    set centre [expr {$y + 0.65 + 0.365 + $width / 2.0}]
    set y [expr {$centre + $width / 2.0 + 0.3}]
    return $centre
}

proc generated {device args} {
    global made
    set key [concat $device $args]
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sg13g2::$device {*}$args]
        load core
    }
    return $made($key)
}

# A transistor with its strips (left to right) and its gate net, gate contacts on the side of the gate
# channel. In the generator's cell the gate centre is the origin, the diffusion centre lies 0.095 um off it
# away from the gate contact, the strips are L + 0.38 um apart and the contact centre is 0.22 um beyond the
# diffusion.
proc mos {device name size x centre down strips gate sd_channel gate_channel} {
    lassign $size width length fingers
    set finger [expr {double($width) / $fingers}]
    set cell [generated $device w $finger l $length nf $fingers guard 0 topc 1 botc 0 full_metal 1 \
        viagate 0 conn_gates [expr {$fingers > 1}]]
    if {[llength $strips] != $fingers + 1} {error "$name: [expr {$fingers + 1}] strips expected"}
    if {$down} {
        getcell $cell v child 0 0 parent [um $x] [um [expr {$centre - 0.095}]]
        set contact [expr {$centre - $finger / 2.0 - 0.22}]
        set out -1
    } else {
        getcell $cell child 0 0 parent [um $x] [um [expr {$centre + 0.095}]]
        set contact [expr {$centre + $finger / 2.0 + 0.22}]
        set out 1
    }
    identify $name
    set step [expr {$length + 0.38}]
    for {set k 0} {$k <= $fingers} {incr k} {
        pin $sd_channel [lindex $strips $k] [expr {$x + ($k - $fingers / 2.0) * $step}] $centre
    }
    # The gate's Via1 sits off the contact, because on a narrow device a Via1 on the contact is too close
    # to the strips' Metal2.
    set via [expr {$contact + $out * 0.45}]
    for {set k 0} {$k < $fingers} {incr k} {
        set gate_x [expr {$x + ($k + 0.5 - $fingers / 2.0) * $step}]
        rect metal1 [expr {$gate_x - 0.13}] [expr {min($contact, $via - 0.2)}] [expr {$gate_x + 0.13}] [expr {max($contact, $via + 0.2)}]
        square via1 $gate_x $via
        pin $gate_channel $gate $gate_x $via 0.15
    }
}

# Half the diffusion width of a device
proc half_width {size} {
    lassign $size width length fingers
    return [expr {$fingers * ($length + 0.38) / 2.0 + 0.15}]
}

# Strips of a multi-finger device, drain and source in turn
proc alternate {count first second} {
    set strips {}
    for {set k 0} {$k <= $count} {incr k} {lappend strips [expr {$k % 2 ? $second : $first}]}
    return $strips
}

# A vertical rppd segment, top head and bottom head to their channels
proc rppd {name width length x centre top bottom top_channel bottom_channel} {
    set cell [generated rppd w $width l $length guard 0 bar 0]
    getcell $cell child 0 0 parent [um $x] [um $centre]
    identify $name
    pin $top_channel $top $x [expr {$centre + $length / 2.0 + 0.24}]
    pin $bottom_channel $bottom $x [expr {$centre - $length / 2.0 - 0.24}]
}

# Substrate and well ties: Metal1 over contacts, with Via1 where a pin takes them to a track
proc ptap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
}

proc ntap {x1 y1 x2 y2} {
    rect nsd $x1 $y1 $x2 $y2
    rect nsc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
}

proc tie {name net x from} {
    square via1 $x $from
    pin $name $net $x $from 0.15
}

# The other half's net of a comparator pair
proc mirror_nets {nets} {
    set twins {comp_inp comp_inn comp_inn comp_inp p q q p out1 out2 out2 out1 set reset reset set}
    return [lmap net $nets {expr {[dict exists $twins $net] ? [dict get $twins $net] : $net}}]
}

# A comparator device on the left of the axis and its mirror image on the right
proc mirrored_pair {device left right size offset centre left_strips left_gate sd_channel gate_channel} {
    global comp_axis
    set right_strips [lreverse [mirror_nets $left_strips]]
    set right_gate [mirror_nets $left_gate]
    mos $device $left $size [expr {$comp_axis - $offset}] $centre 0 $left_strips $left_gate $sd_channel $gate_channel
    mos $device $right $size [expr {$comp_axis + $offset}] $centre 0 $right_strips $right_gate $sd_channel $gate_channel
}

# Wiring of every channel: Metal2 from each pin to its track, Via2, the Metal3 track out to the net's
# risers, Via3 and the Metal4 risers. An entry "a|b" is one track split at the axis, a on the left and b on
# the right, so that a differential pair runs on mirrored wires. A pin takes a split track on its side if
# there is one, else the first whole track of its net, and a whole track without pins is a shield or a
# crossing, tied only at its risers. In a channel with an axis every track is drawn mirrored about it,
# because a clock track that ran on to its riser on one side only gave the comparator 2 mV of offset. The
# risers of a comparator pair run as far as their mirror images.
proc wire_channels {} {
    global pins riser reach channel_nets channel_base channel_axis pitch wire mirrored comp_axis
    foreach name [array names channel_nets] {
        set axis $channel_axis($name)
        set parts {}
        set index 0
        foreach entry $channel_nets($name) {
            set level [expr {$channel_base($name) + $index * $pitch}]
            if {[string match *|* $entry]} {
                lassign [split $entry |] left right
                lappend parts [list $level $left left] [list $level $right right]
            } else {
                lappend parts [list $level $entry all]
            }
            incr index
        }
        set xs [lrepeat [llength $parts] {}]
        set pinned [lrepeat [llength $parts] 0]
        set inner {}
        foreach key [array names pins $name,*] {
            set net [lindex [split $key ,] 1]
            foreach place $pins($key) {
                lassign $place x from margin
                set side [expr {$axis ne "" && $x > $axis ? "right" : "left"}]
                set chosen -1
                set whole -1
                set k 0
                foreach part $parts {
                    lassign $part level part_net part_side
                    if {$part_net eq $net && $part_side eq $side && $chosen < 0} {set chosen $k}
                    if {$part_net eq $net && $part_side eq "all" && $whole < 0} {set whole $k}
                    incr k
                }
                if {$chosen < 0} {set chosen $whole}
                if {$chosen < 0} {error "pin of $net at $x has no track in channel $name"}
                set level [lindex $parts $chosen 0]
                if {$from > $level} {
                    rect metal2 [expr {$x - $wire / 2}] [expr {$level - 0.15}] [expr {$x + $wire / 2}] [expr {$from + $margin}]
                } else {
                    rect metal2 [expr {$x - $wire / 2}] [expr {$from - $margin}] [expr {$x + $wire / 2}] [expr {$level + 0.15}]
                }
                square via2 $x $level
                lset xs $chosen [concat [lindex $xs $chosen] $x]
                lset pinned $chosen 1
                lappend inner $x
            }
        }
        set k 0
        foreach part $parts {
            lassign $part level net side
            if {[info exists riser($net)]} {
                foreach x $riser($net) {
                    if {$side eq "left" && $x > $axis || $side eq "right" && $x < $axis} continue
                    lset xs $k [concat [lindex $xs $k] $x]
                    if {$net in $mirrored} {lappend inner $x}
                    square via3 $x $level
                    dict lappend reach [list $net $x] $level
                }
            }
            if {[llength [lindex $xs $k]] == 0} {error "track $net in channel $name has no pin or riser"}
            incr k
        }
        if {$axis ne ""} {
            set half 0.5
            foreach x $inner {set half [expr {max($half, abs($x - $axis))}]}
            set inside [list [expr {$axis - $half}] [expr {$axis + $half}]]
        } else {
            set inside {}
            foreach part_xs $xs {lappend inside {*}$part_xs}
        }
        set k 0
        foreach part $parts {
            lassign $part level net side
            set span [lindex $xs $k]
            if {$side eq "left"} {
                lappend span [lindex $inside 0] [expr {$axis - 0.4}]
            } elseif {$side eq "right"} {
                lappend span [expr {$axis + 0.4}] [lindex $inside 1]
            } elseif {$axis ne ""} {
                foreach x $span {lappend span [expr {2 * $axis - $x}]}
                lappend span {*}$inside
            } elseif {![lindex $pinned $k]} {
                lappend span {*}$inside
            }
            set left [expr {[tcl::mathfunc::min {*}$span] - 0.15}]
            set right [expr {[tcl::mathfunc::max {*}$span] + 0.15}]
            if {$right - $left < 1.0} {set right [expr {$left + 1.0}]}
            rect metal3 $left [expr {$level - $wire / 2}] $right [expr {$level + $wire / 2}]
            incr k
        }
    }
    dict for {key levels} $reach {
        lassign $key net x
        set twin [list [mirror_nets $net] [expr {2 * $comp_axis - $x}]]
        if {$twin ne $key && [dict exists $reach $twin]} {lappend levels {*}[dict get $reach $twin]}
        set low [expr {[tcl::mathfunc::min {*}$levels] - 0.15}]
        set high [expr {[tcl::mathfunc::max {*}$levels] + 0.15}]
        if {$high - $low < 1.0} {set high [expr {$low + 1.0}]}
        rect metal4 [expr {$x - $wire / 2}] $low [expr {$x + $wire / 2}] $high
    }
}

proc port_label {text layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $text c $layer
}

# Residue amplifier

set amp_axis 16.0
set y 0.0
set ring_bottom $y
set y [expr {$y + 1.0}]

# tail mirror: one bias unit in the middle of the tail units, a dummy at each end
lassign $amp_bias bias_w bias_l
set mirror_unit [list $bias_w $bias_l 1]
set units [lindex $amp_tail 2]
if {abs([lindex $amp_tail 0] - $units * $bias_w) > 1e-6 || [lindex $amp_tail 1] != $bias_l} {error "tail fingers must equal the bias device"}
set mirror_count [expr {$units + 3}]
set mirror_step [expr {$bias_l + 1.2}]
channel mirror_sd {vss amp_tail ibias} $amp_axis
set centre [row_up $bias_w]
set middle [expr {($mirror_count - 1) / 2}]
for {set i 0} {$i < $mirror_count} {incr i} {
    set x [expr {$amp_axis + ($i - $middle) * $mirror_step}]
    if {$i == 0 || $i == $mirror_count - 1} {
        mos sg13_lv_nmos mirror_dummy$i $mirror_unit $x $centre 0 {vss vss} vss mirror_sd mirror_gate
    } elseif {$i == $middle} {
        mos sg13_lv_nmos bias $mirror_unit $x $centre 0 {ibias vss} ibias mirror_sd mirror_gate
    } else {
        mos sg13_lv_nmos tail$i $mirror_unit $x $centre 0 {amp_tail vss} ibias mirror_sd mirror_gate
    }
    tie mirror_sd vss [expr {$x + ($bias_l + 0.38) / 2.0}] [expr {$ring_bottom + 0.3}]
}
set mirror_half [expr {$middle * $mirror_step + $bias_l / 2.0 + 0.7}]
channel mirror_gate {ibias vss} $amp_axis

# input pair: each side in two halves on the diagonals of a quad, a dummy at each row end
lassign $amp_pair pair_w pair_l pair_nf
set half_nf [expr {max(1, $pair_nf / 2)}]
set pair_half [list [expr {$pair_w / 2.0}] $pair_l $half_nf]
set pair_finger [expr {double($pair_w) / $pair_nf}]
set pair_dummy [list $pair_finger $pair_l 1]
set pair_step [expr {$pair_l + 0.38}]
set pair_offset [expr {$half_nf * $pair_step / 2.0 + 0.45}]
set dummy_offset [expr {$pair_offset + $half_nf * $pair_step / 2.0 + $pair_step / 2.0 + 0.9}]
foreach {row left right} {1 a b 2 b a} {
    set y [expr {$y + 0.2}]
    channel pair${row}_sd {vss amp_tail vss amp_outn amp_outp vss} $amp_axis
    set centre [row_up $pair_finger]
    foreach {side x} [list $left [expr {$amp_axis - $pair_offset}] $right [expr {$amp_axis + $pair_offset}]] {
        if {$side eq "a"} {
            mos sg13_lv_nmos pair_a$row $pair_half $x $centre 0 [alternate $half_nf amp_outn amp_tail] amp_inp pair${row}_sd pair${row}_gate
        } else {
            mos sg13_lv_nmos pair_b$row $pair_half $x $centre 0 [lreverse [alternate $half_nf amp_outp amp_tail]] amp_inn pair${row}_sd pair${row}_gate
        }
    }
    foreach x [list [expr {$amp_axis - $dummy_offset}] [expr {$amp_axis + $dummy_offset}]] {
        mos sg13_lv_nmos pair_dummy$row[expr {$x < $amp_axis}] $pair_dummy $x $centre 0 {vss vss} vss pair${row}_sd pair${row}_gate
    }
    channel pair${row}_gate {vss amp_inp amp_inn vss} $amp_axis
}

# loads: each in two series segments, interleaved A B B A between dummies
lassign $amp_load load_w load_l
set segment [expr {$load_l / 2.0}]
set load_step [expr {$load_w + 1.4}]
set y [expr {$y + 0.2}]
channel load_bottom {vss midn midp vss} $amp_axis
set centre [expr {$y + 0.4 + 0.67 + $segment / 2.0}]
set loads {
    load_dummy0 vss vss
    load_a1 vdd midn
    load_b1 vdd midp
    load_b2 amp_outp midp
    load_a2 amp_outn midn
    load_dummy1 vss vss
}
set i 0
foreach {name top bottom} $loads {
    set x [expr {$amp_axis + ($i - 2.5) * $load_step}]
    rppd $name $load_w $segment $x $centre $top $bottom load_top load_bottom
    incr i
}
set load_x [expr {$amp_axis - 2.5 * $load_step}]
set y [expr {$centre + $segment / 2.0 + 0.67 + 0.4}]
channel load_top {vdd vss amp_outn amp_outp vss} $amp_axis
set ring_top [expr {$y + 0.2}]
foreach x [list $load_x [expr {2 * $amp_axis - $load_x}]] {
    tie load_top vss $x [expr {$ring_top + 0.3}]
}

# guard ring around the amplifier
set ring_left [expr {$amp_axis - $mirror_half - 1.0}]
set ring_right [expr {$amp_axis + $mirror_half + 1.0}]
ptap $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 0.6}]
ptap $ring_left $ring_top $ring_right [expr {$ring_top + 0.6}]
ptap $ring_left $ring_bottom [expr {$ring_left + 0.6}] [expr {$ring_top + 0.6}]
ptap [expr {$ring_right - 0.6}] $ring_bottom $ring_right [expr {$ring_top + 0.6}]

# risers over the amplifier, the pairs of nets mirrored about its axis
array set riser [list \
    amp_tail $amp_axis \
    amp_inp [expr {$amp_axis - $riser_pitch}] amp_inn [expr {$amp_axis + $riser_pitch}] \
    amp_outn [expr {$amp_axis - 2 * $riser_pitch}] amp_outp [expr {$amp_axis + 2 * $riser_pitch}] \
    ibias [expr {$amp_axis - 4 * $riser_pitch}]]
set riser(vss) [expr {$ring_right + 0.8}]
set riser(vdd) [expr {$riser(vss) + $riser_pitch}]
set strap(vss) [track mirror_sd vss]

# Comparator

# Every net that reaches the StrongARM rows has mirrored risers or a riser on the axis, because Magic
# couples shapes up to 8 um apart and a lone clock or supply riser beside one half gave 2 to 4 mV of
# offset. The comparator's supplies have their own risers, so that its tracks never meet the amplifier's,
# and Metal5 straps join them to the amplifier's.
set logic_columns 8
set logic_step 1.5
set logic_half [expr {($logic_columns - 1) / 2.0 * $logic_step}]
set comp_half [expr {$logic_half + 6.5}]
set comp_left [expr {$riser(vdd) + 2.0}]
set comp_axis [expr {$comp_left + $comp_half}]
set comp_right [expr {$comp_axis + $comp_half}]
set side_riser [expr {$logic_half + 1.2}]
foreach net {clki comp_vdd comp_vss} {
    set riser($net) [list [expr {$comp_axis - $side_riser}] [expr {$comp_axis + $side_riser}]]
    set side_riser [expr {$side_riser + $riser_pitch}]
}
set riser(comp_tail) $comp_axis
set offset $riser_pitch
foreach {first second} {comp_inp comp_inn p q out1 out2} {
    set riser($first) [list [expr {$comp_axis - $offset}] [expr {$comp_axis + $offset + $riser_pitch}]]
    set riser($second) [list [expr {$comp_axis + $offset}] [expr {$comp_axis - $offset - $riser_pitch}]]
    set offset [expr {$offset + 2 * $riser_pitch}]
}
set riser(reset) [expr {$comp_axis - $offset}]
set riser(set) [expr {$comp_axis + $offset}]
set x [expr {$comp_axis + $side_riser}]
foreach net {clkb latchq latchqb decision decision_b clk} {
    set riser($net) $x
    set x [expr {$x + $riser_pitch}]
}
set platch_half [expr {[half_width $comp_platch] + 0.3 + 3 * (2 * [half_width $comp_platch] + 0.6) + [half_width $inverter_p]}]
set well_half [expr {max($logic_half + [half_width $nor_p], $platch_half) + 0.9}]

set y 0.0
ptap $comp_left $y $comp_right [expr {$y + 0.6}]
set comp_tie_y [expr {$y + 0.3}]
set y [expr {$y + 1.0}]

# clocked tail, drawn as two fingers about the axis
lassign $comp_tail tail_w tail_l tail_nf
set tail_size [list $tail_w $tail_l [expr {2 * $tail_nf}]]
channel tail_sd {comp_vss comp_tail} $comp_axis
set centre [row_up [expr {double($tail_w) / (2 * $tail_nf)}]]
mos sg13_lv_nmos comp_tail $tail_size $comp_axis $centre 0 [alternate [expr {2 * $tail_nf}] comp_vss comp_tail] clki tail_sd tail_gate
set step [expr {$tail_l + 0.38}]
for {set k 0} {$k <= 2 * $tail_nf} {incr k 2} {
    tie tail_sd comp_vss [expr {$comp_axis + ($k - $tail_nf) * $step}] $comp_tie_y
}
channel tail_gate {clki} $comp_axis

# input pair: halves on the diagonals of a quad, a dummy at each row end
lassign $comp_pair cpair_w cpair_l cpair_nf
set cpair_nf_half [expr {max(1, $cpair_nf / 2)}]
set cpair_half [list [expr {$cpair_w / 2.0}] $cpair_l $cpair_nf_half]
set cpair_dummy [list [expr {double($cpair_w) / (2 * $cpair_nf_half)}] $cpair_l 1]
set inner [expr {[half_width $cpair_half] + 0.3}]
set outer [expr {$inner + [half_width $cpair_half] + 0.6 + [half_width $cpair_dummy]}]
# The second row of the quad crosses p and q, and comp_inp and comp_inn, over whole tracks that no pin
# reaches, so each net of a pair passes over the same wires.
foreach {row left right sd_tracks gate_tracks} {
    1 m1 m2 {comp_vss comp_tail comp_vss p|q comp_vss} {comp_vss comp_inp|comp_inn comp_vss}
    2 m2 m1 {comp_vss p comp_vss q comp_vss comp_tail comp_vss q|p comp_vss}
            {comp_vss comp_inn|comp_inp comp_vss comp_inp comp_vss comp_inn comp_vss}
} {
    set y [expr {$y + 0.2}]
    channel input${row}_sd $sd_tracks $comp_axis
    set centre [row_up [lindex $cpair_dummy 0]]
    foreach {side x} [list $left [expr {$comp_axis - $inner}] $right [expr {$comp_axis + $inner}]] {
        set drain [expr {$side eq "m1" ? "p" : "q"}]
        set gate [expr {$side eq "m1" ? "comp_inp" : "comp_inn"}]
        set strips [alternate $cpair_nf_half $drain comp_tail]
        if {$x > $comp_axis} {set strips [lreverse $strips]}
        mos sg13_lv_nmos input_$side$row $cpair_half $x $centre 0 $strips $gate input${row}_sd input${row}_gate
    }
    foreach x [list [expr {$comp_axis - $outer}] [expr {$comp_axis + $outer}]] {
        mos sg13_lv_nmos input_dummy$row[expr {$x < $comp_axis}] $cpair_dummy $x $centre 0 {comp_vss comp_vss} comp_vss input${row}_sd input${row}_gate
    }
    channel input${row}_gate $gate_tracks $comp_axis
}

# NMOS half of the latch, with the NMOS of the set and reset inverters at its ends
set y [expr {$y + 0.2}]
channel nlatch_sd {comp_vss p|q comp_vss out1|out2 comp_vss reset|set} $comp_axis
set centre [row_up [lindex $comp_nlatch 0]]
set inner [expr {[half_width $comp_nlatch] + 0.3}]
set step [expr {2 * [half_width $comp_nlatch] + 0.6}]
foreach {left right size place left_strips left_gate} {
    latch_n1 latch_n2 comp_nlatch 0 {out1 p}        out2
    reset_n  set_n    inverter_n  1 {reset comp_vss} out2
} {
    set x [expr {$inner + $place * $step}]
    mirrored_pair sg13_lv_nmos $left $right [set $size] $x $centre $left_strips $left_gate nlatch_sd nlatch_gate
}
channel nlatch_gate {comp_vss out2|out1 comp_vss} $comp_axis

# PMOS half of the latch, the precharge switches and the PMOS of the set and reset inverters, in an n-well
# tied by its own strip
set y [expr {$y + 0.4}]
set well_bottom $y
ntap [expr {$comp_axis - $well_half + 0.35}] [expr {$y + 0.4}] [expr {$comp_axis + $well_half - 0.35}] [expr {$y + 1.0}]
set well_tie_y [expr {$y + 0.7}]
set y [expr {$y + 1.4}]
channel platch_sd {comp_vdd p|q comp_vdd out1|out2 comp_vdd reset|set} $comp_axis
set centre [row_up [lindex $comp_platch 0]]
set inner [expr {[half_width $comp_platch] + 0.3}]
set step [expr {2 * [half_width $comp_platch] + 0.6}]
foreach {left right size place left_strips left_gate} {
    latch_p1       latch_p2       comp_platch    0 {out1 comp_vdd} out2
    precharge_out1 precharge_out2 comp_precharge 1 {out1 comp_vdd} clki
    precharge_p    precharge_q    comp_precharge 2 {p comp_vdd}    clki
    reset_p        set_p          inverter_p     3 {reset comp_vdd} out2
} {
    set x [expr {$inner + $place * $step}]
    set tie_offset [expr {([lindex [set $size] 1] + 0.38) / 2.0}]
    mirrored_pair sg13_lv_pmos $left $right [set $size] $x $centre $left_strips $left_gate platch_sd platch_gate
    tie platch_sd comp_vdd [expr {$comp_axis - $x + $tie_offset}] $well_tie_y
    tie platch_sd comp_vdd [expr {$comp_axis + $x - $tie_offset}] $well_tie_y
}
channel platch_gate {clki comp_vss out2|out1 comp_vss out1 comp_vss out2 comp_vss clki} $comp_axis

# second well tie, below the logic
set y [expr {$y + 0.4}]
ntap [expr {$comp_axis - $well_half + 0.35}] [expr {$y + 0.4}] [expr {$comp_axis + $well_half - 0.35}] [expr {$y + 1.0}]
set logic_tie_y [expr {$y + 0.7}]
set y [expr {$y + 1.2}]

# clock buffer, NOR latch and output drivers: PMOS row gates up, NMOS row gates down, one gate channel between
set logic {
    clock_first_p  clock_first_p  {clkb comp_vdd}       clk     clock_first_n  clock_first_n  {clkb comp_vss}       clk
    clock_second_p clock_second_p {clki comp_vdd}       clkb    clock_second_n clock_second_n {clki comp_vss}       clkb
    nor1_p         nor_p          {nor1 comp_vdd}       reset   nor1_n         nor_n          {latchq comp_vss}     reset
    nor1_stack     nor_p          {latchq nor1}         latchqb nor1_hold      nor_n          {latchq comp_vss}     latchqb
    nor2_stack     nor_p          {latchqb nor2}        latchq  nor2_hold      nor_n          {latchqb comp_vss}    latchq
    nor2_p         nor_p          {nor2 comp_vdd}       set     nor2_n         nor_n          {latchqb comp_vss}    set
    decision_p     driver_p       {decision comp_vdd}   latchqb decision_n     driver_n       {decision comp_vss}   latchqb
    decision_b_p   driver_p       {decision_b comp_vdd} latchq  decision_b_n   driver_n       {decision_b comp_vss} latchq
}
set widest_p 0
set widest_n 0
foreach {pname psize pstrips pgate nname nsize nstrips ngate} $logic {
    set widest_p [expr {max($widest_p, [lindex [set $psize] 0])}]
    set widest_n [expr {max($widest_n, [lindex [set $nsize] 0])}]
}
set y [expr {$y + 0.2}]
channel logic_p_sd {comp_vdd clkb clki nor1 nor2 latchq latchqb decision decision_b}
set p_centre [row_up $widest_p]
set well_top [expr {$p_centre + $widest_p / 2.0 + 0.6}]
channel logic_gate {clk clkb reset set latchq latchqb}
set n_centre [row_down $widest_n]
channel logic_n_sd {clkb clki latchq latchqb decision decision_b comp_vss}
set y [expr {$y + 0.2}]
ptap $comp_left $y $comp_right [expr {$y + 0.6}]
set column 0
foreach {pname psize pstrips pgate nname nsize nstrips ngate} $logic {
    set x [expr {$comp_axis - $logic_half + $column * $logic_step}]
    mos sg13_lv_pmos $pname [set $psize] $x $p_centre 0 $pstrips $pgate logic_p_sd logic_gate
    if {[lindex $pstrips 1] eq "comp_vdd"} {
        tie logic_p_sd comp_vdd [expr {$x + ([lindex [set $psize] 1] + 0.38) / 2.0}] $logic_tie_y
    }
    mos sg13_lv_nmos $nname [set $nsize] $x $n_centre 1 $nstrips $ngate logic_n_sd logic_gate
    tie logic_n_sd comp_vss [expr {$x + ([lindex [set $nsize] 1] + 0.38) / 2.0}] [expr {$y + 0.3}]
    incr column
}

# n-well over both PMOS rows
rect nwell [expr {$comp_axis - $well_half}] $well_bottom [expr {$comp_axis + $well_half}] $well_top

# substrate ties down both sides of the NMOS rows
ptap $comp_left 0 [expr {$comp_left + 0.6}] [expr {$well_bottom - 1.0}]
ptap [expr {$comp_right - 0.6}] 0 $comp_right [expr {$well_bottom - 1.0}]
set comp_top [expr {$y + 0.6}]

# The vdd strap runs above the comparator, out of reach of the latch.
set strap(vdd) [expr {$comp_top + 0.5}]
set supplies {vss vdd comp_vss comp_vdd}
set mirrored {amp_tail amp_inp amp_inn amp_outn amp_outp ibias comp_tail comp_inp comp_inn p q out1 out2 set reset}
set reach {}
foreach {net comp_net} {vss comp_vss vdd comp_vdd} {
    set comp_x [lindex $riser($comp_net) 0]
    dict lappend reach [list $net $riser($net)] $strap($net)
    dict lappend reach [list $comp_net $comp_x] $strap($net)
    rect metal5 [expr {$riser($net) - 0.1}] [expr {$strap($net) - 0.15}] [expr {$comp_x + 0.1}] [expr {$strap($net) + 0.15}]
    square via4 $riser($net) $strap($net)
    square via4 $comp_x $strap($net)
}
wire_channels

# ports, on the risers where they cross one of the net's tracks
foreach {net name} {
    amp_inp pair1_gate amp_inn pair1_gate amp_outp load_top amp_outn load_top ibias mirror_sd
    comp_inp input1_gate comp_inn input1_gate clk logic_gate decision logic_n_sd decision_b logic_n_sd
    vdd load_top vss load_top
} {
    port_label $net metal4 [lindex $riser($net) 0] [track $name $net]
}

select top cell
puts "core: [box values] comparator axis $comp_axis amplifier axis $amp_axis"
gds write core.gds
quit -noprompt
