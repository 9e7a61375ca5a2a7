# First integrator capacitor array

# Units, in um
set pitch_x 22.0
set pitch_y 10.92
set plate_x 5.185
set plate_y 4.455
set track_first 6.0
set track_pitch 0.8
set track_half 0.2
set bus_pitch 1.0
set bus_half 0.25

# Groups by row, bottom to top
# Each group has one unit in every column, and row 2 holds dummies. The offsets -2, -1, +1 and +2
# of each group's rows add to zero, so every group has its centroid on the array's centre.
set rows {
    {SP IP SN IN IP SP IN}
    {SN IN SP SN IN SN IP}
    {D  D  D  D  D  D  D }
    {IP SP IP SP SN IP SP}
    {IN SN IN IP SP IN SN}
}

# Channel tracks east of each column, nearest the units first
# Every column holds one unit of each group, so each DAC track is crossed by the same stubs.
# VSSA tracks and buses lie between the top plates, the summing nodes and the outputs, so that
# their wiring couples to ground and not across the integrator.
set tracks {bottom_p bottom_n fop fon VSSA stp VSSA stn VSSA fip VSSA fin VSSA}
set buses {VSSA fop fon VSSA fip VSSA fin VSSA stp VSSA stn VSSA}
array set top_net {SP stp SN stn IP fip IN fin}
array set bottom_track {SP bottom_p SN bottom_n IP fop IN fon}

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc via2_at {x y} {
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc track_x {column index} {
    global pitch_x track_first track_pitch
    return [expr {$column * $pitch_x + $track_first + $track_pitch * $index}]
}

proc net_x {column name} {
    global tracks
    return [track_x $column [lsearch $tracks $name]]
}

proc bus_y {index} {
    global track_top bus_pitch
    return [expr {$track_top + $bus_pitch * (1 + $index)}]
}

# Draw the unit with the kit's generator procs
# magic::gencell needs a layout window for its push and pop, so the steps of magic::gencell_create are made here.
units internal
snap internal
set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 8.51 l 8.51 nx 1 ny 1}]
set parameters [sky130::sky130_fd_pr__cap_mim_m3_1_check $parameters]
set unit sky130_fd_pr__cap_mim_m3_1_[magic::get_gencell_hash $parameters]
load $unit
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters
property library sky130
property gencell sky130_fd_pr__cap_mim_m3_1
property parameters $parameters

load dac_caps
units internal
snap internal

# Place the units and the ring of dummies
for {set row -1} {$row <= 5} {incr row} {
    for {set column -1} {$column <= 7} {incr column} {
        set group D
        if {$row >= 0 && $row <= 4 && $column >= 0 && $column <= 6} {
            set group [lindex $rows $row $column]
        }
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        box values 0 0 0 0
        getcell $unit child 0 0 parent [format %.3fum $x] [format %.3fum $y]
        identify C[string tolower $group]_${row}_${column}
        set kind($row,$column) $group
    }
}

# Short each dummy's top plate to its bottom plate
foreach key [array names kind] {
    if {$kind($key) ne "D"} continue
    lassign [split $key ,] row column
    set x [expr {$column * $pitch_x}]
    set y [expr {$row * $pitch_y}]
    rect metal4 [expr {$x + 3.325}] [expr {$y - 0.5}] [expr {$x + 4.765}] [expr {$y + 0.5}]
}

# Join the dummies of the ring and of row 2 into VSSA
foreach row {-1 2 5} {
    for {set column -1} {$column < 7} {incr column} {
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        rect metal3 [expr {$x + $plate_x}] [expr {$y - 0.3}] [expr {$x + $pitch_x - $plate_x}] [expr {$y + 0.3}]
    }
}
foreach column {-1 7} {
    for {set row -1} {$row < 5} {incr row} {
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        rect metal3 [expr {$x - 0.3}] [expr {$y + $plate_y}] [expr {$x + 0.3}] [expr {$y + $pitch_y - $plate_y}]
    }
}

