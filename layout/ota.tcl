# OTA layout

drc off
cellname create ota
load ota
snap internal

# Paint one rectangle, in microns
proc rect {layer x1 y1 x2 y2} {
    box values [expr {round($x1 * 200)}] [expr {round($y1 * 200)}] [expr {round($x2 * 200)}] [expr {round($y2 * 200)}]
    paint $layer
}

# Drop a via between two metals, with landing pads on both
proc via {level x y} {
    switch $level {
        1 {set lower m1; set upper m2; set cut via1; set h 0.13; set pad 0.16}
        2 {set lower m2; set upper m3; set cut via2; set h 0.14; set pad 0.2}
        3 {set lower m3; set upper m4; set cut via3; set h 0.16; set pad 0.22}
    }
    rect $lower [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $upper [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $cut [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Place a generated cell with its origin at x y
proc place {cell name x y} {
    box values 0 0 0 0
    set instance [getcell $cell child 0 0 parent ${x}um ${y}um]
    select cell $instance
    identify $name
    select clear
}

# Remember each net's spine connections
array set spine_x {}
array set spine_y {}
proc reach {net y} {
    global spine_y
    lappend spine_y($net) $y
}

# Spines: left for supplies, bias and inputs, right for the first-stage and output nets
set left_nets {VSSA VDDA tail ibias cmfb inp inn}
set right_nets {d1 d2 outp outn}
set index 0
foreach net $left_nets {
    set spine_x($net) [expr {-2.0 - 1.2 * $index}]
    incr index
}
set index 0
foreach net $right_nets {
    set spine_x($net) [expr {53.5 + 1.2 * $index}]
    incr index
}

# Run a horizontal metal2 stub from x to the net's spine
proc stub {net x y {width 0.4}} {
    global spine_x
    set w [expr {$width / 2.0}]
    set sx $spine_x($net)
    if {$sx < $x} {
        rect m2 [expr {$sx - 0.2}] [expr {$y - $w}] $x [expr {$y + $w}]
    } else {
        rect m2 $x [expr {$y - $w}] [expr {$sx + 0.2}] [expr {$y + $w}]
    }
    via 2 $sx $y
    reach $net $y
}

# Draw one row of single-finger devices
# Each finger is {instance gate_side source drain}; a dummy is {- top supply supply}.
# Tracks are {net offset}; gate lines are {side net}. The diffusion is centred on y0.
proc row {name device w l pitch y0 fingers tracks gate_lines supply {track_width 0.4}} {
    if {[string match *pfet* $device]} {
        set shift 0.18; set gate_low 0.205; set gate_high 0.435
    } else {
        set shift 0.155; set gate_low 0.16; set gate_high 0.39
    }
    set cell(top) [magic::gencell_makecell sky130::sky130_fd_pr__$device w $w l $l nf 1 guard 0 topc 1 botc 0 \
        full_metal 1 viasrc 100 viadrn 100 viagate 100]
    set cell(bottom) [magic::gencell_makecell sky130::sky130_fd_pr__$device w $w l $l nf 1 guard 0 topc 0 botc 1 \
        full_metal 1 viasrc 100 viadrn 100 viagate 100]
    load ota
    set half [expr {$w / 2.0}]
    set strip [expr {$l / 2.0 + 0.145}]
    set edge [expr {$l / 2.0 + 0.29}]
    foreach {net offset} [concat {*}$tracks] {set track($net) [expr {$y0 + $offset}]}
    set first(top) {}; set first(bottom) {}

    # Place the fingers and tie each strip to its track
    set i 0
    foreach finger $fingers {
        lassign $finger instance side source drain
        set x [expr {$edge + $i * $pitch}]
        if {$side eq "top"} {set y [expr {$y0 + $shift}]} else {set y [expr {$y0 - $shift}]}
        if {$instance eq "-"} {set label "${name}_dummy$i"} else {set label "${instance}_$i"}
        place $cell($side) $label $x $y
        via 1 [expr {$x - $strip}] $track($source)
        via 1 [expr {$x + $strip}] $track($drain)
        if {$source eq $drain} {
            # Merge the two landings, which a short channel brings too close
            foreach layer {m1 m2} {
                rect $layer [expr {$x - $strip - 0.16}] [expr {$track($source) - 0.16}] \
                    [expr {$x + $strip + 0.16}] [expr {$track($source) + 0.16}]
            }
        }
        if {$instance eq "-"} {
            # Tie the dummy's gate to its source strip, above the drain strip's end
            rect m1 [expr {$x - $strip - 0.115}] [expr {$y0 + $half - 0.2}] \
                [expr {$x - $strip + 0.115}] [expr {$y0 + $half + $gate_high}]
            rect m1 [expr {$x - $strip - 0.115}] [expr {$y0 + $half + $gate_low}] \
                $x [expr {$y0 + $half + $gate_high}]
        } else {
            if {$first($side) eq {}} {set first($side) $x}
            set last($side) $x
        }
        incr i
    }
    set end [expr {$edge + ($i - 1) * $pitch}]

    # Run each track the length of the row
    foreach {net offset} [concat {*}$tracks] {
        set w2 [expr {$track_width / 2.0}]
        rect m2 [expr {$edge - $strip - 0.2}] [expr {$track($net) - $w2}] \
            [expr {$end + $strip + 0.2}] [expr {$track($net) + $w2}]
        if {$net eq "local"} continue
        if {[lsearch $::left_nets $net] >= 0} {
            stub $net [expr {$edge - $strip}] $track($net) $track_width
        } else {
            stub $net [expr {$end + $strip}] $track($net) $track_width
        }
    }

    # Join the gate pads on each side and take the line to its spine
    foreach {side net} [concat {*}$gate_lines] {
        if {$side eq "top"} {
            set ya [expr {$y0 + $half + $gate_low}]; set yb [expr {$y0 + $half + $gate_high}]
            set yv [expr {$y0 + $half + 0.37}]
        } else {
            set ya [expr {$y0 - $half - $gate_high}]; set yb [expr {$y0 - $half - $gate_low}]
            set yv [expr {$y0 - $half - 0.37}]
        }
        rect m1 [expr {$first($side) - $l / 2.0 + 0.02}] $ya [expr {$last($side) + $l / 2.0 - 0.02}] $yb
        if {[lsearch $::left_nets $net] >= 0} {
            via 1 $first($side) $yv
            stub $net $first($side) $yv 0.32
        } else {
            via 1 $last($side) $yv
            stub $net $last($side) $yv 0.32
        }
    }

    # Tie the body with a tap strip below the row
    set ty [expr {$y0 - $half - 1.15}]
    if {$supply eq "VSSA"} {set diff psd; set contact psc} else {set diff nsd; set contact nsc}
    set x1 [expr {$edge - $strip - 0.3}]
    set x2 [expr {$end + $strip + 0.3}]
    rect $diff $x1 [expr {$ty - 0.25}] $x2 [expr {$ty + 0.25}]
    rect $contact [expr {$x1 + 0.2}] [expr {$ty - 0.085}] [expr {$x2 - 0.2}] [expr {$ty + 0.085}]
    rect li [expr {$x1 + 0.12}] [expr {$ty - 0.17}] [expr {$x2 - 0.12}] [expr {$ty + 0.17}]
    rect mcon [expr {$x1 + 0.3}] [expr {$ty - 0.085}] [expr {$x2 - 0.3}] [expr {$ty + 0.085}]
    rect m1 [expr {$x1 + 0.24}] [expr {$ty - 0.17}] [expr {$x2 - 0.24}] [expr {$ty + 0.17}]
    via 1 [expr {$x1 + 0.5}] $ty
    stub $supply [expr {$x1 + 0.5}] $ty 0.32
    return [list $x1 $x2]
}

# Output sinks: M11 and M12 common-centroid, gates on cmfb
set A {XM11 top VSSA outp}
set B {XM12 top VSSA outn}
set D {- top VSSA VSSA}
row sink nfet_01v8_lvt 2 4 5.1 0.0 [list $D $A $B $B $A $A $B $B $A $D] \
    {{VSSA -0.6} {outp 0} {outn 0.6}} {{top cmfb}} VSSA 0.3

# Tail and its bias diode: M2 on both sides of M1
set T {XM2 top VSSA tail}
set I {XM1 top VSSA ibias}
row tail nfet_01v8 8 2 3.1 8.0 [list $D $T $I $T $D] \
    {{VSSA -2} {tail 0} {ibias 2}} {{top ibias}} VSSA

# Input pair: M3 and M4 common-centroid with dummies
set A {XM3 top tail d1}
set B {XM4 bottom tail d2}
row input nfet_01v8_lvt 6 2 3.1 18.5 [list $D $A $B $B $A $A $B $B $A $D] \
    {{VSSA -2.2} {tail -0.8} {d1 0.6} {d2 2.0}} {{top inp} {bottom inn}} VSSA

# First-stage loads: diodes M5, M7 and cross-coupled M6, M8 interdigitated
set P {- top VDDA VDDA}
set M5 {XM5 top VDDA d1}
set M7 {XM7 bottom VDDA d2}
set M6 {XM6 bottom VDDA d1}
set M8 {XM8 top VDDA d2}
set loads [list $P $M5 $M7 $M6 $M8 $M8 $M6 $M7 $M5 $M5 $M7 $M6 $M8 $M8 $M6 $M7 $M5 $M5 $M7 $P]
set span [row load pfet_01v8 3.2 1 2.0 28.0 $loads \
    {{VDDA -1.0} {d1 0} {d2 1.0}} {{top d1} {bottom d2}} VDDA]

# Second stage: M9 and M10, two rows in opposite order
set A {XM9 top VDDA outp}
set B {XM10 bottom VDDA outn}
set stage_a [list $P]
set stage_b [list $P]
for {set k 0} {$k < 5} {incr k} {
    lappend stage_a $A $B $B $A
    lappend stage_b $B $A $A $B
}
lappend stage_a $P
lappend stage_b $P
row second_a pfet_01v8 3.2 1 2.0 34.5 $stage_a \
    {{VDDA -1.0} {outp 0} {outn 1.0}} {{top d1} {bottom d2}} VDDA
set span [row second_b pfet_01v8 3.2 1 2.0 41.0 $stage_b \
    {{VDDA -1.0} {outp 0} {outn 1.0}} {{top d1} {bottom d2}} VDDA]

# One n-well over the PMOS rows and their taps
rect nwell -1.0 24.7 [expr {[lindex $span 1] + 1.0}] 43.4

# Nulling resistors, first-stage side to the spine and Miller side up to metal4
set resistor [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 l 14 guard 0]
load ota
place $resistor XR1 60.0 30.0
via 1 60.0 22.0
stub d1 60.0 22.0
foreach level {1 2 3} {via $level 60.0 38.0}
rect m3 59.7 37.7 60.3 38.3
place $resistor XR2 63.0 5.0
via 1 63.0 13.0
stub d2 63.0 13.0
foreach level {1 2 3} {via $level 63.0 -3.0}
rect m3 62.7 -3.3 63.3 -2.7

# Miller capacitors, bottom plates on the outputs
set capacitor [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 30 l 30]
load ota
place $capacitor XC1 81.0 28.0
place $capacitor XC2 81.0 -7.0
rect m3 62.8 32.6 66.0 33.4
via 2 63.2 33.0
stub outp 63.2 33.0
rect m3 62.8 -5.4 66.0 -4.6
via 2 63.2 -5.0
stub outn 63.2 -5.0
rect m4 59.7 37.6 75.0 38.4
rect m4 62.7 -3.4 68.0 -2.6

# Draw the spines in metal3
foreach net [concat $left_nets $right_nets] {
    set ys [lsort -real $spine_y($net)]
    set x $spine_x($net)
    rect m3 [expr {$x - 0.3}] [expr {[lindex $ys 0] - 0.3}] [expr {$x + 0.3}] [expr {[lindex $ys end] + 0.3}]
}

# Label the ports on their spines, in the schematic's order
set order 1
foreach net {inp inn outp outn cmfb ibias VDDA VSSA} {
    set ys [lsort -real $spine_y($net)]
    set x $spine_x($net)
    set y [lindex $ys 0]
    box values [expr {round(($x - 0.3) * 200)}] [expr {round(($y - 0.3) * 200)}] \
        [expr {round(($x + 0.3) * 200)}] [expr {round(($y + 0.3) * 200)}]
    label $net c metal3
    port make $order
    if {$net eq "VDDA"} {port use power; port class inout}
    if {$net eq "VSSA"} {port use ground; port class inout}
    incr order
}

# Write the cell and its GDS
select top cell
drc on
drc check
drc catchup
set errors [drc list count total]
puts "ota: $errors DRC errors in Magic's rules"
if {$errors > 0} {puts [drc listall why]}
save ota
gds write ota.gds
quit -noprompt
