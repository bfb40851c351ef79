# ============================================================================
# ota.tcl  Layout of the two-stage composite-cascode OTA
# ============================================================================

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
# The first stage stands in a column on the left, the second stage with the
# capacitor and resistor in a column on the right, one device group a band.
# Every net of a band leaves on a metal2 rail towards the middle, where it
# meets its metal3 trunk. Each column has a trunk field of its own, so rails
# of the two columns never cross, and nets used by both are bridged in metal4.

set rail_width   0.3
set trunk_width  0.5
set trunk_pitch  1.0
set band_gap     2.0
set well_margin  0.265

set trunks(left)  {VDDA VSSA TRIMA TRIMB TAIL INN INP IB1 EN MIR NMA NMB STG1 ENB IB2}
set trunks(right) {IB2 ENB STG1 VSSA VDDA OUT SMID PMD PMO POUT}
set field(left)   0.0
set field(right)  [expr {[llength $trunks(left)] * $trunk_pitch + 1.0}]
set edge(left)    [expr {$field(left) - 1.25}]
set edge(right)   [expr {$field(right) + ([llength $trunks(right)] - 1) * $trunk_pitch + 1.25}]

set rails         [dict create]
set cursor(left)  0.0
set cursor(right) 0.0

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc trunk_x {side net} {
    set index [lsearch -exact $::trunks($side) $net]
    if {$index < 0} {error "no $side trunk for net $net"}
    return [expr {$::field($side) + $index * $::trunk_pitch}]
}

proc rail {net y low high} {
    set key [list $::column $net [on_grid $y]]
    if {[dict exists $::rails $key]} {
        lassign [dict get $::rails $key] old_low old_high
        set low [expr {min($low, $old_low)}]
        set high [expr {max($high, $old_high)}]
    }
    dict set ::rails $key [list $low $high]
}

