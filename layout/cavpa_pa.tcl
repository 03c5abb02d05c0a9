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
# outer side, and the coupling MIM with the cascode gate feed on the inner side.
# The VSS bus runs along the bottom and the drains leave at the top, where the
# neutralisation MIMs and the two cross-coupled gate rails are placed.
set pitch 166.0
set lv_w 3.75                 ;# lv finger width
set cap_w 54.0                ;# coupling MIM across the column
set cap_l 37.5                ;# coupling MIM along the column
set res_l 2.0                 ;# cascode gate feed length
set lv_y 0.0
set hv_y 13.0
set lv_offset 30.72           ;# aligns the two guard rings on the outer side
set lv_pitch 0.51
set hv_pitch 0.83
set fingers 192
set left [expr {-2 * $pitch}]
set right [expr {2 * $pitch}]

# The lv fingers grow downwards from a fixed gate side, so only the source
# straps, the ring and the VSS plate below them move with the finger width.
# The coupling MIM hangs from the hv gate strap, and the bus clears it.
set lv_base [expr {$lv_y + 1.25 - $lv_w}]
set bus_top [expr {$hv_y - 4.6 - $cap_l - 2.4}]

# VSS BUS
set bus_bottom [expr {$bus_top - 7.5}]
rect metal4 $left $bus_bottom $right $bus_top
rect via4 $left [expr {$bus_bottom + 0.5}] $right [expr {$bus_top - 0.5}]
rect metal5 $left $bus_bottom $right $bus_top
rect via5 [expr {$left + 0.5}] [expr {$bus_bottom + 0.5}] [expr {$right - 0.5}] [expr {$bus_top - 0.5}]
rect metal6 $left $bus_bottom $right $bus_top
pin VSS metal6 0 [expr {$bus_top - 3.75}]

# VCAS LINE
rect metal2 $left [expr {$lv_y + 2.4}] $right [expr {$lv_y + 3.0}]
pin VCAS metal2 [expr {$left + 1.0}] [expr {$lv_y + 2.7}]

