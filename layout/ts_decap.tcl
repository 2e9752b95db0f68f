# ts_decap: damped MOS decoupling between vdd and vss, run by `make build/layout/ts_decap.gds`

drc off
units internal
set out build/layout
file mkdir $out
cellname create ts_decap
load ts_decap

# Rows of one nfet_01v8 each (20/4 um fingers, gates on top, source, drain and body on vss).
# The direct rows sit at the bottom with their gates on vdd, and the damped rows above them
# have their gates on damp, which the poly resistor at the top feeds from vdd.
set fingers 96
set direct_rows 2
set damped_rows 15
set resistors 4
set resistor_width 96
set resistor_length 20.3

set pitch 4.29
set row_pitch 21.8
set half [expr {$fingers * $pitch / 2}]
set rows [expr {$direct_rows + $damped_rows}]

proc um {value} { format %.3fum $value }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# via, both metals grown to their enclosure rules
proc via {type x1 y1 x2 y2} {
    lassign [dict get {via1 {m1 m2 0.03 0.03} via2 {m2 m3 0.045 0.045}} $type] lower upper below above
    rect $lower [expr {$x1 - $below}] [expr {$y1 - $below}] [expr {$x2 + $below}] [expr {$y2 + $below}]
    rect $upper [expr {$x1 - $above}] [expr {$y1 - $above}] [expr {$x2 + $above}] [expr {$y2 + $above}]
    rect $type $x1 $y1 $x2 $y2
}

# substrate tap strip 0.29 tall with first metal along it
proc ptap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.12}] [expr {$y1 + 0.06}] [expr {$x2 - 0.12}] [expr {$y2 - 0.06}]
    rect li [expr {$x1 + 0.04}] [expr {$y1 + 0.06}] [expr {$x2 - 0.04}] [expr {$y2 - 0.06}]
    rect viali [expr {$x1 + 0.15}] [expr {$y1 + 0.06}] [expr {$x2 - 0.15}] [expr {$y2 - 0.06}]
    rect m1 [expr {$x1 + 0.09}] [expr {$y1 + 0.03}] [expr {$x2 - 0.09}] [expr {$y2 - 0.03}]
}

proc port {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

set device [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 20 l 4 nf $fingers guard 0 topc 1 botc 1]
load ts_decap

# rows, with a tap strip under each and one over the last
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $row_pitch}]
    box values 0 0 0 0
    getcell $device child 0 0 parent 0 [um $y]
    ptap [expr {-$half - 0.5}] [expr {$y - 11.04}] [expr {$half + 0.5}] [expr {$y - 10.75}]

    # Each gate's contact pad goes up to a third-metal strap along the row's edge, because
    # first metal along 412 um would put near 100 ohm in series with the row's 61 pF.
    if {$row < $direct_rows} {
        set left [expr {-$half - 4.0}]
        set right [expr {$half + 1.0}]
    } else {
        set left [expr {-$half - 1.0}]
        set right [expr {$half + 4.0}]
    }
    foreach side {-1 1} {
        set edge [expr {$y + $side * 10.35}]
        for {set gate 0} {$gate < $fingers} {incr gate} {
            set x [expr {-$half + $pitch * ($gate + 0.5)}]
            via via1 [expr {$x - 1.2}] [expr {$edge - 0.13}] [expr {$x + 1.2}] [expr {$edge + 0.13}]
            via via2 [expr {$x - 1.0}] [expr {$edge - 0.14}] [expr {$x + 1.0}] [expr {$edge + 0.14}]
        }
        rect m3 $left [expr {$edge - 0.35}] $right [expr {$edge + 0.35}]
    }
}
set top [expr {($rows - 1) * $row_pitch}]
ptap [expr {-$half - 0.5}] [expr {$top + 10.75}] [expr {$half + 0.5}] [expr {$top + 11.04}]

# vss: a second-metal column over every source and drain strip, down through the taps
for {set strip 0} {$strip <= $fingers} {incr strip} {
    set x [expr {-$half + $pitch * $strip}]
    rect m2 [expr {$x - 0.5}] -10.97 [expr {$x + 0.5}] [expr {$top + 10.97}]
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $row_pitch}]
        via via1 [expr {$x - 0.13}] [expr {$y - 9.6}] [expr {$x + 0.13}] [expr {$y + 9.6}]
        via via1 [expr {$x - 0.13}] [expr {$y - 11.025}] [expr {$x + 0.13}] [expr {$y - 10.765}]
    }
    via via1 [expr {$x - 0.13}] [expr {$top + 10.765}] [expr {$x + 0.13}] [expr {$top + 11.025}]
}

# Damping resistors over the top tap, each lower terminal on damp and upper one on vdd
set resistor [magic::gencell_makecell sky130::sky130_fd_pr__res_generic_po \
    w $resistor_width l $resistor_length nx 1 guard 0]
load ts_decap
set middle [expr {$top + 14.5 + $resistor_length / 2}]
set spacing [expr {$resistor_width + 2.0}]
set reach [expr {$resistor_width / 2 - 0.6}]
set terminal [expr {$resistor_length / 2 + 0.4}]
for {set k 0} {$k < $resistors} {incr k} {
    set x [expr {($k - ($resistors - 1) / 2.0) * $spacing}]
    box values 0 0 0 0
    getcell $resistor child 0 0 parent [um $x] [um $middle]
    foreach side {-1 1} {
        set y1 [expr {$middle + $side * $terminal}]
        set y2 [expr {$middle + $side * ($terminal + 1.4)}]
        if {$side < 0} { lassign [list $y2 $y1] y1 y2 }
        via via1 [expr {$x - $reach}] [expr {$y1 + 0.1}] [expr {$x + $reach}] [expr {$y2 - 0.1}]
        via via2 [expr {$x - $reach}] [expr {$y1 + 0.1}] [expr {$x + $reach}] [expr {$y2 - 0.1}]
    }
}
set last [expr {($resistors - 1) / 2.0 * $spacing + $reach}]
set low_y1 [expr {$middle - $terminal - 1.4}]
set low_y2 [expr {$middle - $terminal}]
set high_y1 [expr {$middle + $terminal}]
set high_y2 [expr {$middle + $terminal + 1.4}]
rect m3 [expr {-$last}] $low_y1 [expr {$half + 4.0}] $low_y2
rect m3 [expr {-$half - 4.0}] $high_y1 $last $high_y2

# vdd up the left side, damp up the right side
rect m3 [expr {-$half - 4.0}] -10.75 [expr {-$half - 2.0}] $high_y2
set first_damped [expr {$direct_rows * $row_pitch - 10.75}]
rect m3 [expr {$half + 2.0}] $first_damped [expr {$half + 4.0}] $low_y2

port vdd metal3 [expr {-$half - 3.0}] 0
port vss metal2 [expr {-$half}] 0

gds write $out/ts_decap.gds
quit -noprompt