# Run the channel tracks over the whole array
set track_bottom [expr {-$pitch_y - $plate_y - 1.0}]
set track_top [expr {5 * $pitch_y + $plate_y + 1.0}]
set label_bottom [expr {$track_bottom - 2.0}]
set ground_buses [lsearch -all $buses VSSA]
for {set column 0} {$column <= 6} {incr column} {
    for {set index 0} {$index < [llength $tracks]} {incr index} {
        set name [lindex $tracks $index]
        set x [track_x $column $index]
        set low $track_bottom
        if {$name eq "bottom_p" || $name eq "bottom_n"} {
            set low $label_bottom
            set high $track_top
        } elseif {$name eq "VSSA"} {
            set high [expr {[bus_y [lindex $ground_buses end]] + $bus_half}]
        } else {
            set high [expr {[bus_y [lsearch $buses $name]] + $bus_half}]
        }
        rect metal2 [expr {$x - $track_half}] $low [expr {$x + $track_half}] $high

        # Tie each VSSA track to the dummy rows that it crosses and to every VSSA bus
        if {$name eq "VSSA"} {
            foreach row {-1 2 5} {
                via2_at $x [expr {$row * $pitch_y}]
            }
            foreach bus $ground_buses {
                via2_at $x [bus_y $bus]
            }
        }
    }
}

# Wire each unit to its tracks
for {set row 0} {$row <= 4} {incr row} {
    for {set column 0} {$column <= 6} {incr column} {
        set group $kind($row,$column)
        if {$group eq "D"} continue
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]

        # Bottom plate east at mid-height, down to its track
        set xb [net_x $column $bottom_track($group)]
        rect metal3 [expr {$x + $plate_x}] [expr {$y - 0.3}] [expr {$xb + 0.3}] [expr {$y + 0.3}]
        via2_at $xb $y

        # Top plate north into the row gap, east on metal4, down to its track
        set xt [net_x $column $top_net($group)]
        rect metal4 [expr {$x + 2.6}] [expr {$y + 4.055}] [expr {$x + 3.2}] [expr {$y + 5.3}]
        rect metal4 [expr {$x + 2.6}] [expr {$y + 4.8}] [expr {$xt + 0.3}] [expr {$y + 5.3}]
        rect metal3 [expr {$xt - 0.3}] [expr {$y + 4.8}] [expr {$xt + 0.3}] [expr {$y + 6.0}]
        rect via3 [expr {$xt - 0.2}] [expr {$y + 4.85}] [expr {$xt + 0.2}] [expr {$y + 5.25}]
        via2_at $xt [expr {$y + 5.7}]
    }
}

# Join each column's tracks on the buses above the array
set west [expr {-$pitch_x - $plate_x}]
set east [expr {7 * $pitch_x + $plate_x}]
for {set index 0} {$index < [llength $buses]} {incr index} {
    set name [lindex $buses $index]
    set yb [bus_y $index]
    rect metal3 $west [expr {$yb - $bus_half}] $east [expr {$yb + $bus_half}]
    if {$name eq "VSSA"} continue
    for {set column 0} {$column <= 6} {incr column} {
        via2_at [net_x $column $name] $yb
    }
}

# Label the ports
proc port_label {name layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    select area label
    port make
    select clear
}
set order {stp stn bp0 bp1 bp2 bp3 bp4 bp5 bp6 bn0 bn1 bn2 bn3 bn4 bn5 bn6 fip fin fop fon VSSA}
foreach name $order {
    if {[regexp {^b([pn])([0-6])$} $name -> side column]} {
        set x [net_x $column bottom_$side]
        port_label $name metal2 [expr {$x - $track_half}] $label_bottom [expr {$x + $track_half}] [expr {$label_bottom + 0.4}]
    } elseif {$name eq "VSSA"} {
        port_label $name metal3 [expr {-$pitch_x - 0.3}] [expr {-$pitch_y - 0.3}] [expr {-$pitch_x + 0.3}] [expr {-$pitch_y + 0.3}]
    } else {
        set yb [bus_y [lsearch $buses $name]]
        port_label $name metal3 $west [expr {$yb - $bus_half}] [expr {$west + 0.5}] [expr {$yb + $bus_half}]
    }
}

# Write the cell
select top cell
writeall force $unit dac_caps
gds write dac_caps
quit -noprompt