# Strip vias keep their metal1 and metal2 enclosure above and below the cut,
# because the strips of an l 0.15 device are only 0.44 um apart.
proc strip_via {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1   [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2   [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc pad_via {x y} {
    box values [on_grid [expr {$x - 0.13}]]um [on_grid [expr {$y - 0.13}]]um \
        [on_grid [expr {$x + 0.13}]]um [on_grid [expr {$y + 0.13}]]um
    sky130::via1_draw
}

proc via2_at {x y} {
    box values [on_grid [expr {$x - 0.14}]]um [on_grid [expr {$y - 0.14}]]um \
        [on_grid [expr {$x + 0.14}]]um [on_grid [expr {$y + 0.14}]]um
    sky130::via2_draw
}

proc via3_at {x y} {
    box values [on_grid [expr {$x - 0.16}]]um [on_grid [expr {$y - 0.16}]]um \
        [on_grid [expr {$x + 0.16}]]um [on_grid [expr {$y + 0.16}]]um
    sky130::via3_draw
}

proc alternate {count even odd} {
    set nets {}
    for {set k 0} {$k < $count} {incr k} {
        lappend nets [expr {$k % 2 ? $odd : $even}]
    }
    return $nets
}

# ----------------------------------------------------------------------------
# Device generation
# ----------------------------------------------------------------------------
# The geometry returned repeats the generator's own arithmetic (finger pitch,
# poly contact rows and guard ring), so that wires can be placed on it.

proc fet {cell kind w l nf {options {}}} {
    set device sky130_fd_pr__${kind}
    set pad_offset [expr {[string match pfet* $kind] ? 0.32 : 0.275}]
    set params [dict merge [sky130::${device}_defaults] \
        [dict create w $w l $l nf $nf guard 1 viagb 100] $options]

    load $cell
    box values 0 0 0 0
    sky130::${device}_draw $params

    set overlap [dict get $params doverlap]
    set full_width [expr {$l + 0.58}]
    set strips {}
    set gates {}
    if {$overlap} {
        set pitch [expr {$l + 0.29}]
        for {set k 0} {$k <= $nf} {incr k} {
            lappend strips [expr {($k - $nf / 2.0) * $pitch}]
        }
        for {set k 0} {$k < $nf} {incr k} {
            lappend gates [expr {($k + 0.5 - $nf / 2.0) * $pitch}]
        }
    } else {
        set pitch [expr {$full_width + 0.28}]
        for {set k 0} {$k < $nf} {incr k} {
            set centre [expr {($k - ($nf - 1) / 2.0) * $pitch}]
            lappend strips [expr {$centre - $l / 2.0 - 0.145}] [expr {$centre + $l / 2.0 + 0.145}]
            lappend gates $centre
        }
    }
    set core [expr {($nf - 1) * $pitch + $full_width}]

    set top [expr {[dict get $params topc] ? $w / 2.0 + $pad_offset + 0.165 : $w / 2.0 + 0.13}]
    set bottom [expr {[dict get $params botc] ? $w / 2.0 + $pad_offset + 0.165 : $w / 2.0 + 0.13}]
    set shift [expr {($bottom - $top) / 2.0}]

    return [dict create cell $cell w $w l $l overlap $overlap strips $strips gates $gates \
        shift $shift pad_top [expr {$shift + $w / 2.0 + $pad_offset}] \
        pad_bottom [expr {$shift - $w / 2.0 - $pad_offset}] \
        ring_x [expr {($core + 0.85) / 2.0}] ring_y [expr {($top + $bottom + 0.69) / 2.0}]]
}

proc place {geometry x y} {
    load ota
    box values 0 0 0 0
    getcell [dict get $geometry cell] child 0 0 parent [on_grid $x]um [on_grid $y]um
}

# Place a device of half size half_x, half_y at the cursor of the column,
# against the column's inner edge, and return its centre.
proc place_box {half_x half_y {below 0.0}} {
    set column $::column
    if {$column eq "left"} {
        set x [expr {$::edge(left) - $half_x}]
    } else {
        set x [expr {$::edge(right) + $half_x}]
    }
    set y [expr {$::cursor($column) - $half_y}]
    set ::cursor($column) [expr {$y - $half_y - $below - $::band_gap}]
    return [list $x $y]
}

proc place_band {geometry {below 0.0}} {
    lassign [place_box [expr {[dict get $geometry ring_x] + $::well_margin}] \
        [expr {[dict get $geometry ring_y] + $::well_margin}] $below] x y
    place $geometry $x $y
    return [list $x $y]
}

# ----------------------------------------------------------------------------
# Wiring of one placed device
# ----------------------------------------------------------------------------
# strip_nets gives the net of each diffusion strip, and rail_y the height of
# each net's rail above the diffusion centre. gate_nets gives each gate as
# top:NET or bottom:NET (a rail along that poly contact row), or as tie:left
# or tie:right for a dummy whose gate joins that strip in metal1.

proc hookup {geometry x y strip_nets rail_y gate_nets supply} {
    set shift [dict get $geometry shift]
    set w [dict get $geometry w]
    set strips [dict get $geometry strips]
    set gates [dict get $geometry gates]
    set diffusion [expr {$y + $shift}]

    # source and drain strips
    foreach strip $strips net $strip_nets {
        if {![dict exists $rail_y $net]} continue
        set sx [expr {$x + $strip}]
        set ry [expr {$diffusion + [dict get $rail_y $net]}]
        strip_via $sx $ry
        rail $net $ry [expr {$sx - 0.13}] [expr {$sx + 0.13}]
    }

    # gates
    set index 0
    foreach gate $gates spec $gate_nets {
        set gx [expr {$x + $gate}]
        lassign [split $spec :] side net
        switch $side {
            top - bottom {
                set py [expr {$y + [dict get $geometry pad_$side]}]
                pad_via $gx $py
                rail $net $py [expr {$gx - 0.18}] [expr {$gx + 0.18}]
            }
            tie {
                if {[dict get $geometry overlap]} {
                    set left [lindex $strips $index]
                    set right [lindex $strips [expr {$index + 1}]]
                } else {
                    set left [lindex $strips [expr {2 * $index}]]
                    set right [lindex $strips [expr {2 * $index + 1}]]
                }
                set sx [expr {$x + ($net eq "left" ? $left : $right)}]
                set py [expr {$y + [dict get $geometry pad_top]}]
                rect m1 [expr {$sx - 0.115}] [expr {$diffusion + $w / 2.0 - 0.1}] \
                    [expr {$sx + 0.115}] [expr {$py + 0.115}]
                rect m1 [expr {min($sx, $gx) - 0.115}] [expr {$py - 0.115}] \
                    [expr {max($sx, $gx) + 0.115}] [expr {$py + 0.115}]
            }
        }
        incr index
    }

    # tap ring, bottom side
    set ring_y [expr {$y - [dict get $geometry ring_y]}]
    set ring_x [dict get $geometry ring_x]
    set count [expr {max(2, int(2 * $ring_x / 3.0))}]
    for {set k 0} {$k <= $count} {incr k} {
        set vx [expr {$x - $ring_x + 0.5 + $k * (2 * $ring_x - 1.0) / $count}]
        pad_via $vx $ring_y
    }
    rail $supply $ring_y [expr {$x - $ring_x + 0.32}] [expr {$x + $ring_x - 0.32}]
}

# A single small device: source and drain leave on metal2 stubs below it,
# and the tap ring is joined along its top side. The stub nearer the trunks
# turns first, and the other passes under it.
proc hookup_small {geometry x y source drain gate supply} {
    lassign [dict get $geometry strips] left right
    set ring_y [dict get $geometry ring_y]
    set near_y [expr {$y - $ring_y - 0.6}]
    set far_y [expr {$near_y - 0.5}]
    if {$::column eq "left"} {
        set stubs [list $left $source $far_y $right $drain $near_y]
    } else {
        set stubs [list $left $source $near_y $right $drain $far_y]
    }

    # Vias sit 30 nm low to clear the gate contact via of an l 0.15 device.
    set via_y [expr {$y + [dict get $geometry shift] - 0.03}]
    foreach {strip net stub_y} $stubs {
        set sx [expr {$x + $strip}]
        strip_via $sx $via_y
        rect m2 [expr {$sx - 0.13}] [expr {$stub_y - 0.15}] [expr {$sx + 0.13}] $via_y
        rail $net $stub_y [expr {$sx - 0.13}] [expr {$sx + 0.13}]
    }

    set py [expr {$y + [dict get $geometry pad_top]}]
    pad_via $x $py
    rail $gate $py [expr {$x - 0.18}] [expr {$x + 0.18}]

    set ry [expr {$y + $ring_y}]
    pad_via $x $ry
    rail $supply $ry [expr {$x - 0.18}] [expr {$x + 0.18}]
}

# The bottom poly contact is left out, because its metal1 alone would be
# under the minimum area.
proc small {cell kind l source drain gate supply} {
    set geometry [fet $cell $kind 0.42 $l 1 {viagb 0 viagt 100 botc 0}]
    lassign [place_band $geometry 1.4] x y
    hookup_small $geometry $x $y $source $drain $gate $supply
}

# ============================================================================
# First stage, left column
# ============================================================================

load ota
set column left

# ----------------------------------------------------------------------------
# Tail units and IB1 diode
# ----------------------------------------------------------------------------

set geometry [fet ota_tail pfet_01v8_lvt 2 4 11 {doverlap 0}]
lassign [place_band $geometry] x y
hookup $geometry $x $y \
    {VDDA VDDA  VDDA TAIL  TAIL VDDA  VDDA TAIL  TAIL VDDA  VDDA IB1
     VDDA TAIL  TAIL VDDA  VDDA TAIL  TAIL VDDA  VDDA VDDA} \
    {VDDA 0.55 TAIL 0.0 IB1 -0.55} \
    {tie:left top:IB1 top:IB1 top:IB1 top:IB1 top:IB1 top:IB1 top:IB1 top:IB1 top:IB1 tie:right} VDDA

# ----------------------------------------------------------------------------
# Input pair, lower devices
# ----------------------------------------------------------------------------
# Two islands, [dummy A B B A dummy] and [dummy B A A B dummy]. Each end
# dummy is tied wholly to its own island's midpoint, so LVS drops it.

set geometry [fet ota_pair_lower pfet_01v8_lvt 8 2 6]
lassign [place_band $geometry] x y
hookup $geometry $x $y \
    {TRIMA TRIMA TAIL TRIMB TAIL TRIMA TRIMA} \
    {TRIMA 2.4 TAIL 0.0 TRIMB -2.4} \
    {tie:left top:INN bottom:INP bottom:INP top:INN tie:right} VDDA

lassign [place_band $geometry] x y
hookup $geometry $x $y \
    {TRIMB TRIMB TAIL TRIMA TAIL TRIMB TRIMB} \
    {TRIMB 2.4 TAIL 0.0 TRIMA -2.4} \
    {tie:left top:INP bottom:INN bottom:INN top:INP tie:right} VDDA

# ----------------------------------------------------------------------------
# Input pair, upper devices
# ----------------------------------------------------------------------------
# AA and BB cells of two fingers share their drain inside. The cells sit one
# guard ring apart, so neighbouring rings fall on each other. Their metal1
# ends 50 nm short of the shared side, so the bottom side is bridged.

set geometry [fet ota_pair_upper pfet_01v8_lvt 8 2 2]
set pitch [expr {2 * [dict get $geometry ring_x]}]
set sides {A B B A}
lassign [place_box [expr {[llength $sides] * $pitch / 2 + $well_margin}] \
    [expr {[dict get $geometry ring_y] + $well_margin}]] x_mid y
set x0 [expr {$x_mid - ([llength $sides] - 1) * $pitch / 2}]
set upper_rails {TRIMA 2.7 TRIMB 0.9 MIR -0.9 STG1 -2.7}
set position 0
foreach side $sides {
    set x [expr {$x0 + $position * $pitch}]
    place $geometry $x $y
    if {$side eq "A"} {
        hookup $geometry $x $y {TRIMA MIR TRIMA} $upper_rails {top:INN top:INN} VDDA
    } else {
        hookup $geometry $x $y {TRIMB STG1 TRIMB} $upper_rails {bottom:INP bottom:INP} VDDA
    }
    incr position
}
set ring_y [expr {$y - [dict get $geometry ring_y]}]
rect m1 [expr {$x0 - $pitch / 2}] [expr {$ring_y - 0.13}] \
    [expr {$x0 + ($position - 0.5) * $pitch}] [expr {$ring_y + 0.13}]

# ----------------------------------------------------------------------------
# Enable switches, p side
# ----------------------------------------------------------------------------

small ota_off1 pfet_01v8 0.15 VDDA IB1 EN VDDA
small ota_off2 pfet_01v8 0.15 VDDA IB2 EN VDDA
small ota_enp  pfet_01v8 0.5  VDDA ENB EN VDDA

# ----------------------------------------------------------------------------
# Mirror load
# ----------------------------------------------------------------------------
# Each finger sits on its own diffusion, in [dummy A B B A dummy] for the
# lower devices (split into two w 2 fingers a side) and twice that order for
# the upper ones. Dummies are tied wholly to VSSA.

set geometry [fet ota_mirror_upper nfet_01v8_lvt 8 3 10 {doverlap 0}]
lassign [place_band $geometry] x y
hookup $geometry $x $y \
    {VSSA VSSA  NMA MIR  NMB STG1  STG1 NMB  MIR NMA  NMA MIR  NMB STG1  STG1 NMB  MIR NMA  VSSA VSSA} \
    {VSSA 3.2 NMA 1.6 MIR 0.0 STG1 -1.6 NMB -3.2} \
    {tie:left top:MIR top:MIR top:MIR top:MIR top:MIR top:MIR top:MIR top:MIR tie:right} VSSA

set geometry [fet ota_mirror_lower nfet_01v8_lvt 2 2 6 {doverlap 0}]
lassign [place_band $geometry] x y
hookup $geometry $x $y \
    {VSSA VSSA  VSSA NMA  NMB VSSA  VSSA NMB  NMA VSSA  VSSA VSSA} \
    {NMA 0.55 VSSA 0.0 NMB -0.55} \
    {tie:left top:MIR top:MIR top:MIR top:MIR tie:right} VSSA

# ----------------------------------------------------------------------------
# Enable switches, n side
# ----------------------------------------------------------------------------

small ota_enn  nfet_01v8 0.5  VSSA ENB EN VSSA
small ota_off3 nfet_01v8 0.15 VSSA MIR ENB VSSA
small ota_off4 nfet_01v8 0.15 VSSA STG1 ENB VSSA

# ============================================================================
# Second stage, right column
# ============================================================================

set column right

# ----------------------------------------------------------------------------
# Output current source
# ----------------------------------------------------------------------------

set geometry [fet ota_m7 pfet_01v8_lvt 4 1 1]
lassign [place_band $geometry] x y
hookup $geometry $x $y {VDDA PMD} {VDDA 1.0 PMD -1.0} {top:IB2} VDDA

set geometry [fet ota_m8 pfet_01v8_lvt 8 2 2]
lassign [place_band $geometry] x y
hookup $geometry $x $y {PMD IB2 PMD} {PMD 2.0 IB2 -2.0} {top:IB2 top:IB2} VDDA

set geometry [fet ota_m9 pfet_01v8_lvt 4 1 24]
lassign [place_band $geometry] x y
hookup $geometry $x $y [alternate 25 VDDA PMO] {VDDA 1.0 PMO -1.0} \
    [alternate 24 top:IB2 top:IB2] VDDA

# XM10 is split into two rows of 24 fingers to keep the block narrow.
set geometry [fet ota_m10 pfet_01v8_lvt 8 2 24]
foreach row {1 2} {
    lassign [place_band $geometry] x y
    hookup $geometry $x $y [alternate 25 PMO POUT] {PMO 2.0 POUT -2.0} \
        [alternate 24 top:IB2 top:IB2] VDDA
}

# Output branch switch, regular Vt, open in power-down. The bottom gate
# contacts of an l 0.35 device would hold too little metal1, so they are left
# out.
set geometry [fet ota_cut pfet_01v8 4 0.35 20 {botc 0}]
lassign [place_band $geometry] x y
hookup $geometry $x $y [alternate 21 POUT OUT] {POUT 1.0 OUT -1.0} \
    [alternate 20 top:ENB top:ENB] VDDA

# ----------------------------------------------------------------------------
# Output sink
# ----------------------------------------------------------------------------

set geometry [fet ota_m6 nfet_01v8_lvt 8 0.5 36]
lassign [place_band $geometry] x y
hookup $geometry $x $y [alternate 37 SMID OUT] {SMID 2.0 OUT -2.0} \
    [alternate 36 top:STG1 top:STG1] VSSA

set geometry [fet ota_m5 nfet_01v8_lvt 10 0.5 6]
lassign [place_band $geometry] x y
hookup $geometry $x $y [alternate 7 VSSA SMID] {VSSA 2.5 SMID -2.5} \
    [alternate 6 top:STG1 top:STG1] VSSA

small ota_off5 nfet_01v8 0.5 VSSA OUT ENB VSSA

# ----------------------------------------------------------------------------
# Miller capacitor and nulling resistor
# ----------------------------------------------------------------------------
# The top plate (OUT) leaves on metal4 to its trunk. The bottom plate (CZ)
# meets the resistor in metal3 below the capacitor, clear of the trunks.

set cap_side   18.5
set res_length 27.0

load ota_cc
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge \
    [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [dict create w $cap_side l $cap_side]]

load ota_rz
box values 0 0 0 0
sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge \
    [sky130::sky130_fd_pr__res_high_po_0p35_defaults] [dict create l $res_length viagl 100]]

set plate_x    [expr {$cap_side / 2 + 0.93}]
set plate_y    [expr {$cap_side / 2 + 0.2}]
set terminal_y [expr {$res_length / 2 + 1.0}]
set band_half  [expr {$res_length / 2 + 3.0}]
set cap_x      [expr {$edge(right) + $plate_x + 0.5}]
set res_x      [expr {$cap_x + $plate_x + 2.5}]
set cap_y      [expr {$cursor(right) - $band_half}]
set y $cap_y
place [dict create cell ota_cc] $cap_x $y
place [dict create cell ota_rz] $res_x $y
set cursor(right) [expr {$y - $band_half}]

set out_x [trunk_x right OUT]
rect m4 [expr {$out_x - 0.3}] [expr {$y - 0.5}] [expr {$cap_x - $cap_side / 4}] [expr {$y + 0.5}]
via3_at $out_x $y

pad_via $res_x [expr {$y + $terminal_y}]
rail STG1 [expr {$y + $terminal_y}] [expr {$res_x - 0.18}] [expr {$res_x + 0.18}]

set low_y [expr {$y - $terminal_y}]
pad_via $res_x $low_y
via2_at $res_x $low_y
rect m3 [expr {$cap_x - 0.5}] [expr {$low_y - 0.25}] [expr {$res_x + 0.25}] [expr {$low_y + 0.25}]
rect m3 [expr {$cap_x - 0.5}] [expr {$low_y - 0.25}] [expr {$cap_x + 0.5}] [expr {$y - $plate_y + 0.2}]

set ring_x [expr {$res_x - 0.74}]
pad_via $ring_x [expr {$low_y + 4.0}]
rail VSSA [expr {$low_y + 4.0}] [expr {$ring_x - 0.18}] [expr {$ring_x + 0.18}]

# ============================================================================
# Rails, trunks, bridges and labels
# ============================================================================

load ota
set reach [dict create]
dict for {key span} $rails {
    lassign $key side net y
    lassign $span low high
    set tx [trunk_x $side $net]
    rect m2 [expr {min($low, $tx - 0.25)}] [expr {$y - $rail_width / 2}] \
        [expr {max($high, $tx + 0.25)}] [expr {$y + $rail_width / 2}]
    via2_at $tx $y
    dict lappend reach [list $side $net] $y
}
dict lappend reach [list right OUT] $cap_y

# Nets on both sides meet on metal4 bridges above the top band.
set top 0.0
dict for {key heights} $reach {
    set top [expr {max($top, [tcl::mathfunc::max {*}$heights])}]
}
set bridge_y [expr {$top + 1.5}]
foreach net $trunks(right) {
    if {$net ni $trunks(left)} continue
    set left_x [trunk_x left $net]
    set right_x [trunk_x right $net]
    rect m4 [expr {$left_x - 0.25}] [expr {$bridge_y - 0.25}] \
        [expr {$right_x + 0.25}] [expr {$bridge_y + 0.25}]
    via3_at $left_x $bridge_y
    via3_at $right_x $bridge_y
    dict lappend reach [list left $net] $bridge_y
    dict lappend reach [list right $net] $bridge_y
    set bridge_y [expr {$bridge_y + 1.0}]
}

set labelled {VDDA VSSA INP INN OUT IB1 IB2 EN TRIMA TRIMB TAIL}
dict for {key heights} $reach {
    lassign $key side net
    set low [tcl::mathfunc::min {*}$heights]
    set high [tcl::mathfunc::max {*}$heights]
    set tx [trunk_x $side $net]
    rect m3 [expr {$tx - $trunk_width / 2}] [expr {$low - 0.3}] \
        [expr {$tx + $trunk_width / 2}] [expr {$high + 0.3}]
    if {$net in $labelled && ($side eq "left" || $net ni $trunks(left))} {
        box values [on_grid [expr {$tx - 0.2}]]um [on_grid [expr {$low - 0.3}]]um \
            [on_grid [expr {$tx + 0.2}]]um [on_grid [expr {$low - 0.1}]]um
        label $net c metal3
    }
}

# ============================================================================
# Output
# ============================================================================

gds write ../ota.gds
quit -noprompt
