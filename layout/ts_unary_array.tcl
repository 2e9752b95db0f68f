# ts_unary_array: seven unary cells, common-centroid sources, run by `make layout`

drc off
units internal
set out build/layout
file mkdir $out
cellname create ts_unary_array
load ts_unary_array

# Every unit row is one diffusion of 30 fingers (a dummy at each end, 14 pairs that
# share a drain). Pair slot j of the left half is mirrored into slot 13-j, and the
# bottom rows are mirrored into the top ones, so each cell sits once in every
# half row. The slot order below spreads each cell's distance from the middle.
set slots {
    {0 4 1 2 3 6 5}
    {1 0 6 5 2 3 4}
    {2 5 4 3 6 0 1}
    {3 6 5 4 1 2 0}
}

set width 68.99
set middle 34.495
set groups {}
for {set k 0} {$k < 7} {incr k} {
    lappend groups [expr {$middle + ($k - 3) * 9.86}]
}

# Heights: unit rows at a pitch of 9.6 (8 of diffusion, 1.6 of gate contacts and tap),
# the cascodes above the bottom half, then the p-tap, selects and calibration sources
set bottom 19.0
set stack_bottom 67.2
set ptap 83.8
set select [expr {$ptap + 2.2}]
set cal_bottom [expr {$select + 2.2}]
set top [expr {$cal_bottom + 10.18}]

# rows: bottom of the diffusion, kind, slot order
set rows {}
foreach kind {dummy unit unit unit unit} row {{} 0 1 2 3} {
    lappend rows [expr {$bottom + 9.6 * ([llength $rows] / 3)}] $kind $row
}
foreach kind {unit unit unit unit dummy} row {3 2 1 0 {}} {
    lappend rows [expr {$top + 9.6 * ([llength $rows] / 3 - 5)}] $kind $row
}

proc um {value} { format %.3fum $value }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# via, both metals grown to their enclosure rules
proc via {type x1 y1 x2 y2} {
    lassign [dict get {
        via1 {m1 m2 0.03 0.03} via2 {m2 m3 0.045 0.045} via3 {m3 m4 0.03 0.03} via4 {m4 m5 0 0.12}
    } $type] lower upper below above
    rect $lower [expr {$x1 - $below}] [expr {$y1 - $below}] [expr {$x2 + $below}] [expr {$y2 + $below}]
    rect $upper [expr {$x1 - $above}] [expr {$y1 - $above}] [expr {$x2 + $above}] [expr {$y2 + $above}]
    rect $type $x1 $y1 $x2 $y2
}

proc stack {from to x1 y1 x2 y2} {
    for {set level $from} {$level < $to} {incr level} {
        via via$level $x1 $y1 $x2 $y2
    }
}

# tap strip 0.29 wide, with metal over the given span only
proc tap {kind x1 y1 x2 y2 {metal {}}} {
    set diffusion [dict get {n nsd p psd} $kind]
    set contact [dict get {n nsc p psc} $kind]
    rect $diffusion $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        rect $contact [expr {$x1 + 0.12}] [expr {$y1 + 0.06}] [expr {$x2 - 0.12}] [expr {$y2 - 0.06}]
        rect li [expr {$x1 + 0.04}] [expr {$y1 + 0.06}] [expr {$x2 - 0.04}] [expr {$y2 - 0.06}]
        if {$metal eq {}} { set metal [list [expr {$x1 + 0.15}] [expr {$x2 - 0.15}]] }
        lassign $metal m1 m2
        rect viali $m1 [expr {$y1 + 0.06}] $m2 [expr {$y2 - 0.06}]
        rect m1 [expr {$m1 - 0.06}] [expr {$y1 + 0.03}] [expr {$m2 + 0.06}] [expr {$y2 - 0.03}]
    } else {
        rect $contact [expr {$x1 + 0.06}] [expr {$y1 + 0.12}] [expr {$x2 - 0.06}] [expr {$y2 - 0.12}]
        rect li [expr {$x1 + 0.06}] [expr {$y1 + 0.04}] [expr {$x2 - 0.06}] [expr {$y2 - 0.04}]
        if {$metal eq {}} { set metal [list [expr {$y1 + 0.15}] [expr {$y2 - 0.15}]] }
        lassign $metal m1 m2
        rect viali [expr {$x1 + 0.06}] $m1 [expr {$x2 - 0.06}] $m2
        rect m1 [expr {$x1 + 0.03}] [expr {$m1 - 0.06}] [expr {$x2 - 0.03}] [expr {$m2 + 0.06}]
    }
}

