random seed 1
gds datestamp 1
drc off
snap internal
load cavpa_det -silent
units microns

# HELPERS
source [file join [file dirname [info script]] common.tcl]

# Square via of the given size centred at (x, y), with its pads.
proc via {type x y size {pad 0}} {
    set half [expr {$size / 2.0}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    if {$pad > 0} {
        set lower [dict get {via2 metal2 via3 metal3 via4 metal4 via5 metal5} $type]
        set upper [dict get {via2 metal3 via3 metal4 via4 metal5 via5 metal6} $type]
        set half [expr {$pad / 2.0}]
        foreach layer [list $lower $upper] {
            rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
    }
}

# Metal3 down to TopMetal1 at one point.
proc stack3to6 {x y} {
    via via3 $x $y 0.3 0.6
    via via4 $x $y 0.3 0.6
    via via5 $x $y 0.62
    rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    rect metal5 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
}

# Metal4 up to TopMetal1 at one point.
proc stack4to6 {x y} {
    via via4 $x $y 0.3 0.6
    via via5 $x $y 0.62
    rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    rect metal5 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
}


# TAP ARRAY
# Four rows of 3.65 um units at one pitch: main, replica, replica, main
# (bottom to top), so the two sides share a centroid in both directions.
# The bottom main row holds the five series units in its middle, flanked by
# shunt units. Plates of one group are bridged on Metal5 at their rims and
# on TopMetal1 across their contacts.
set pitch 5.4
set plate 2.425
set contact 1.625
set row_y {0 9.0 14.4 23.4}
set unit_count 0

proc unit {x y} {
    global unit_count
    incr unit_count
    place cap_cmim C$unit_count $x $y w 3.65 l 3.65
}

proc bridge {x1 x2 y} {
    global plate contact
    rect metal5 [expr {$x1 + $plate}] [expr {$y + 1.825}] [expr {$x2 - $plate}] [expr {$y + $plate}]
    rect metal5 [expr {$x1 + $plate}] [expr {$y - $plate}] [expr {$x2 - $plate}] [expr {$y - 1.825}]
    rect metal6 [expr {$x1 + $contact}] [expr {$y - $contact}] [expr {$x2 - $contact}] [expr {$y + $contact}]
}

# One row: a unit at each column in columns, bridged within each group.
proc row {y offset groups} {
    global pitch
    foreach group $groups {
        set previous {}
        foreach column $group {
            set x [expr {($column - $offset) * $pitch}]
            unit $x $y
            if {$previous ne {}} {
                bridge $previous $x $y
            }
            set previous $x
        }
    }
}

lassign $row_y y0 y1 y2 y3
row $y0 7 {{0 1 2 3 4} {5 6 7 8 9} {10 11 12 13 14}}
row $y1 7 {{0 1 2 3 4 5 6 7 8 9 10 11 12 13 14}}
row $y2 6.5 {{0 1 2 3 4 5 6 7 8 9 10 11 12 13}}
row $y3 6.5 {{0 1 2 3 4 5 6 7 8 9 10 11 12 13}}

# RFOUT
# The series group's contacts leave downwards on TopMetal1, away from both gates.
rect metal6 -1.0 -8.0 1.0 [expr {$y0 - $contact}]
pin RFOUT metal6 0 -7.0

# GM IN THE ARRAY
# Series plates and shunt tops meet on a Metal4 rail between the main row and
# the replica rows, which a riser on the left takes up to the detectors.
rect metal5 -0.5 [expr {$y0 + $plate}] 0.5 4.8
via via4 0 4.5 0.3
foreach x {-27.0 27.0} {
    rect metal6 [expr {$x - 0.82}] [expr {$y0 + $contact}] [expr {$x + 0.82}] 5.4
    stack4to6 $x 4.51
}
rect metal4 -44.0 4.2 27.5 4.8
rect metal4 -44.0 4.2 -43.4 31.5
rect metal6 -44.6 [expr {$y3 - $contact}] [expr {-6.5 * $pitch - $contact}] [expr {$y3 + 0.015}]
stack4to6 -43.7 [expr {$y3 - 0.8}]

# GR AND REFIN
foreach y [list $y1 $y2] x [list [expr {7 * $pitch}] [expr {6.5 * $pitch}]] {
    rect metal5 [expr {$x + $plate}] [expr {$y + 1.4}] 44.3 [expr {$y + 2.4}]
    via via4 43.7 [expr {$y + 1.9}] 0.3
    rect metal6 [expr {$x + $contact}] [expr {$y - $contact}] 47.4 [expr {$y + 0.015}]
}
rect metal4 43.4 4.2 44.0 31.5

# The replica gate gets the mirror image of the main gate's rail, between the
# replica rows and the upper main row, so both gates carry the same wiring.
set rail_y [expr {($y2 + $y3) / 2.0}]
foreach x {-27.0 0.0 27.0} {
    rect metal5 [expr {$x - 0.5}] [expr {$y2 + $plate}] [expr {$x + 0.5}] [expr {$rail_y + 0.3}]
    via via4 $x $rail_y 0.3
}
rect metal4 -27.5 [expr {$rail_y - 0.3}] 44.0 [expr {$rail_y + 0.3}]
rect metal6 45.4 [expr {$y1 - $contact}] 47.4 [expr {$y2 + 0.015}]
pin REFIN metal6 46.4 [expr {($y1 + $y2) / 2.0}]

# VSS IN THE ARRAY
# Shunt plates join side bars and a top bar on Metal5.
rect metal5 [expr {-7 * $pitch - $plate}] [expr {$y0 - 2.4}] -46.0 [expr {$y0 - 1.4}]
rect metal5 [expr {7 * $pitch + $plate}] [expr {$y0 - 2.4}] 46.0 [expr {$y0 - 1.4}]
rect metal5 [expr {-6.5 * $pitch - $plate}] [expr {$y3 + 1.4}] -46.0 [expr {$y3 + 2.4}]
rect metal5 [expr {-6.5 * $pitch - $plate + 0.1}] [expr {$y3 + $plate}] [expr {6.5 * $pitch + $plate - 0.1}] 28.0
rect metal5 -48.0 28.0 48.0 30.0
rect metal5 -48.0 [expr {$y0 - 2.4}] -46.0 40.5
rect metal5 46.0 [expr {$y0 - 2.4}] 48.0 40.5
pin VSS metal5 0 29.0

# DETECTORS
# Side by side about the axis, each in its own substrate ring. Drains and
# sources are strapped on Metal3, the gates reached from their lower bar.
set device_y 36.0
foreach side {-1 1} name {MDM MDR} {
    set x [expr {$side * 7.0}]
    place sg13_lv_nmos $name $x $device_y w 5 l 0.5 nf 8 conn_gates 1 guard 1 viasrc 60 viadrn 60
    rect metal3 [expr {$x - 3.62}] [expr {$device_y + 0.4}] [expr {$x + 3.62}] [expr {$device_y + 1.4}]
    rect metal3 [expr {$x - 3.62}] [expr {$device_y - 1.4}] [expr {$x + 3.62}] [expr {$device_y - 0.4}]
    for {set k 0} {$k <= 8} {incr k} {
        set stripe [expr {$x - 3.52 + 0.88 * $k}]
        if {$k % 2 == 0} {
            box [expr {$stripe - 0.1}] [expr {$device_y + 0.5}] [expr {$stripe + 0.1}] [expr {$device_y + 1.3}]
        } else {
            box [expr {$stripe - 0.1}] [expr {$device_y - 1.3}] [expr {$stripe + 0.1}] [expr {$device_y - 0.5}]
        }
        paint via2
    }
    # sources to the ring, and both to the Metal5 bar under the array edge
    set ring [expr {$x - $side * 4.4}]
    rect metal3 [expr {$x - $side * 3.6}] [expr {$device_y - 1.4}] [expr {$x - $side * 4.7}] [expr {$device_y - 0.4}]
    rect metal1 [expr {$x - $side * 3.95}] [expr {$device_y - 1.2}] [expr {$x - $side * 4.7}] [expr {$device_y - 0.6}]
    via via1 $ring [expr {$device_y - 0.9}] 0.2
    via via2 $ring [expr {$device_y - 0.9}] 0.2 0.4
    set drop [expr {$x - $side * 2.2}]
    via via3 $drop [expr {$device_y - 0.9}] 0.3 0.6
    rect metal4 [expr {$drop - 0.3}] 29.0 [expr {$drop + 0.3}] [expr {$device_y - 0.6}]
    via via4 $drop 29.3 0.3 0.6
    # gate, from the lower gate bar
    via via2 $x [expr {$device_y - 2.72}] 0.2
    rect metal3 [expr {$x - 0.3}] 31.0 [expr {$x + 0.3}] [expr {$device_y - 2.5}]
}

# GATE FEED
foreach side {-1 1} name {RGM RGR} {
    set x [expr {$side * 15.0}]
    lassign [place rppd $name $x $device_y w 0.5 l 8 bar 0 guard 0] width height
    set end [expr {$height / 2.0 - 0.19}]
    via via2 $x [expr {$device_y - $end}] 0.2 0.4
    via via2 $x [expr {$device_y + $end}] 0.2 0.4
    rect metal3 [expr {$x - 0.3}] 31.0 [expr {$x + 0.3}] [expr {$device_y - $end + 0.2}]
    rect metal3 [expr {$side * 44.0}] 31.0 [expr {$side * 6.7}] 31.5
    via via3 [expr {$side * 43.7}] 31.25 0.3
}
rect metal3 -15.3 40.0 15.3 40.5
rect metal3 -0.3 40.0 0.3 41.6
pin VB_DET metal3 0 40.25

# DECOUPLING OF VB_DET
place cap_cmim XCB 0 62.6 w 36 l 36 wmax 40 lmax 40
rect metal6 -0.82 40.5 0.82 44.9
stack3to6 0 41.3
rect metal5 8.0 30.0 10.0 44.0

# LOADS, POLES AND FILTERS
# The main side is drawn on the left and mirrored for the replica.
foreach side {-1 1} load {RLM RLR} pole {CDM CDR} filter {RFM RFR} output {CFM CFR} port {DETM DETR} {
    set drain_end [expr {$side * 3.38}]
    rect metal3 [expr {$side * 63.5}] 37.0 $drain_end 37.8

    set x [expr {$side * 22.0}]
    lassign [place rppd $load $x 46.93 w 1 l 13 bar 0 guard 0] width height
    via via2 $x 40.19 0.2 0.4
    via via2 $x 53.67 0.2 0.4
    rect metal3 [expr {$x - 0.2}] 37.0 [expr {$x + 0.2}] 40.4

    set x [expr {$side * 44.4}]
    place cap_cmim $pole $x 53.6 w 26 l 26
    rect metal6 [expr {$side * 40.0 - 0.82}] 36.6 [expr {$side * 40.0 + 0.82}] 41.0
    stack3to6 [expr {$side * 40.0}] 37.4

    set x [expr {$side * 63.0}]
    lassign [place rppd $filter $x 66.43 w 1 l 58 bar 0 guard 0] width height
    set end [expr {$height / 2.0 - 0.19}]
    via via2 $x [expr {66.43 - $end}] 0.2 0.4
    via via2 $x [expr {66.43 + $end}] 0.2 0.4

    set x [expr {$side * 55.4}]
    place cap_cmim $output $x 72.8 w 8 l 8
    rect metal5 [expr {$side * 58.0}] 67.2 [expr {$side * 53.0}] 68.2
    rect metal6 [expr {$x - 0.82}] 76.0 [expr {$x + 0.82}] 79.8
    stack3to6 $x 79.0
    rect metal3 [expr {$side * 63.3}] 78.7 $x 79.3
    rect metal3 [expr {$side * 63.3}] 78.7 [expr {$side * 62.7}] 95.9
    pin $port metal3 [expr {$side * 63.0}] 85.0
}
rect metal3 -22.2 53.5 22.2 54.0
pin VDDC metal3 0 53.75

# OUTPUT
select top cell
port VSS class inout

gds write cavpa_det_magic.gds
quit -noprompt
