random seed 1
gds datestamp 1
drc off
snap internal
load cavpa_pa -silent
units microns

# HELPERS
source [file join [file dirname [info script]] common.tcl]

# Vias and pads from metal `from` up to metal `to` over one rectangle.
# TopVia1 and TopVia2 are drawn 0.5 um inside their pads for the top metals'
# enclosure rules.
proc stack {from to x1 y1 x2 y2} {
    lassign [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]] x1 x2
    lassign [list [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]] y1 y2
    for {set level $from} {$level < $to} {incr level} {
        set inset [expr {$level >= 5 ? 0.5 : 0.0}]
        rect metal$level $x1 $y1 $x2 $y2
        rect via$level [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
    rect metal$to $x1 $y1 $x2 $y2
}


# FLOORPLAN
# Four columns at one pitch, in the order 1P 2P 2N 1N, so both units share
# the centroid on the axis and the N half mirrors the P half. Each column has
# its sg13_hv device across the full pitch, the sg13_lv device below it on the
# outer side, and the VCP decoupling MIM below it on the inner side. The VSS
# bus runs along the bottom and the drains leave at the top. Each column's
# cross MIM lies over its own X plate on the outer side, and the other side's
# drain reaches it on a TopMetal2 track over the drain straps.
set pitch 166.0
set lv_w 3.75                 ;# lv finger width
set hv_w 15.0                 ;# hv finger width
set cap_w 54.0                ;# VCP MIM across the column
set cap_l 37.5                ;# VCP MIM along the column
set lv_y 0.0
set hv_y 13.0                 ;# centre of a 5 um hv finger, which fixes the gate side
set lv_offset 30.72           ;# aligns the two guard rings on the outer side
set lv_pitch 0.51
set hv_pitch 0.83
set fingers 192
set left [expr {-2 * $pitch}]
set right [expr {2 * $pitch}]

# The lv fingers grow downwards and the hv fingers upwards from fixed gate
# sides, so only the straps, rings and plates beyond the fingers move with the
# finger widths.
set lv_base [expr {$lv_y + 1.25 - $lv_w}]
set hv_centre [expr {$hv_y - 2.5 + $hv_w / 2.0}]
set hv_end [expr {$hv_y - 2.5 + $hv_w}]

# VCP runs on Metal3 along the hv gate bars and rises to the MIM of each
# column. The stack's Metal5 must clear the MIM's bottom plate, which is on
# VSS, so the MIM hangs 1.2 um below the stack.
set vcp_bottom [expr {$lv_y + 4.8}]
set vcp_top [expr {$hv_y - 2.525}]
set stack_bottom [expr {$hv_y - 6.0}]
set stack_top [expr {$hv_y - 2.7}]
set cap_top [expr {$stack_bottom - 1.2}]
set bus_top [expr {$cap_top - $cap_l - 2.4}]

# Cross MIMs and drain tracks
# The cross MIM grows outwards from a fixed inner edge, so neut_w alone tunes
# it (0.5 pF at 18 um, room up to about 80 um). Its length fills the height
# between the VSS strips and the drain strap. The tracks keep 5 um above the
# foot of the drain straps, because a track nearer the strap edge couples to
# the X plates below it.
set neut_w 18.0               ;# cross MIM across the column
set neut_l 18.0               ;# cross MIM along the column
set neut_edge 8.0             ;# inner edge, from the hv centre
set neut_top [expr {$hv_centre - 3.3}]
set spur_bottom [expr {$stack_top + 2.0}]
set track_w 2.5
set track_base [expr {$hv_centre + 5.3}]
set strap_top [expr {$track_base + 4 * ($track_w + 2.0) - 1.5}]

# VSS BUS
set bus_bottom [expr {$bus_top - 7.5}]
rect metal4 $left $bus_bottom $right $bus_top
rect via4 $left [expr {$bus_bottom + 0.5}] $right [expr {$bus_top - 0.5}]
rect metal5 $left $bus_bottom $right $bus_top
rect via5 [expr {$left + 0.5}] [expr {$bus_bottom + 0.5}] [expr {$right - 0.5}] [expr {$bus_top - 0.5}]
rect metal6 $left $bus_bottom $right $bus_top
pin VSS metal6 0 [expr {$bus_top - 3.75}]

# VCP LINE
# Metal3 along the hv gate bars, and TopMetal2 over the four MIMs
set trunk_bottom [expr {$cap_top - 12.0}]
rect metal3 $left $vcp_bottom $right $vcp_top
rect metal7 $left $trunk_bottom $right $stack_top
pin VCP metal7 [expr {$left + 2.0}] [expr {($trunk_bottom + $stack_top) / 2.0}]

# One column. Positions across the column are given as u from the hv device's
# centre towards the MIM side; side is +1 when that is towards +x.
proc column {hv_x side lv_name hv_name cap_name drain} {
    global lv_y lv_w lv_base hv_y hv_w hv_centre hv_end lv_offset lv_pitch hv_pitch fingers \
        cap_w cap_l cap_top bus_top stack_bottom stack_top trunk_bottom strap_top
    set x [list apply {{hv_x side u} {expr {$hv_x + $side * $u}}} $hv_x $side]
    set lv_x [{*}$x [expr {-$lv_offset}]]
    set lv_half [expr {$fingers / 2 * $lv_pitch + 0.1}]
    set hv_half [expr {$fingers / 2 * $hv_pitch + 0.1}]
    set lv_l [expr {$lv_x - $lv_half}]
    set lv_r [expr {$lv_x + $lv_half}]
    set hv_l [expr {$hv_x - $hv_half}]
    set hv_r [expr {$hv_x + $hv_half}]

    # devices, gate bars towards the gap between them
    # With one gate bar, the rings must be pushed out for the gate-to-pSD rules,
    # and the hv stripes shortened to clear the gate bar on Metal2.
    set lv_centre [expr {($lv_y + 1.25 + $lv_base) / 2.0}]
    place sg13_lv_nmos $lv_name $lv_x $lv_centre w $lv_w l 0.13 nf $fingers conn_gates 1 guard 1 topc 1 botc 0 \
        set_y_to_guard 0.5
    place sg13_hv_nmos $hv_name $hv_x $hv_centre w $hv_w l 0.45 nf $fingers conn_gates 1 guard 1 topc 0 botc 1 \
        set_y_to_guard 0.6 viasrc 90 viadrn 90

    # lv straps: sources on even stripes below, drains on odd stripes above
    # Both straps are wider than 0.39 um and run the whole device, so they
    # keep 0.25 um apart (Metal3 wide-line space, 0.24 um).
    rect metal3 $lv_l [expr {$lv_base + 0.04}] $lv_r [expr {$lv_y - 0.20}]
    rect metal3 $lv_l [expr {$lv_y + 0.05}] $lv_r [expr {$lv_y + 1.02}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set stripe [expr {$lv_x + ($k - $fingers / 2) * $lv_pitch}]
        if {$k % 2 == 0} {
            rect via2 [expr {$stripe - 0.1}] [expr {$lv_base + 0.1}] [expr {$stripe + 0.1}] [expr {$lv_y - 0.25}]
        } else {
            rect via2 [expr {$stripe - 0.1}] [expr {$lv_y + 0.1}] [expr {$stripe + 0.1}] [expr {$lv_y + 0.95}]
        }
    }

    # hv straps: sources on even stripes over the lower half, drains on odd
    # stripes over the upper half
    # At 90% via coverage the kit draws the source stripes 0.4 um lower than
    # the drain stripes, so each via row keeps 0.1 um from its stripe's end.
    rect metal3 $hv_l [expr {$hv_y - 2.135}] $hv_r [expr {$hv_centre - 0.1}]
    rect metal3 $hv_l [expr {$hv_centre + 0.15}] $hv_r [expr {$hv_end - 0.175}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set stripe [expr {$hv_x + ($k - $fingers / 2) * $hv_pitch}]
        if {$k % 2 == 0} {
            rect via2 [expr {$stripe - 0.1}] [expr {$hv_y - 1.95}] [expr {$stripe + 0.1}] [expr {$hv_centre - 0.2}]
        } else {
            rect via2 [expr {$stripe - 0.1}] [expr {$hv_centre + 0.25}] [expr {$stripe + 0.1}] [expr {$hv_end - 0.35}]
        }
    }

    # VSS plate from the lv sources down to the bus, in four strips because
    # Metal4 and Metal5 need slits past 30 um. The Metal5 strips stop 0.65 um
    # below the cross MIM's bottom plate, which is wider than 10 um (Metal5
    # wide-line space, 0.6 um).
    set strip [expr {($lv_r - $lv_l - 4.5) / 4.0}]
    for {set i 0} {$i < 4} {incr i} {
        set x1 [expr {$lv_l + $i * ($strip + 1.5)}]
        set x2 [expr {$x1 + $strip}]
        rect via3 $x1 [expr {$lv_base + 0.15}] $x2 [expr {$lv_y - 0.6}]
        rect metal4 $x1 $bus_top $x2 [expr {$lv_y - 0.55}]
        rect via4 $x1 [expr {$bus_top + 0.5}] $x2 [expr {$lv_base - 2.25}]
        rect metal5 $x1 $bus_top $x2 [expr {$lv_base - 2.05}]
    }

    # lv ring to the VSS plate, and both rings joined on Metal1 at the lv ends
    rect metal1 [expr {$lv_l - 0.49}] [expr {$lv_base - 1.65}] [expr {$lv_r + 0.49}] [expr {$lv_base - 0.695}]
    stack 1 3 $lv_l [expr {$lv_base - 1.55}] $lv_r [expr {$lv_base - 1.1}]
    for {set i 0} {$i < 4} {incr i} {
        set x1 [expr {$lv_l + $i * ($strip + 1.5)}]
        rect via3 $x1 [expr {$lv_base - 1.55}] [expr {$x1 + $strip}] [expr {$lv_base - 1.1}]
    }
    foreach end {-1 1} {
        rect metal1 [expr {$lv_x + $end * 49.39}] [expr {$lv_base - 0.855}] [expr {$lv_x + $end * 49.95}] [expr {$hv_y - 3.35}]
    }

    # X plate on Metal4, lv drains up to hv sources
    rect via3 $lv_l [expr {$lv_y + 0.15}] $lv_r [expr {$lv_y + 0.95}]
    rect metal4 $lv_l [expr {$lv_y + 0.1}] $lv_r [expr {$hv_centre - 0.35}]
    rect via3 $hv_l [expr {$hv_y - 2.0}] $hv_r [expr {$hv_centre - 0.4}]
    rect metal4 $hv_l [expr {$hv_y - 2.1}] $hv_r [expr {$hv_centre - 0.35}]

    # drain: Metal4, Metal5 and TopMetal1 over the drain half, up past the ring,
    # and TopMetal1 on under the four drain tracks
    set drain_top [expr {$hv_end + 2.5}]
    rect via3 $hv_l [expr {$hv_centre + 0.35}] $hv_r [expr {$hv_end - 0.3}]
    stack 4 6 $hv_l [expr {$hv_centre + 0.3}] $hv_r $drain_top
    rect metal6 $hv_l $drain_top $hv_r $strap_top
    pin $drain metal6 $hv_x [expr {$strap_top - 1.0}]

    # gate bars up to Metal3
    rect via2 [expr {$lv_l + 0.3}] [expr {$lv_y + 1.275}] [expr {$lv_r - 0.3}] [expr {$lv_y + 1.475}]
    rect via2 [expr {$hv_l + 0.3}] [expr {$hv_y - 2.725}] [expr {$hv_r - 0.3}] [expr {$hv_y - 2.525}]

    # VCP MIM, top plate up to the VCP line, bottom plate down to the bus
    set cap_u [expr {26.0 + $cap_w / 2.0}]
    place cap_cmim $cap_name [{*}$x $cap_u] [expr {$cap_top - $cap_l / 2.0}] w $cap_w l $cap_l wmax 75 lmax 75
    stack 3 6 [{*}$x 26.2] $stack_bottom [{*}$x [expr {25.8 + $cap_w}]] $stack_top
    rect metal6 [{*}$x 26.2] [expr {$cap_top - 1.0}] [{*}$x [expr {25.8 + $cap_w}]] $stack_top
    rect via6 [{*}$x 26.7] [expr {$trunk_bottom + 0.5}] [{*}$x [expr {25.3 + $cap_w}]] [expr {$stack_top - 0.5}]
    rect metal5 [{*}$x 25.4] $bus_top [{*}$x [expr {26.6 + $cap_w}]] [expr {$cap_top - $cap_l}]

    return [list $lv_l $lv_r]
}

# COLUMNS
column [expr {-1.5 * $pitch}] 1 M1P M1PC CG1P D1P
set inner_p [column [expr {-0.5 * $pitch}] 1 M2P M2PC CG2P D2P]
set inner_n [column [expr {0.5 * $pitch}] -1 M2N M2NC CG2N D2N]
column [expr {1.5 * $pitch}] -1 M1N M1NC CG1N D1N

# NEUTRALISATION
# Tracks from the bottom up: D2P, D2N, D1P, D1N. Each starts at its own
# strap beside its column's spur and ends on the far column's spur, so a spur
# never crosses a track.
proc track_y {level} {
    global track_base track_w
    set bottom [expr {$track_base + $level * ($track_w + 2.0)}]
    return [list $bottom [expr {$bottom + $track_w}]]
}

# One cross MIM, its top plate up a spur to the far drain's track at level
# far, and this column's drain up to its own track at level own.
proc cross_cap {hv_x side name own far} {
    global lv_y neut_w neut_l neut_edge neut_top spur_bottom
    set x [list apply {{hv_x side u} {expr {$hv_x + $side * $u}}} $hv_x $side]
    set outer [expr {$neut_edge - $neut_w}]
    place cap_cmim $name [{*}$x [expr {$neut_edge - $neut_w / 2.0}]] [expr {$neut_top - $neut_l / 2.0}] \
        w $neut_w l $neut_l wmax 75 lmax 75

    # bottom plate out past the outer edge and down to the X plate
    rect metal5 [{*}$x $outer] [expr {$neut_top - $neut_l - 0.6}] [{*}$x [expr {$outer - 3.0}]] [expr {$neut_top + 0.6}]
    rect via4 [{*}$x [expr {$outer - 0.8}]] [expr {$lv_y + 0.5}] [{*}$x [expr {$outer - 2.8}]] $neut_top

    # top plate out past the inner edge and up the spur
    # Every TopVia2 area is at least 1.9 um across, since Magic cuts no via
    # from a smaller one and the net would silently open.
    lassign [track_y $far] - spur_top
    rect metal6 [{*}$x [expr {$neut_edge - 1.0}]] $spur_bottom [{*}$x [expr {$neut_edge + 4.4}]] [expr {$neut_top - 0.2}]
    rect via6 [{*}$x $neut_edge] $spur_bottom [{*}$x [expr {$neut_edge + 4.4}]] [expr {$neut_top - 0.2}]
    rect metal7 [{*}$x $neut_edge] $spur_bottom [{*}$x [expr {$neut_edge + 4.4}]] $spur_top

    # own drain strap up to its track
    lassign [track_y $own] own_bottom own_top
    rect via6 [{*}$x [expr {$neut_edge + 6.4}]] $own_bottom [{*}$x [expr {$neut_edge + 10.8}]] $own_top
}

proc track {level from_x from_side to_x to_side} {
    global neut_edge
    lassign [track_y $level] bottom top
    rect metal7 [expr {$from_x + $from_side * ($neut_edge + 6.4)}] $bottom [expr {$to_x + $to_side * $neut_edge}] $top
}

cross_cap [expr {-1.5 * $pitch}] 1 CN1P 2 3
cross_cap [expr {-0.5 * $pitch}] 1 CN2P 0 1
cross_cap [expr {0.5 * $pitch}] -1 CN2N 1 0
cross_cap [expr {1.5 * $pitch}] -1 CN1N 3 2
track 0 [expr {-0.5 * $pitch}] 1 [expr {0.5 * $pitch}] -1
track 1 [expr {0.5 * $pitch}] -1 [expr {-0.5 * $pitch}] 1
track 2 [expr {-1.5 * $pitch}] 1 [expr {1.5 * $pitch}] -1
track 3 [expr {1.5 * $pitch}] -1 [expr {-1.5 * $pitch}] 1

# GP AND GN
# Each runs on Metal3 from its edge over the lv gate bars of its half.
rect metal3 $left [expr {$lv_y + 1.275}] [lindex $inner_p 1] [expr {$lv_y + 4.2}]
rect metal3 [lindex $inner_n 0] [expr {$lv_y + 1.275}] $right [expr {$lv_y + 4.2}]
pin GP metal3 [expr {$left + 1.0}] [expr {$lv_y + 3.8}]
pin GN metal3 [expr {$right - 1.0}] [expr {$lv_y + 3.8}]

# OUTPUT
select top cell
port VSS class inout

gds write cavpa_pa_magic.gds
quit -noprompt
