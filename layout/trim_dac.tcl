# ============================================================================
# trim_dac.tcl  Layout of the 5-bit current-steering trim DAC
# ============================================================================

load trim_dac
units internal
box values 0 0 0 0
drc off

# ----------------------------------------------------------------------------
# Drawing rules
# ----------------------------------------------------------------------------
# The generators keep their defaults except guard 0, because each group gets
# one tap ring of its own instead of one ring a device.

set device_gap    1.0     ;# diffusion to diffusion along a row
set terminal_jog  0.3     ;# source and drain vias moved out from the contact
set stub_width    0.3     ;# metal2 from a terminal down to its track
set track_pitch   0.7     ;# metal3 tracks of a channel
set track_width   0.34
set trunk_pitch   0.7     ;# metal2 trunks left of the groups
set trunk_width   0.3
set ring_margin   1.5     ;# device edge to ring centre line
set group_gap     4.0     ;# ring to ring

set terminals [dict create]   ;# channel -> {net x y}
set channel_y [dict create]   ;# channel -> {net y}
set ring_taps {}              ;# {x y net} where a ring meets its rail track
set ring_left 0

proc um {value} {
    return [format %.3fum $value]
}

proc paint_rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via_at {kind x y} {
    set half [expr {[dict get {mcon 0.17 via1 0.26 via2 0.28} $kind] / 2.0}]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
        [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::${kind}_draw
}

# ----------------------------------------------------------------------------
# Kit devices
# ----------------------------------------------------------------------------

proc device_cell {model w l} {
    set name [string map {. p} ${model}_w${w}_l${l}]
    if {[lsearch [cellname list allcells] $name] < 0} {
        cellname create $name
        pushstack $name
        set parameters [dict merge [sky130::${model}_defaults] [list w $w l $l guard 0]]
        sky130::${model}_draw [sky130::${model}_check $parameters]
        popstack
    }
    return $name
}

proc gate_offset {model w} {
    if {[string match *pfet* $model]} {
        return [expr {$w / 2.0 + 0.32}]
    }
    return [expr {$w / 2.0 + 0.275}]
}

proc row_half_height {devices} {
    set half 0
    foreach device $devices {
        lassign $device name model w l
        set half [expr {max($half, [gate_offset $model $w] + 0.165)}]
    }
    return $half
}

# Places one device centred on (x, y), brings drain, gate and source up to
# metal2 and notes them for the channel below the row.
proc place_device {channel device x y} {
    global terminal_jog terminals
    lassign $device name model w l drain gate source
    set cell [device_cell $model $w $l]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name

    set contact [expr {$l / 2.0 + 0.145}]
    set via [expr {$contact + $terminal_jog}]
    foreach side {-1 1} net [list $drain $source] {
        set inner [expr {$x + $side * $contact}]
        set outer [expr {$x + $side * $via}]
        paint_rect m1 [expr {min($inner, $outer)}] [expr {$y - 0.13}] \
            [expr {max($inner, $outer)}] [expr {$y + 0.13}]
        via_at via1 $outer $y
        dict lappend terminals $channel [list $net $outer $y]
    }
    set gate_y [expr {$y - [gate_offset $model $w]}]
    via_at via1 $x $gate_y

    # The unwired top gate contact of a 0.15 um gate holds less metal1 than
    # the area rule asks, so it is widened.
    if {$l < 0.33} {
        set top_y [expr {$y + [gate_offset $model $w]}]
        paint_rect m1 [expr {$x - 0.18}] [expr {$top_y - 0.13}] [expr {$x + 0.18}] [expr {$top_y + 0.13}]
    }
    dict lappend terminals $channel [list $gate $x $gate_y]
}

# ----------------------------------------------------------------------------
# Groups
# ----------------------------------------------------------------------------
# A group is rows of devices inside one tap ring. Under every row runs a
# channel of metal3 tracks, one a net, which metal2 stubs reach from above.

proc draw_group {top rows rail ring_parameters} {
    global device_gap track_pitch stub_width terminals channel_y
    global ring_margin ring_taps ring_left group_gap
    # Every channel of a group is as deep as its busiest one, so the rows keep
    # one pitch and the arrays stay symmetric in place as well as in order.
    set slots 0
    foreach devices $rows {
        set nets {}
        foreach device $devices {
            foreach net [lrange $device 4 6] {
                dict set nets $net 1
            }
        }
        set slots [expr {max($slots, [dict size $nets])}]
    }

    set y $top
    set right 0
    set strips {}
    foreach devices $rows {
        set channel [dict size $channel_y]
        set half [row_half_height $devices]
        set centre [expr {$y - $half}]
        set x 0
        foreach device $devices {
            set width [expr {[lindex $device 3] + 0.58}]
            place_device $channel $device [expr {$x + $width / 2.0}] $centre
            set x [expr {$x + $width + $device_gap}]
        }
        set right [expr {max($right, $x - $device_gap)}]

        set first_track [expr {$centre - $half - $track_pitch}]
        set track $first_track
        set nets {}
        foreach terminal [dict get $terminals $channel] {
            lassign $terminal net stub_x stub_top
            if {![dict exists $nets $net]} {
                dict set nets $net $track
                set track [expr {$track - $track_pitch}]
            }
            set track_y [dict get $nets $net]
            paint_rect m2 [expr {$stub_x - $stub_width / 2.0}] $track_y \
                [expr {$stub_x + $stub_width / 2.0}] $stub_top
            via_at via2 $stub_x $track_y
        }
        dict set channel_y $channel $nets
        set y [expr {$first_track - ($slots - 1) * $track_pitch - 0.8}]
        lappend strips [expr {$y + 0.15}]
        set y [expr {$y - 0.6}]
    }
    set strips [lrange $strips 0 end-1]

    # Tap ring
    set left [expr {-$ring_margin}]
    set ring_right [expr {$right + $ring_margin}]
    set ring_top [expr {$top + 1.0}]
    set ring_bottom [expr {$y + 0.75}]
    box values [um [expr {($left + $ring_right) / 2.0}]] \
        [um [expr {($ring_top + $ring_bottom) / 2.0}]] \
        [um [expr {($left + $ring_right) / 2.0}]] \
        [um [expr {($ring_top + $ring_bottom) / 2.0}]]
    sky130::guard_ring [expr {$ring_right - $left}] [expr {$ring_top - $ring_bottom}] \
        [dict merge $sky130::ruleset $ring_parameters]

    # Tap strips between rows, so that no diffusion lies 15 um or more from a
    # tap. They join the ring at both ends.
    set tap [dict get $ring_parameters plus_diff_type]
    set contact [dict get $ring_parameters plus_contact_type]
    foreach strip $strips {
        paint_rect $tap $left [expr {$strip - 0.085}] $ring_right [expr {$strip + 0.085}]
        paint_rect li $left [expr {$strip - 0.085}] $ring_right [expr {$strip + 0.085}]
        paint_rect $contact [expr {$left + 0.6}] [expr {$strip - 0.085}] \
            [expr {$ring_right - 0.6}] [expr {$strip + 0.085}]
    }

    set first [expr {[dict size $channel_y] - [llength $rows]}]
    lappend ring_taps [list $left [dict get $channel_y $first $rail] $rail]
    set ring_left [expr {min($ring_left, $left)}]
    return [expr {$ring_bottom - $group_gap}]
}

set n_well {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
set p_tap  {plus_diff_type psd plus_contact_type psc sub_type psub}

# ----------------------------------------------------------------------------
# Unit array
# ----------------------------------------------------------------------------
# Every code's units are point-symmetric about the array centre, where the
# single bit 0 unit sits. H and M are the two series halves of the half unit,
# R the units that feed the sink diode. Rows 5 to 8 repeat rows 3 to 0 turned
# about the centre.

set unit_map {
    {R D 4 D 4 D R}
    {D 4 3 R 3 4 D}
    {4 D 3 2 3 D 4}
    {D 4 D R D 4 D}
    {2 1 H 0 M 1 2}
}
foreach row [lrange [lreverse $unit_map] 1 end] {
    lappend unit_map [lreverse $row]
}

# One array of l 8 um units, framed by dummy units. Every dummy is tied
# wholly to the rail, so that LVS drops it.
proc array_rows {map width nets model bias rail} {
    global count
    set frame [lrepeat $width X]
    set rows {}
    foreach tokens [concat [list $frame] $map [list $frame]] {
        set devices {}
        foreach token [concat X $tokens X] {
            lassign [dict get $nets $token] prefix drain source
            set gate [expr {$token eq "X" ? $rail : $bias}]
            set name $prefix[incr count($prefix)]
            lappend devices [list $name $model 0.5 8 $drain $gate $source]
        }
        lappend rows $devices
    }
    return $rows
}

set unit_nets {
    D {XMD   IBU   VDDA}
    R {XMR   NBIAS VDDA}
    0 {XMB0_ BIT0  VDDA}
    1 {XMB1_ BIT1  VDDA}
    2 {XMB2_ BIT2  VDDA}
    3 {XMB3_ BIT3  VDDA}
    4 {XMB4_ BIT4  VDDA}
    H {XMH   HALF  HALFM}
    M {XMH   HALFM VDDA}
    X {DP    VDDA  VDDA}
}

set rows [array_rows $unit_map 7 $unit_nets sky130_fd_pr__pfet_01v8_lvt IBU VDDA]
set top [draw_group 0 $rows VDDA $n_well]

# ----------------------------------------------------------------------------
# Switches and inverters
# ----------------------------------------------------------------------------
# Each bit's two switches sit side by side under the array, next to the
# inverters that drive them. The half unit's switches and inverters follow
# bit 4.

set pmos sky130_fd_pr__pfet_01v8
set nmos sky130_fd_pr__nfet_01v8
set p_row {}
set n_row {}
for {set bit 0} {$bit < 5} {incr bit} {
    lappend p_row [list XMI${bit}AP $pmos 0.42 0.5 D${bit}B D${bit}  VDDA]
    lappend p_row [list XMI${bit}BP $pmos 0.42 0.5 D${bit}T D${bit}B VDDA]
    lappend p_row [list XMW${bit}A  $pmos 0.42 0.5 TRIMA  D${bit}B BIT${bit}]
    lappend p_row [list XMW${bit}B  $pmos 0.42 0.5 TRIMB  D${bit}T BIT${bit}]
    lappend n_row [list XMI${bit}AN $nmos 0.42 0.5 D${bit}B D${bit}  VSSA]
    lappend n_row [list XMI${bit}BN $nmos 0.42 0.5 D${bit}T D${bit}B VSSA]
}
lappend p_row [list XMIHAP $pmos 0.42 0.5  DHB   DH   VDDA]
lappend p_row [list XMIHBP $pmos 0.42 0.5  DHT   DHB  VDDA]
lappend p_row [list XMWHA  $pmos 0.42 0.5  TRIMA DHB  HALF]
lappend p_row [list XMWHB  $pmos 0.42 0.5  TRIMB DHT  HALF]
lappend n_row [list XMIHAN $nmos 0.42 0.5  DHB   DH   VSSA]
lappend n_row [list XMIHBN $nmos 0.42 0.5  DHT   DHB  VSSA]
lappend p_row [list XMENP  $pmos 0.42 0.5  ENB   EN   VDDA]
lappend p_row [list XMOFFP $pmos 0.42 0.15 IBU   EN   VDDA]
lappend n_row [list XMENN  $nmos 0.42 0.5  ENB   EN   VSSA]
lappend n_row [list XMOFFN $nmos 0.42 0.15 NBIAS ENB  VSSA]

set top [draw_group $top [list $p_row] VDDA $n_well]
set top [draw_group $top [list $n_row] VSSA $p_tap]

# ----------------------------------------------------------------------------
# Sink array
# ----------------------------------------------------------------------------
# TRIMA and TRIMB sinks alternate along every row. The half and quarter
# sinks are series chains kept within one row, so their inner nets stay local.

set sink_map {
    {A   B   A   B   A   B   A   B}
    {B   A   B   A   B   A   B   A}
    {AQ1 B   AQ2 AH1 AH2 AQ3 B   AQ4}
    {BQ1 A   BQ2 BH1 BH2 BQ3 A   BQ4}
    {A   B   A   N   N   B   A   B}
    {X   B   A   N   N   B   A   X}
    {X   X   N   N   N   N   X   X}
}

set sink_nets {
    A   {XMSA  TRIMA VSSA}
    B   {XMSB  TRIMB VSSA}
    N   {XMN   NBIAS VSSA}
    AH1 {XMSAH TRIMA SAH1}
    AH2 {XMSAH SAH1  VSSA}
    BH1 {XMSBH TRIMB SBH1}
    BH2 {XMSBH SBH1  VSSA}
    AQ1 {XMSAQ TRIMA SAQ1}
    AQ2 {XMSAQ SAQ1  SAQ2}
    AQ3 {XMSAQ SAQ2  SAQ3}
    AQ4 {XMSAQ SAQ3  VSSA}
    BQ1 {XMSBQ TRIMB SBQ1}
    BQ2 {XMSBQ SBQ1  SBQ2}
    BQ3 {XMSBQ SBQ2  SBQ3}
    BQ4 {XMSBQ SBQ3  VSSA}
    X   {DN    VSSA  VSSA}
}

set rows [array_rows $sink_map 8 $sink_nets sky130_fd_pr__nfet_01v8_lvt NBIAS VSSA]
draw_group $top $rows VSSA $p_tap

# ----------------------------------------------------------------------------
# Trunks and tracks
# ----------------------------------------------------------------------------
# A net on more than one channel, and every port, gets a metal2 trunk left of
# the rings. Tracks run from their stubs to their trunk.

set ports {VDDA VSSA IBU EN D0 D1 D2 D3 D4 DH TRIMA TRIMB}
set uses [dict create]
dict for {channel nets} $channel_y {
    dict for {net y} $nets {
        dict lappend uses $net $y
    }
}
set trunk_x [dict create]
set x [expr {$ring_left - 1.5}]
foreach net [concat $ports [dict keys $uses]] {
    if {![dict exists $trunk_x $net] && ($net in $ports || [llength [dict get $uses $net]] > 1)} {
        dict set trunk_x $net $x
        set x [expr {$x - $trunk_pitch}]
    }
}

dict for {channel nets} $channel_y {
    dict for {net y} $nets {
        set xs {}
        foreach terminal [dict get $terminals $channel] {
            if {[lindex $terminal 0] eq $net} {
                lappend xs [lindex $terminal 1]
            }
        }
        if {[dict exists $trunk_x $net]} {
            lappend xs [dict get $trunk_x $net]
            via_at via2 [dict get $trunk_x $net] $y
        }
        paint_rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.19}] \
            [expr {$y - $track_width / 2.0}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.19}] [expr {$y + $track_width / 2.0}]
    }
}

foreach tap $ring_taps {
    lassign $tap x y net
    via_at mcon $x $y
    via_at via1 $x $y
    via_at via2 $x $y
}

set index 0
dict for {net x} $trunk_x {
    set ys [dict get $uses $net]
    set top_y [expr {[tcl::mathfunc::max {*}$ys] + 1.0}]
    paint_rect m2 [expr {$x - $trunk_width / 2.0}] [expr {[tcl::mathfunc::min {*}$ys] - 0.19}] \
        [expr {$x + $trunk_width / 2.0}] $top_y
    if {$net in $ports} {
        box values [um [expr {$x - 0.1}]] [um [expr {$top_y - 0.3}]] \
            [um [expr {$x + 0.1}]] [um [expr {$top_y - 0.1}]]
        label $net c m2
        port make [incr index]
    }
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
gds write ../trim_dac.gds
quit -noprompt