# One column. Positions across the column are given as u from the hv device's
# centre towards the MIM side; side is +1 when that is towards +x.
proc column {hv_x side lv_name hv_name cap_name res_name drain} {
    global lv_y lv_w lv_base hv_y lv_offset lv_pitch hv_pitch fingers cap_w cap_l bus_top res_l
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
    place sg13_hv_nmos $hv_name $hv_x $hv_y w 5 l 0.45 nf $fingers conn_gates 1 guard 1 topc 0 botc 1 \
        set_y_to_guard 0.6 viasrc 90 viadrn 90

    # lv straps: sources on even stripes below, drains on odd stripes above
    rect metal3 $lv_l [expr {$lv_base + 0.04}] $lv_r [expr {$lv_y - 0.16}]
    rect metal3 $lv_l [expr {$lv_y + 0.05}] $lv_r [expr {$lv_y + 1.02}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set stripe [expr {$lv_x + ($k - $fingers / 2) * $lv_pitch}]
        if {$k % 2 == 0} {
            rect via2 [expr {$stripe - 0.1}] [expr {$lv_base + 0.1}] [expr {$stripe + 0.1}] [expr {$lv_y - 0.25}]
        } else {
            rect via2 [expr {$stripe - 0.1}] [expr {$lv_y + 0.1}] [expr {$stripe + 0.1}] [expr {$lv_y + 0.95}]
        }
    }

    # hv straps: sources on even stripes below, drains on odd stripes above
    rect metal3 $hv_l [expr {$hv_y - 2.135}] $hv_r [expr {$hv_y - 0.1}]
    rect metal3 $hv_l [expr {$hv_y + 0.15}] $hv_r [expr {$hv_y + 2.325}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set stripe [expr {$hv_x + ($k - $fingers / 2) * $hv_pitch}]
        if {$k % 2 == 0} {
            rect via2 [expr {$stripe - 0.1}] [expr {$hv_y - 2.05}] [expr {$stripe + 0.1}] [expr {$hv_y - 0.2}]
        } else {
            rect via2 [expr {$stripe - 0.1}] [expr {$hv_y + 0.25}] [expr {$stripe + 0.1}] [expr {$hv_y + 2.25}]
        }
    }

    # VSS plate from the lv sources down to the bus, in four strips because
    # Metal4 and Metal5 need slits past 30 um
    set strip [expr {($lv_r - $lv_l - 4.5) / 4.0}]
    for {set i 0} {$i < 4} {incr i} {
        set x1 [expr {$lv_l + $i * ($strip + 1.5)}]
        set x2 [expr {$x1 + $strip}]
        rect via3 $x1 [expr {$lv_base + 0.15}] $x2 [expr {$lv_y - 0.6}]
        rect metal4 $x1 $bus_top $x2 [expr {$lv_y - 0.55}]
        rect via4 $x1 [expr {$bus_top + 0.5}] $x2 [expr {$lv_base - 2.25}]
        rect metal5 $x1 $bus_top $x2 [expr {$lv_base - 1.75}]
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
    rect metal4 $lv_l [expr {$lv_y + 0.1}] $lv_r [expr {$hv_y - 0.35}]
    rect via3 $hv_l [expr {$hv_y - 2.0}] $hv_r [expr {$hv_y - 0.4}]
    rect metal4 $hv_l [expr {$hv_y - 2.1}] $hv_r [expr {$hv_y - 0.35}]

    # drain: Metal4 plate, Metal5 and a TopMetal1 strap to the top edge
    rect via3 $hv_l [expr {$hv_y + 0.35}] $hv_r [expr {$hv_y + 2.2}]
    rect metal4 $hv_l [expr {$hv_y + 0.3}] $hv_r [expr {$hv_y + 5.0}]
    rect via4 $hv_l [expr {$hv_y + 3.6}] $hv_r [expr {$hv_y + 4.9}]
    rect metal5 $hv_l [expr {$hv_y + 3.5}] $hv_r [expr {$hv_y + 8.0}]
    rect via5 [expr {$hv_l + 0.5}] [expr {$hv_y + 4.5}] [expr {$hv_r - 0.5}] [expr {$hv_y + 7.5}]
    rect metal6 $hv_l [expr {$hv_y + 4.0}] $hv_r [expr {$hv_y + 14.0}]
    pin $drain metal6 $hv_x [expr {$hv_y + 12.0}]

    # gate straps on Metal3 over both gate bars
    rect via2 [expr {$lv_l + 0.3}] [expr {$lv_y + 1.275}] [expr {$lv_r - 0.3}] [expr {$lv_y + 1.475}]
    rect via2 [expr {$hv_l + 0.3}] [expr {$hv_y - 2.725}] [expr {$hv_r - 0.3}] [expr {$hv_y - 2.525}]
    rect metal3 $hv_l [expr {$hv_y - 4.6}] $hv_r [expr {$hv_y - 2.525}]

    # coupling MIM, top plate from the gate strap through a TopMetal1 bridge
    set cap_u [expr {26.0 + $cap_w / 2.0}]
    place cap_cmim $cap_name [{*}$x $cap_u] [expr {$hv_y - 4.6 - $cap_l / 2.0}] w $cap_w l $cap_l wmax 75 lmax 75
    stack 3 5 [{*}$x 21.0] [expr {$lv_y + 1.7}] [{*}$x 23.0] [expr {$lv_y + 3.7}]
    rect via5 [{*}$x 21.4] [expr {$lv_y + 2.1}] [{*}$x 22.6] [expr {$lv_y + 3.3}]
    rect metal6 [{*}$x 20.6] [expr {$lv_y + 1.4}] [{*}$x 30.0] [expr {$lv_y + 4.0}]
    rect metal3 [{*}$x 39.0] [expr {$hv_y - 6.5}] [{*}$x 45.0] [expr {$hv_y - 4.6}]
    stack 3 5 [{*}$x 39.2] [expr {$hv_y - 6.3}] [{*}$x 44.8] [expr {$hv_y - 5.0}]

    # cascode gate feed from the VCAS line
    # The top head stays clear of the gate rail below it, and a Metal2 tail
    # joins the bottom head to the VCAS line.
    set res_u 66.0
    set res_half [expr {$res_l / 2.0}]
    set head [expr {$lv_y + 6.98}]
    set res_y [expr {$head - $res_half}]
    place rppd $res_name [{*}$x $res_u] $res_y w 0.5 l $res_l bar 0 guard 0
    set res_x [{*}$x $res_u]
    rect metal2 [expr {$res_x - 0.2}] [expr {$lv_y + 2.4}] [expr {$res_x + 0.2}] [expr {$res_y - $res_half - 0.08}]
    rect metal2 [expr {$res_x - 0.2}] [expr {$head + 0.08}] [expr {$res_x + 0.2}] [expr {$head + 0.48}]
    rect via2 [expr {$res_x - 0.1}] [expr {$head + 0.18}] [expr {$res_x + 0.1}] [expr {$head + 0.38}]
    rect metal3 [expr {$res_x - 0.3}] $head [expr {$res_x + 0.3}] [expr {$hv_y - 4.0}]

    return [list $lv_l $lv_r]
}

# COLUMNS
column [expr {-1.5 * $pitch}] 1 M1P M1PC CC1P RC1P D1P
column [expr {-0.5 * $pitch}] 1 M2P M2PC CC2P RC2P D2P
column [expr {0.5 * $pitch}] -1 M2N M2NC CC2N RC2N D2N
column [expr {1.5 * $pitch}] -1 M1N M1NC CC1N RC1N D1N

# GP AND GN
# Each runs on Metal3 from its edge over the lv gate bars of its half, up to
# the inner column's MIM bridge.
set gate_end [expr {-0.5 * $pitch + 23.0}]
rect metal3 $left [expr {$lv_y + 1.275}] $gate_end [expr {$lv_y + 4.2}]
rect metal3 [expr {-$gate_end}] [expr {$lv_y + 1.275}] $right [expr {$lv_y + 4.2}]
pin GP metal3 [expr {$left + 1.0}] [expr {$lv_y + 3.8}]
pin GN metal3 [expr {$right - 1.0}] [expr {$lv_y + 3.8}]

# NEUTRALISATION
# Each MIM sits on its own drain strap, top plate to the drain, and its bottom
# plate rises on Metal5 to the opposite gate's rail on TopMetal2. The rails run
# above the MIMs and never over a drain, so the wiring in parallel with each
# MIM is mostly its own plate margin, the same in all four. GP rises at the
# left edge and GN at the right.
set neut_y 35.6
set edge 338.0
set gp_rail {46.0 49.0}
set gn_rail {52.0 55.0}

proc neutraliser {name hv_x rail} {
    global hv_y neut_y
    lassign $rail rail_bottom rail_top
    place cap_cmim $name $hv_x $neut_y w 14 l 14 wmax 40 lmax 40
    rect metal6 [expr {$hv_x - 6.8}] [expr {$hv_y + 14.0}] [expr {$hv_x + 6.8}] $neut_y
    rect metal5 [expr {$hv_x - 2.0}] [expr {$neut_y + 7.0}] [expr {$hv_x + 2.0}] $rail_bottom
    stack 5 7 [expr {$hv_x - 2.0}] $rail_bottom [expr {$hv_x + 2.0}] $rail_top
}

neutraliser CN1N [expr {-1.5 * $pitch}] $gn_rail
neutraliser CN2N [expr {-0.5 * $pitch}] $gn_rail
neutraliser CN2P [expr {0.5 * $pitch}] $gp_rail
neutraliser CN1P [expr {1.5 * $pitch}] $gp_rail

# gate risers on TopMetal2 at the cell's edges, and the rails
foreach {side rail} [list -1 $gp_rail 1 $gn_rail] {
    lassign $rail rail_bottom rail_top
    set outer [expr {$side * $edge}]
    set inner [expr {$side * ($edge - 3.0)}]
    rect metal3 $outer [expr {$lv_y + 1.275}] [expr {$side * 332.0}] [expr {$lv_y + 4.2}]
    stack 3 7 $outer [expr {$lv_y + 1.275}] $inner [expr {$lv_y + 4.2}]
    rect metal7 $outer [expr {$lv_y + 1.275}] $inner $rail_top
    rect metal7 $outer $rail_bottom [expr {-$side * (1.5 * $pitch + 2.0)}] $rail_top
}

# OUTPUT
select top cell
port VSS class inout

gds write cavpa_pa_magic.gds
quit -noprompt