# The generator shifts a device that has gate contacts on one side only, so every
# device is placed by the centre of its gates.
proc device {model parameters orient x y} {
    global made
    set key [list $model $parameters]
    if {![info exists made($key)]} {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$parameters guard 0]
        load $cell
        select top cell
        select area [dict get {pfet_01v8 pfet pfet_01v8_lvt pfetlvt nfet_01v8 nfet} $model]
        lassign [select bbox] x1 y1 x2 y2
        set made($key) [list $cell [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
        load ts_unary_array
    }
    lassign $made($key) cell cx cy
    box values 0 0 0 0
    getcell $cell $orient child $cx $cy parent [um $x] [um $y]
}

proc port {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

proc strip {i} { expr {2.29 * $i + 0.145} }
proc track {yb cell} { expr {$yb + 2.7 + 0.75 * $cell} }

# unit and dummy rows
proc source_row {yb kind order} {
    global middle width groups
    device pfet_01v8 {w 8 l 2 nf 30} 0 $middle [expr {$yb + 4}]

    # vdda and the seven cells' drain tracks
    rect m2 -0.56 [expr {$yb + 0.3}] [expr {$width + 0.56}] [expr {$yb + 2.3}]
    if {$kind eq "unit"} {
        for {set cell 0} {$cell < 7} {incr cell} {
            set y [track $yb $cell]
            rect m2 0 $y $width [expr {$y + 0.4}]
        }
    }
    for {set i 0} {$i <= 30} {incr i} {
        set x [strip $i]
        if {$kind eq "dummy" || $i % 2 || $i == 0 || $i == 30} {
            via via1 [expr {$x - 0.13}] [expr {$yb + 0.36}] [expr {$x + 0.13}] [expr {$yb + 2.24}]
        } else {
            set pair [expr {$i / 2 - 1}]
            set slot [expr {$pair < 7 ? $pair : 13 - $pair}]
            set y [track $yb [lindex $order $slot]]
            via via1 [expr {$x - 0.13}] [expr {$y + 0.07}] [expr {$x + 0.13}] [expr {$y + 0.33}]
        }
    }

    # end strips to the side taps
    rect m1 -0.53 $yb 0.26 [expr {$yb + 8}]
    rect m1 [expr {$width - 0.26}] $yb [expr {$width + 0.53}] [expr {$yb + 8}]

    # vdda up to the fourth-metal stripe
    rect m4 -0.5 [expr {$yb + 0.2}] [expr {$width + 0.5}] [expr {$yb + 7.8}]
    foreach x $groups {
        foreach centre [list [expr {$x - 2.45}] [expr {$x + 3.4}]] {
            stack 2 4 [expr {$centre - 0.4}] [expr {$yb + 0.55}] [expr {$centre + 0.4}] [expr {$yb + 2.05}]
        }
        via via4 [expr {$x - 1.2}] [expr {$yb + 1.0}] [expr {$x + 1.2}] [expr {$yb + 7.0}]
    }
}

# The space between two rows: the gate contacts of both, an n-tap in the middle and
# the vbp strap over them. A side is unit, dummy or none.
proc gap {y0 below above {tapped 1}} {
    global width
    if {$tapped} { tap n -0.56 [expr {$y0 + 0.655}] [expr {$width + 0.56}] [expr {$y0 + 0.945}] }
    set strap {}
    foreach side [list $below $above] centre [list [expr {$y0 + 0.32}] [expr {$y0 + 1.28}]] \
            edge [list $y0 [expr {$y0 + 1.6}]] {
        set low [expr {$centre - 0.145}]
        set high [expr {$centre + 0.145}]
        set fill [list $low $high]
        if {$tapped} {
            set fill [lsort -real [list $low $high [expr {$y0 + 0.685}] [expr {$y0 + 0.915}]]]
            set fill [list [lindex $fill 0] [lindex $fill end]]
        }
        switch $side {
            dummy {
                rect m1 0.33 [lindex $fill 0] [expr {$width - 0.33}] [lindex $fill 1]
            }
            unit {
                rect m1 2.62 $low [expr {$width - 2.62}] $high

                # dummy end fingers, gate to the end strip and the tap
                foreach x1 {0.03 66.74} x2 {2.25 68.96} end {0.03 68.73} {
                    rect m1 $x1 [lindex $fill 0] $x2 [lindex $fill 1]
                    lassign [lsort -real [list $edge $centre]] from to
                    rect m1 $end $from [expr {$end + 0.23}] $to
                }
                for {set f 1} {$f <= 28} {incr f} {
                    set x [expr {2.29 * $f + 1.29}]
                    via via1 [expr {$x - 0.13}] [expr {$centre - 0.13}] [expr {$x + 0.13}] [expr {$centre + 0.13}]
                }
                lappend strap [expr {$low - 0.075}] [expr {$high + 0.075}]
            }
        }
    }
    if {$strap ne {}} {
        set strap [lsort -real $strap]
        set from [lindex $strap 0]
        set to [lindex $strap end]
        rect m2 -3.6 $from [expr {$width - 2.5}] $to
        via via2 -3.5 [expr {$from + 0.05}] -1.7 [expr {$to - 0.05}]
    }
}

# sources
foreach {yb kind row} $rows {
    source_row $yb $kind [expr {$kind eq "unit" ? [lindex $slots $row] : {}}]
}
set below none
foreach {yb kind row} $rows {
    if {$yb == $top} {
        gap [expr {$bottom + 9.6 * 4 + 8}] unit none
        gap [expr {$top - 1.6}] none unit
    } else {
        gap [expr {$yb - 1.6}] $below $kind
    }
    set below $kind
}
gap [expr {$top + 9.6 * 4 + 8}] dummy none

# wells, with taps down both sides
set summit [expr {$top + 9.6 * 4 + 8.945}]
foreach x1 [list -0.56 [expr {$width + 0.27}]] {
    tap n $x1 [expr {$bottom - 0.945}] [expr {$x1 + 0.29}] [expr {$stack_bottom + 16.23}]
    tap n $x1 $cal_bottom [expr {$x1 + 0.29}] $summit
}
rect nwell -0.74 [expr {$bottom - 1.125}] [expr {$width + 0.74}] [expr {$stack_bottom + 16.41}]
rect nwell -0.74 [expr {$select + 0.8}] [expr {$width + 0.74}] [expr {$summit + 0.18}]

# cascodes, one finger a cell quarter, two fingers sharing an nc strip
for {set k 0} {$k < 7} {incr k} {
    set y [expr {$stack_bottom + 0.935 + 2.3 * $k}]
    set x [lindex $groups $k]
    device pfet_01v8_lvt {w 32 l 0.5 nf 2} 90 18.175 $y
    device pfet_01v8_lvt {w 32 l 0.5 nf 2} 90 50.815 $y
    foreach strip [list [expr {$y - 0.79}] $y [expr {$y + 0.79}]] {
        foreach {x1 x2} {2.175 34.175 34.815 66.815} {
            rect m1 $x1 [expr {$strip - 0.16}] $x2 [expr {$strip + 0.16}]
            rect via1 [expr {$x1 + 0.125}] [expr {$strip - 0.13}] [expr {$x2 - 0.125}] [expr {$strip + 0.13}]
        }
        rect m2 0.3 [expr {$strip - 0.16}] 68.69 [expr {$strip + 0.16}]
        set column [expr {$strip == $y ? $x - 3.6 : $x - 1.0}]
        via via2 [expr {$column - 0.14}] [expr {$strip - 0.14}] [expr {$column + 0.14}] [expr {$strip + 0.14}]
    }
}
set stack_top [expr {$stack_bottom + 0.935 + 2.3 * 6}]
set strap [expr {$bottom + 9.6 * 4 + 9.1}]
tap n -0.56 [expr {$stack_bottom + 15.94}] [expr {$width + 0.56}] [expr {$stack_bottom + 16.23}]
foreach x {1.855 34.495 67.135} {
    rect m1 [expr {$x - 0.115}] $strap [expr {$x + 0.115}] [expr {$stack_top + 0.55}]
    via via1 [expr {$x - 0.13}] [expr {$strap + 0.045}] [expr {$x + 0.13}] [expr {$strap + 0.305}]
}
rect m2 1.7 $strap 71.5 [expr {$strap + 0.35}]

# Calibration sources over their selects, one group a cell: seven copies of one source
# for the weights 1, 2 and 4, placed about the group's middle. The selects and sign
# selects are single fingers because the generator alternates the gate contacts of a
# multi-finger device shorter than 0.26 um.
tap p -0.5 $ptap [expr {$width + 0.5}] [expr {$ptap + 0.29}]
via via1 69.0 [expr {$ptap + 0.015}] 69.4 [expr {$ptap + 0.275}]
rect m2 69.0 [expr {$ptap - 0.015}] 73.0 [expr {$ptap + 0.305}]
via via2 72.1 $ptap 72.9 [expr {$ptap + 0.29}]
foreach step {0 1 2} {
    set line [expr {$ptap + 0.5 + 0.45 * $step}]
    rect m2 -4.0 $line 68.0 [expr {$line + 0.3}]
}
set gates [expr {$cal_bottom + 4.1}]
rect m2 -3.6 $gates [expr {[lindex $groups 6] + 4.0}] [expr {$gates + 0.4}]
via via2 -3.5 [expr {$gates + 0.05}] -1.7 [expr {$gates + 0.35}]
foreach x $groups {
    set edge [expr {$x - 3.71}]
    foreach branch {2 1 2 0 2 1 2} place {0 1 2 3 4 5 6} {
        set centre [expr {$edge + 0.53}]
        device pfet_01v8 {w 0.42 l 8 nf 1} 90 $centre [expr {$cal_bottom + 4.29}]
        via via1 [expr {$edge - 0.13}] [expr {$gates + 0.07}] [expr {$edge + 0.13}] [expr {$gates + 0.33}]
        rect m1 [expr {$centre - 0.115}] [expr {$cal_bottom + 8.4}] [expr {$centre + 0.115}] [expr {$cal_bottom + 9.4}]
        set edge [expr {$edge + 1.06}]

        # drain down to its branch's bar, or straight on to the select under it
        set bar [expr {$select + 0.6 + 0.5 * $branch}]
        set from $bar
        if {[dict get {0 3 1 1 2 6} $branch] == $place} {
            set from [expr {$select + 0.3}]
            device nfet_01v8 {w 0.42 l 0.15 nf 1 topc 0} 0 [expr {$centre + 0.22}] [expr {$select + 0.21}]
            set line [expr {$ptap + 0.5 + 0.45 * $branch}]
            set gate [expr {$centre + 0.22}]
            rect m1 [expr {$gate - 0.16}] $line [expr {$gate + 0.16}] [expr {$select - 0.16}]
            via via1 [expr {$gate - 0.13}] [expr {$line + 0.02}] [expr {$gate + 0.13}] [expr {$line + 0.28}]
            set ncal [expr {$centre + 0.44}]
            rect m1 [expr {$ncal - 0.115}] [expr {$select + 0.3}] [expr {$ncal + 0.115}] [expr {$select + 0.9}]
            via via1 [expr {$ncal - 0.13}] [expr {$select + 0.62}] [expr {$ncal + 0.13}] [expr {$select + 0.88}]
        }
        rect m1 [expr {$centre - 0.115}] $from [expr {$centre + 0.115}] [expr {$cal_bottom + 0.3}]
        if {$branch} {
            via via1 [expr {$centre - 0.13}] [expr {$bar + 0.02}] [expr {$centre + 0.13}] [expr {$bar + 0.28}]
        }
    }
    via via1 [expr {$edge - 0.13}] [expr {$gates + 0.07}] [expr {$edge + 0.13}] [expr {$gates + 0.33}]
    rect m2 [expr {$x - 2.28}] [expr {$select + 1.1}] [expr {$x + 2.28}] [expr {$select + 1.4}]
    rect m2 [expr {$x - 3.34}] [expr {$select + 1.6}] [expr {$x + 3.34}] [expr {$select + 1.9}]
    rect m2 [expr {$x - 1.84}] [expr {$select + 0.6}] [expr {$x + 3.78}] [expr {$select + 0.9}]
    via via2 [expr {$x + 0.86}] [expr {$select + 0.61}] [expr {$x + 1.14}] [expr {$select + 0.89}]
}

# switch pairs, calibration steering and sign selects along the bottom edge
foreach x $groups {
    device pfet_01v8_lvt {w 8 l 0.35 nf 4 topc 0} 0 [expr {$x - 1.8}] 6.0
    tap n [expr {$x - 3.785}] 2.0 [expr {$x - 3.495}] 10.0
    rect m1 [expr {$x - 3.755}] 2.0 [expr {$x - 2.965}] 10.0
    rect nwell [expr {$x - 3.965}] 1.82 [expr {$x - 0.195}] 10.18

    # swp on the left two fingers, swn on the right two
    foreach first {-2.915 -1.635} {
        set centre [expr {$x + $first + 0.475}]
        rect m1 [expr {$x + $first}] 1.535 [expr {$x + $first + 0.95}] 1.825
        via via1 [expr {$centre - 0.13}] 1.55 [expr {$centre + 0.13}] 1.81
        rect m2 [expr {$centre - 0.2}] 0 [expr {$centre + 0.2}] 1.84
    }

    # nc strips to the cascode's line, outp and outn strips up to the rails
    foreach s {-3.08 -1.8 -0.52} {
        rect m1 [expr {$x + $s - 0.16}] 9.9 [expr {$x + $s + 0.16}] 10.9
        via via1 [expr {$x + $s - 0.13}] 10.52 [expr {$x + $s + 0.13}] 10.78
    }
    rect m2 [expr {$x - 3.9}] 10.4 [expr {$x - 0.36}] 10.9
    via via2 [expr {$x - 3.74}] 10.51 [expr {$x - 3.46}] 10.79
    rect m3 [expr {$x - 3.85}] 10.4 [expr {$x - 3.35}] [expr {$stack_bottom + 0.935 + 2.3 * [lsearch $groups $x] + 0.3}]
    rect m1 [expr {$x - 2.555}] 10.0 [expr {$x - 2.325}] 13.85
    stack 1 4 [expr {$x - 2.6}] 12.5 [expr {$x - 2.28}] 13.8
    rect m1 [expr {$x - 1.275}] 10.0 [expr {$x - 1.045}] 15.95
    stack 1 4 [expr {$x - 1.32}] 14.6 [expr {$x - 1.0}] 15.9

    # Mcon and Mcoff in their own well on ncal
    device pfet_01v8_lvt {w 0.42 l 0.35 nf 2 topc 0} 0 [expr {$x + 2.2}] 5.21
    rect nwell [expr {$x + 1.095}] 4.82 [expr {$x + 3.305}] 6.16
    tap n [expr {$x + 1.4}] 5.69 [expr {$x + 3.0}] 5.98 [list [expr {$x + 2.115}] [expr {$x + 2.285}]]
    foreach pad {1.88 2.52} {
        via via1 [expr {$x + $pad - 0.13}] 4.55 [expr {$x + $pad + 0.13}] 4.81
        rect m2 [expr {$x + $pad - 0.2}] 0 [expr {$x + $pad + 0.2}] 4.84
    }
    rect m1 [expr {$x + 2.085}] 5.42 [expr {$x + 2.315}] 8.25
    via via1 [expr {$x + 2.07}] 7.92 [expr {$x + 2.33}] 8.18
    rect m2 [expr {$x + 0.75}] 7.85 [expr {$x + 2.36}] 8.25
    via via2 [expr {$x + 0.86}] 7.91 [expr {$x + 1.14}] 8.19
    rect m1 [expr {$x + 2.725}] 5.42 [expr {$x + 2.955}] 11.8
    stack 1 4 [expr {$x + 2.68}] 11.3 [expr {$x + 3.0}] 11.7
    rect m3 [expr {$x + 2.64}] 11.0 [expr {$x + 3.04}] 12.0

    # Mdirp and Mdirn, with ncy on the outer strips so that no output strip lies
    # beside the next cell's switch
    foreach centre {4.05 5.1} line {0.375 1.125} {
        set centre [expr {$x + $centre}]
        device nfet_01v8 {w 0.42 l 0.15 nf 1 topc 0} 0 $centre 2.81
        rect m1 [expr {$centre - 0.16}] [expr {$line - 0.16}] [expr {$centre + 0.16}] 2.44
        stack 1 3 [expr {$centre - 0.16}] [expr {$line - 0.16}] [expr {$centre + 0.16}] [expr {$line + 0.16}]
    }
    foreach ncy {1.56 3.83 5.32} from {5.42 3.02 3.02} {
        rect m1 [expr {$x + $ncy - 0.115}] $from [expr {$x + $ncy + 0.115}] 7.15
        via via1 [expr {$x + $ncy - 0.13}] 6.87 [expr {$x + $ncy + 0.13}] 7.13
    }
    rect m2 [expr {$x + 1.4}] 6.85 [expr {$x + 5.48}] 7.15
    rect m1 [expr {$x + 4.155}] 3.02 [expr {$x + 4.385}] 13.85
    stack 1 4 [expr {$x + 4.11}] 12.5 [expr {$x + 4.43}] 13.8
    rect m1 [expr {$x + 4.765}] 3.02 [expr {$x + 4.995}] 15.95
    stack 1 4 [expr {$x + 4.72}] 14.6 [expr {$x + 5.04}] 15.9

    # substrate tap under the sign selects, up to the shield
    tap p [expr {$x + 4.35}] 1.75 [expr {$x + 4.85}] 2.04 [list [expr {$x + 4.5}] [expr {$x + 4.7}]]
    stack 1 3 [expr {$x + 4.44}] 1.735 [expr {$x + 4.76}] 2.055
    rect m3 [expr {$x + 4.45}] 1.735 [expr {$x + 4.75}] 11.8
    via via3 [expr {$x + 4.44}] 11.3 [expr {$x + 4.76}] 11.7
}

# The strips that a cell left of the first would have (outputs, and ncy as a vssa
# dummy), so that the first cell's nc couples to outp and outn as the others do
set x [expr {[lindex $groups 0] - 9.86}]
rect m1 [expr {$x + 4.155}] 3.02 [expr {$x + 4.385}] 13.85
stack 1 4 [expr {$x + 4.11}] 12.5 [expr {$x + 4.43}] 13.8
rect m1 [expr {$x + 4.765}] 3.02 [expr {$x + 4.995}] 15.95
stack 1 4 [expr {$x + 4.72}] 14.6 [expr {$x + 5.04}] 15.9
rect m1 [expr {$x + 5.205}] 3.02 [expr {$x + 5.435}] 7.15
via via1 [expr {$x + 5.19}] 6.87 [expr {$x + 5.45}] 7.13
rect m2 [expr {$x + 1.4}] 6.85 [expr {$x + 5.48}] 7.15
via via2 [expr {$x + 1.46}] 6.86 [expr {$x + 1.74}] 7.14
rect m3 [expr {$x + 1.45}] 6.8 [expr {$x + 1.75}] 11.8
via via3 [expr {$x + 1.44}] 11.3 [expr {$x + 1.76}] 11.7

# rails between vssa shields, dirp and dirn along the edge
rect m4 -4.0 11.2 73.0 11.8
rect m4 -4.0 12.4 71.5 13.9
rect m4 -4.0 14.5 71.5 16.0
rect m4 -4.0 16.6 73.0 17.2
rect m3 -4.0 0.15 69.6 0.6
rect m3 -4.0 0.9 69.6 1.35
rect m3 72.0 11.2 73.0 [expr {$ptap + 0.335}]
via via3 72.1 11.3 72.9 11.7
via via3 72.1 16.7 72.9 17.1

# ns over every row, ncal down to the steering
foreach x $groups {
    set k [lsearch $groups $x]
    set y [track [expr {$bottom + 9.6}] $k]
    rect m3 [expr {$x - 1.25}] [expr {$y - 0.1}] [expr {$x - 0.75}] [expr {[track [expr {$top + 28.8}] $k] + 0.5}]
    foreach {yb kind row} $rows {
        if {$kind ne "unit"} continue
        set y [track $yb $k]
        via via2 [expr {$x - 1.14}] [expr {$y + 0.06}] [expr {$x - 0.86}] [expr {$y + 0.34}]
    }
    rect m3 [expr {$x + 0.75}] 7.85 [expr {$x + 1.25}] [expr {$select + 0.95}]
}

# vbp down the left side, vdda on fifth metal
rect m3 -3.6 [expr {$bottom + 7.9}] -1.6 [expr {$top + 9.6 * 3 + 8.6}]
foreach x $groups {
    rect m5 [expr {$x - 1.5}] $bottom [expr {$x + 1.5}] [expr {$summit + 2.9}]
}
rect m5 -0.5 [expr {$summit + 0.5}] [expr {$width + 0.5}] [expr {$summit + 2.9}]

# ports
port vdda metal5 $middle [expr {$summit + 1.7}]
port vssa metal3 72.5 50.0
port vbp metal3 -2.6 120.0
port vcp metal2 71.3 [expr {$strap + 0.175}]
foreach x $groups k {0 1 2 3 4 5 6} {
    port swp$k metal2 [expr {$x - 2.44}] 0.1
    port swn$k metal2 [expr {$x - 1.16}] 0.1
    port calb$k metal2 [expr {$x + 1.88}] 0.1
    port cal$k metal2 [expr {$x + 2.52}] 0.1
}
foreach step {0 1 2} {
    port step$step metal2 -3.8 [expr {$ptap + 0.65 + 0.45 * $step}]
}
port dirp metal3 -3.8 0.375
port dirn metal3 -3.8 1.025
port outp metal4 -3.8 13.15
port outn metal4 -3.8 15.25

gds write $out/ts_unary_array.gds
quit -noprompt
