set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out

# Magic loads a cell's old view from the working folder in place of a new empty cell, so start clean.
foreach old [glob -nocomplain $out/*.mag] { file delete $old }
cd $out
snap internal

proc um {value} { return [format %.3fum [expr {round($value * 200.0) / 200.0}]] }
proc at {x0 y0 x1 y1} { box [um $x0] [um $y0] [um $x1] [um $y1] }
proc rect {layer x0 y0 x1 y1} { at [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]; paint $layer }
proc hbar {layer x0 x1 y width} { rect $layer $x0 [expr {$y - $width / 2.0}] $x1 [expr {$y + $width / 2.0}] }
proc vbar {layer x y0 y1 width} { rect $layer [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1 }

# vias centred on x, from y0 to y1
proc via1 {x y0 y1} {
    rect m1 [expr {$x - 0.16}] [expr {$y0 - 0.03}] [expr {$x + 0.16}] [expr {$y1 + 0.03}]
    rect m2 [expr {$x - 0.16}] [expr {$y0 - 0.03}] [expr {$x + 0.16}] [expr {$y1 + 0.03}]
    rect via1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
}
proc via2 {x y0 y1} {
    rect m2 [expr {$x - 0.19}] $y0 [expr {$x + 0.19}] $y1
    rect m3 [expr {$x - 0.25}] [expr {$y0 - 0.1}] [expr {$x + 0.25}] [expr {$y1 + 0.1}]
    rect via2 [expr {$x - 0.14}] $y0 [expr {$x + 0.14}] $y1
}
proc via3 {x y0 y1} {
    rect m3 [expr {$x - 0.25}] [expr {$y0 - 0.1}] [expr {$x + 0.25}] [expr {$y1 + 0.1}]
    rect m4 [expr {$x - 0.25}] [expr {$y0 - 0.1}] [expr {$x + 0.25}] [expr {$y1 + 0.1}]
    rect via3 [expr {$x - 0.16}] $y0 [expr {$x + 0.16}] $y1
}

# kit device with its origin at cx cy, or its left edge at x when cx is "left x"
proc device {name kind cx cy args} {
    set parameters [sky130::${kind}_defaults]
    foreach {key value} $args { dict set parameters $key $value }

    # the generator places its cell by a corner, so draw it out of the way and place it again by its origin
    at -5000 -5000 -5000 -5000
    magic::gencell sky130::$kind $name {*}$parameters
    set cell [instance list celldef $name]
    select cell $name
    delete
    set box [lmap value [cellname list property $cell FIXED_BBOX] {expr {$value * 0.005}}]
    if {[lindex $cx 0] eq "left"} { set cx [expr {[lindex $cx 1] - [lindex $box 0]}] }
    at $cx $cy $cx $cy
    getcell $cell child 0 0 parent [um $cx] [um $cy]
    identify $name
    select clear
    return [list $cx {*}$box]
}

# tap ring on the centre lines x0 y0 x1 y1
proc ring {diff contact x0 y0 x1 y1} {
    foreach {a b c d} [list $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1  $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1] {
        rect li [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect $diff [expr {$a - 0.185}] [expr {$b - 0.185}] [expr {$c + 0.185}] [expr {$d + 0.185}]
    }
    foreach {a b c d} [list $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
        rect $contact [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$c + 0.085}] [expr {$d - 0.3}]
    }
    foreach {a b c d} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1] {
        rect $contact [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$d + 0.085}]
    }
}

# metal1 over one side of a tap ring
proc ring_metal {x y0 y1} {
    rect mcon [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
    rect m1 [expr {$x - 0.115}] [expr {$y0 - 0.06}] [expr {$x + 0.115}] [expr {$y1 + 0.06}]
}

proc label_on {name layer x y} {
    at $x $y $x $y
    label $name c $layer
}

load bootstrap_switch
catch {cellname delete (UNNAMED)}

# boost capacitor, bottom-plate contacts outward
set xl 15.93
set xr 50.79
set yb 15.2
set yt 48.6
foreach {name x y} [list CB1 $xl $yb CB2 $xr $yb CB3 $xl $yt CB4 $xr $yt] {
    device $name sky130_fd_pr__cap_mim_m3_1 $x $y w 30 l 30
}
foreach name {CB1 CB3} {
    select cell $name
    sideways
    select clear
}
rect m4 31.3 0.395 35.42 63.405
rect m4 1.855 29.8 64.865 33.99
rect m3 0 30.4 31.86 33.4
rect m3 34.86 30.4 66.72 33.4

# sampler in its isolated p-well
set xmn 11.2
set ymn 11.6
ring mvpsd mvpsc [expr {$xmn - 9.8}] [expr {$ymn - 10.275}] [expr {$xmn + 9.8}] [expr {$ymn + 10.275}]
at [expr {$xmn - 8.52}] [expr {$ymn - 8.995}] [expr {$xmn + 8.52}] [expr {$ymn + 8.995}]
sky130::mvdeep_nwell_draw
rect pwell [expr {$xmn - 7.49}] [expr {$ymn - 7.965}] [expr {$xmn + 7.49}] [expr {$ymn + 7.965}]
device MN sky130_fd_pr__nfet_g5v0d10v5 $xmn $ymn w 13 l 0.5 nf 16 viagl 100
ring_metal [expr {$xmn - 9.8}] [expr {$ymn - 7}] [expr {$ymn + 7}]
ring_metal [expr {$xmn - 8.55}] [expr {$ymn - 7}] [expr {$ymn + 7}]

set xmp 26.5
device MP sky130_fd_pr__pfet_01v8_lvt $xmp $ymn w 5 l 0.35 nf 4 viagl 100

# sampler input and output bars
set in_low [expr {$ymn - 2.3}]
set in_high [expr {$ymn - 0.5}]
set out_low [expr {$ymn + 0.5}]
set out_high [expr {$ymn + 2.3}]
rect m2 -9 $in_low [expr {$xmp + 1.5}] $in_high
rect m2 [expr {$xmn - 5.75}] $out_low 66.72 $out_high
for {set k 0} {$k <= 16} {incr k} {
    set x [expr {$xmn + ($k - 8) * 0.79}]
    if {$k % 2} { via1 $x [expr {$out_low + 0.1}] [expr {$out_high - 0.1}] } else { via1 $x [expr {$in_low + 0.1}] [expr {$in_high - 0.1}] }
}
for {set k 0} {$k <= 4} {incr k} {
    set x [expr {$xmp + ($k - 2) * 0.64}]
    if {$k % 2} { via1 $x [expr {$out_low + 0.1}] [expr {$out_high - 0.1}] } else { via1 $x [expr {$in_low + 0.1}] [expr {$in_high - 0.1}] }
}
via1 [expr {$xmn - 6.99}] [expr {$in_low + 0.1}] [expr {$in_high - 0.1}]

# sampler gates
set gate_top [expr {$ymn + 6.775}]
set gate_bottom [expr {$ymn - 6.775}]
foreach y [list $gate_top $gate_bottom] { hbar m1 [expr {$xmn - 6.155}] [expr {$xmn + 7.105}] $y 0.23 }
vbar m1 [expr {$xmn + 6.99}] [expr {$gate_bottom - 0.115}] [expr {$gate_top + 0.115}] 0.23
set gate_top_p [expr {$ymn + 2.82}]
set gate_bottom_p [expr {$ymn - 2.82}]
foreach y [list $gate_top_p $gate_bottom_p] { hbar m1 [expr {$xmp - 1.115}] [expr {$xmp + 1.965}] $y 0.23 }
vbar m1 [expr {$xmp + 1.85}] [expr {$gate_bottom_p - 0.115}] [expr {$gate_top_p + 0.115}] 0.23

# metal2 tracks
set spine {VSS -7.5 VDD -6.5 PH1 -5.5 PH1B -4.5}
set low {VDD 23.0 PH1 23.8 PH1B 24.6 G 25.4 GC 26.2}
set high {IN 40.5 BOT 41.3 G 42.1 GC 42.9 TOP 43.7 VSS 44.5 VDD 45.3}
set reach [dict create]
proc connect {side net x} {
    global reach
    dict lappend reach $side/$net $x
}
proc tap {side net x from} {
    global low high
    set y [dict get [set $side] $net]
    if {$side eq "low"} { vbar m1 $x [expr {$y - 0.16}] $from 0.23 } else { vbar m1 $x $from [expr {$y + 0.16}] 0.23 }
    via1 $x [expr {$y - 0.13}] [expr {$y + 0.13}]
    connect $side $net $x
}

# sampler gate and body ties
tap low G $xmn [expr {$gate_top + 0.1}]
tap low PH1B $xmp [expr {$gate_top_p + 0.1}]
tap low VDD [expr {$xmp - 1.85}] [expr {$ymn + 3.2}]

# boost device row
set gate_row 28.0
set x 1.5
set extent [dict create]
foreach {name kind w nf l gate nets body gap} {
    M12 nfet_01v8_lvt 6 1 0.15 PH1 {BOT IN} VSS 0
    MB nfet_01v8 2 1 0.15 PH1B {BOT VSS} VSS 1.0
    M10 pfet_01v8_lvt 6 1 0.35 PH1B {BOT IN} VDD 1.5
    - - - - - G - - 3.0
    M9 nfet_g5v0d10v5 6 1 0.5 G {BOT IN} VSS 3.0
    MG nfet_g5v0d10v5 8 1 0.5 PH1B {G VSS} VSS 1.0
    M14 nfet_g5v0d10v5 1 1 0.5 PH1B {GC VSS} VSS 1.0
    - - - - - GC - - 3.0
    M11 pfet_g5v0d10v5 6 2 0.5 PH1B {TOP G TOP} TOP 3.0
    M13 pfet_g5v0d10v5 2 1 0.5 PH1B {GC TOP} TOP 0.8
    MC pfet_g5v0d10v5 10 1 0.5 GC {TOP VDD} TOP 0.8
} {
    if {$name eq "-"} {
        set x [expr {$x + $gap / 2.0}]
        tap low $gate $x 28.5
        tap high $gate $x 28.5
        set x [expr {$x + $gap / 2.0}]
        continue
    }
    # with no top gate contact the generator draws the device this far above its origin
    set pfet [string match pfet* $kind]
    set contact_to_gate [expr {$pfet ? 0.32 : 0.275}]
    set shift [expr {$pfet ? 0.18 : 0.155}]
    set pitch [expr {$l + 0.29}]
    set cy [expr {$gate_row - $shift + $w / 2.0 + $contact_to_gate}]
    set placed [device $name sky130_fd_pr__$kind [list left [expr {$x + $gap}]] $cy w $w l $l nf $nf topc 0 viagl 100]
    lassign $placed cx left bottom right top
    dict set extent $name [list [expr {$cx + $left}] [expr {$cy + $bottom}] [expr {$cx + $right}] [expr {$cy + $top}]]
    set x [expr {$cx + $right}]

    # terminals to their tracks
    set middle [expr {$cy + $shift}]
    for {set k 0} {$k <= $nf} {incr k} {
        tap high [lindex $nets $k] [expr {$cx + ($k - $nf / 2.0) * $pitch}] $middle
    }
    set first [expr {$cx - ($nf - 1) / 2.0 * $pitch}]
    hbar m1 [expr {$first - 0.115}] [expr {$cx + ($nf - 1) / 2.0 * $pitch + 0.115}] $gate_row 0.23
    tap low $gate $first [expr {$gate_row + 0.1}]
    tap high $body [expr {$cx + $left}] $middle
}

# one well on the top plate
set well_low 1e9
set well_high -1e9
foreach name {M11 M13 MC} {
    lassign [dict get $extent $name] x0 y0 x1 y1
    set well_low [expr {min($well_low, $y0)}]
    set well_high [expr {max($well_high, $y1)}]
}
rect nwell [expr {[lindex [dict get $extent M11] 0] - 0.5}] [expr {$well_low - 0.5}] \
    [expr {[lindex [dict get $extent MC] 2] + 0.5}] [expr {$well_high + 0.5}]

# sampler ring ties
via1 [expr {$xmn - 9.8}] [expr {$ymn - 4.6}] [expr {$ymn - 4.1}]
via1 [expr {$xmn - 8.55}] [expr {$ymn + 4.1}] [expr {$ymn + 4.6}]
rect m2 [dict get $spine VSS] [expr {$ymn - 4.7}] [expr {$xmn - 9.64}] [expr {$ymn - 4.0}]
rect m2 [dict get $spine VDD] [expr {$ymn + 4.0}] [expr {$xmn - 8.39}] [expr {$ymn + 4.7}]
via2 [dict get $spine VSS] [expr {$ymn - 4.5}] [expr {$ymn - 4.2}]
via2 [dict get $spine VDD] [expr {$ymn + 4.2}] [expr {$ymn + 4.5}]
vbar m3 [dict get $spine VSS] [expr {$ymn - 4.6}] [expr {[dict get $high VSS] + 0.24}] 0.5
vbar m3 [dict get $spine VDD] [expr {$ymn + 4.1}] [expr {[dict get $high VDD] + 0.24}] 0.5

# input to the upper track
set tie -1.0
via2 $tie [expr {$in_low + 0.3}] [expr {$in_high - 0.3}]
vbar m3 $tie $in_low [expr {[dict get $high IN] + 0.2}] 0.5
via2 $tie [expr {[dict get $high IN] - 0.14}] [expr {[dict get $high IN] + 0.14}]
connect high IN $tie

# tracks and spine vias
foreach side {low high} {
    foreach {net y} [set $side] {
        set xs [dict get $reach $side/$net]
        if {[dict exists $spine $net]} {
            set x [dict get $spine $net]
            lappend xs $x
            via2 $x [expr {$y - 0.14}] [expr {$y + 0.14}]
        }
        hbar m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] $y 0.5
    }
}

# boost capacitor plates
set y [dict get $high BOT]
via2 0.9 [expr {$y - 0.14}] [expr {$y + 0.14}]
via2 65.5 [expr {$y - 0.14}] [expr {$y + 0.14}]
rect m2 0.65 [expr {$y - 0.25}] 65.75 [expr {$y + 0.25}]
set y [dict get $high TOP]
rect m3 33.02 [expr {$y - 0.5}] 33.7 [expr {$y + 0.5}]
via2 33.36 [expr {$y - 0.14}] [expr {$y + 0.14}]
via3 33.36 [expr {$y - 0.16}] [expr {$y + 0.16}]
rect m2 [tcl::mathfunc::min {*}[dict get $reach high/TOP]] [expr {$y - 0.25}] 33.6 [expr {$y + 0.25}]

# net names
label_on IN m2 -8.5 [expr {($in_low + $in_high) / 2.0}]
label_on OUT m2 66.4 [expr {($out_low + $out_high) / 2.0}]
label_on VSS m3 [dict get $spine VSS] [dict get $high VSS]
foreach net {VDD PH1 PH1B} { label_on $net m3 [dict get $spine $net] [dict get $low $net] }
foreach net {G GC} { label_on $net m2 [expr {[tcl::mathfunc::min {*}[dict get $reach low/$net]]}] [dict get $low $net] }
foreach net {TOP BOT} { label_on $net m2 [expr {[tcl::mathfunc::min {*}[dict get $reach high/$net]]}] [dict get $high $net] }

load sha_frontend

# bootstrap switches, n half mirrored
set lift 1.0
box 0 0 0 0
getcell bootstrap_switch child 0 0 parent 0 [um $lift]
identify XBP
getcell bootstrap_switch v child 0 0 parent 0 [um [expr {-$lift}]]
identify XBN
select clear
set out_y [expr {$lift + $ymn + 1.4}]
set in_y [expr {$lift + $ymn - 1.4}]

# sampling capacitors, ABBA over BAAB
set column0 79.5
set column_pitch 15.5
set row_pitch 17.5
set unit 12.1
set order {}
for {set row 0} {$row < 4} {incr row} {
    for {set column 0} {$column < 6} {incr column} {
        set x [expr {$column0 + $column * $column_pitch}]
        set y [expr {($row - 1.5) * $row_pitch}]
        if {$row == 2 && $column in {1 4} || $row == 1 && $column in {2 3}} {
            set name CSP[expr {[llength [lsearch -all -inline $order CSP*]] + 1}]
        } elseif {$row == 1 && $column in {1 4} || $row == 2 && $column in {2 3}} {
            set name CSN[expr {[llength [lsearch -all -inline $order CSN*]] + 1}]
        } else {
            set name CD[expr {[llength [lsearch -all -inline $order CD*]] + 1}]
        }
        lappend order $name
        dict set units $name [list $x $y $row $column]
        device $name sky130_fd_pr__cap_mim_m3_1 $x $y w $unit l $unit
        select cell $name
        sideways
        select clear
    }
}

# plate lines between the rows
set left_spine {BOTN 68.2 BOTP 69.6}
set right_spine {BOTN 166.0 BOTP 167.2 TOPN 169.0 TOPP 170.4}
set lines {P 16.9 1.2 P -0.8 0.8 N 0.8 0.8 N -16.9 1.2}
foreach {side y width} $lines {
    hbar m3 [dict get $left_spine BOT$side] [dict get $right_spine BOT$side] $y $width
    hbar m4 [expr {$column0 - 6}] [dict get $right_spine TOP$side] $y $width
    set low_edge [expr {$y - $width / 2.0 + 0.1}]
    set high_edge [expr {$y + $width / 2.0 - 0.1}]
    via2 [dict get $left_spine BOT$side] $low_edge $high_edge
    via2 [dict get $right_spine BOT$side] $low_edge $high_edge
    via3 [dict get $right_spine TOP$side] $low_edge $high_edge
}
foreach {net low high} {BOTP -1.2 17.5 BOTN -17.5 1.2} {
    vbar m2 [dict get $left_spine $net] $low $high 0.8
}
rect m2 66.5 [expr {$out_y - 0.9}] [expr {[dict get $left_spine BOTP] + 0.4}] [expr {$out_y + 0.9}]
rect m2 66.5 [expr {-$out_y - 0.9}] [expr {[dict get $left_spine BOTN] + 0.4}] [expr {-$out_y + 0.9}]

# unit taps and grounded dummies
dict for {name place} $units {
    lassign $place x y row column
    if {[string match CD* $name]} {
        rect m4 [expr {$x - 6.9}] [expr {$y - 3}] [expr {$x - 5.0}] [expr {$y + 3}]
        via2 [expr {$x - 6.2}] [expr {$y - 2}] [expr {$y + 2}]
        continue
    }
    if {[string match CSP* $name]} {
        set toward 1
        set line [expr {$row == 2 ? 16.9 : -0.8}]
    } else {
        set toward -1
        set line [expr {$row == 2 ? 0.8 : -16.9}]
    }
    rect m3 [expr {$x - 5}] [expr {$y + $toward * 6.2}] [expr {$x + 5}] $line
    rect m4 [expr {$x - 4}] [expr {$y + $toward * 5.8}] [expr {$x + 4}] $line
}
set ring_low [expr {$column0 - 6.2}]
set ring_high [expr {$column0 + 5 * $column_pitch - 6.2}]
foreach y {-26.25 26.25} { hbar m2 [expr {$ring_low - 0.4}] [expr {$ring_high + 0.4}] $y 0.8 }
foreach x [list $ring_low $ring_high] { vbar m2 $x -26.25 26.25 0.8 }

# top-plate and flip switches
set right_edge 194.5
set port_spine {VSS 186.0 VDD 187.2 PH2 188.4 PH2B 189.6 PH1E 190.8 PH1EB 192.0 VCMI 193.2}
proc switch_pair {prefix yc sign drain_span source_span ngate pgate} {
    global port_spine
    set xn 173.2
    set xp 179.46
    device ${prefix}N sky130_fd_pr__nfet_01v8_lvt $xn $yc w 10 l 0.15 nf 4 [expr {$sign > 0 ? "viagb" : "viagt"}] 100
    device ${prefix}P sky130_fd_pr__pfet_01v8_lvt $xp $yc w 10 l 0.35 nf 8 [expr {$sign > 0 ? "viagt" : "viagb"}] 100

    # drain and source bars
    set drain [list [expr {$yc + $sign * 0.5}] [expr {$yc + $sign * 2.3}]]
    set source [list [expr {$yc - $sign * 0.5}] [expr {$yc - $sign * 2.3}]]
    rect m2 [lindex $drain_span 0] [lindex $drain 0] [lindex $drain_span 1] [lindex $drain 1]
    rect m2 [lindex $source_span 0] [lindex $source 0] [lindex $source_span 1] [lindex $source 1]
    foreach {x0 pitch count} [list $xn 0.48 4 $xp 0.64 8] {
        for {set k 0} {$k <= $count} {incr k} {
            set bar [expr {$k % 2 ? $drain : $source}]
            set x [expr {$x0 + ($k - $count / 2) * $pitch}]
            via1 $x [expr {[tcl::mathfunc::min {*}$bar] + 0.1}] [expr {[tcl::mathfunc::max {*}$bar] - 0.1}]
        }
    }

    # gates and bodies to their spines
    foreach {x0 first half row} [list $xn 0.72 1.53 5.275 $xp 2.24 3.13 5.32] {
        foreach y [list [expr {$yc + $row}] [expr {$yc - $row}]] {
            hbar m1 [expr {$x0 - $first - 0.155}] [expr {$x0 + $half + 0.115}] $y 0.23
        }
        vbar m1 [expr {$x0 + $half}] [expr {$yc - $row - 0.115}] [expr {$yc + $row + 0.115}] 0.23
    }
    foreach {x y net} [list [expr {$xn + 1.53}] [expr {$yc + $sign * 5.275}] $ngate \
                            [expr {$xp + 3.13}] [expr {$yc - $sign * 5.32}] $pgate \
                            $xn [expr {$yc - $sign * 5.785}] VSS \
                            $xp [expr {$yc + $sign * 5.83}] VDD] {
        set spine [dict get $port_spine $net]
        via1 $x [expr {$y - 0.13}] [expr {$y + 0.13}]
        hbar m2 $x [expr {$spine + 0.19}] $y 0.28
        via2 $spine [expr {$y - 0.14}] [expr {$y + 0.14}]
    }
}

set bot_p [dict get $right_spine BOTP]
set bot_n [dict get $right_spine BOTN]
set top_p [dict get $right_spine TOPP]
set top_n [dict get $right_spine TOPN]
set vcmi [dict get $port_spine VCMI]
switch_pair MFP 8.0 1 [list [expr {$bot_p - 0.3}] 182.2] [list 172.0 $right_edge] PH2 PH2B
switch_pair MFN -8.0 -1 [list [expr {$bot_n - 0.3}] 182.2] [list 172.0 $right_edge] PH2 PH2B
switch_pair MTP 24.0 1 [list [expr {$top_p - 0.3}] $right_edge] [list 172.0 [expr {$vcmi + 0.3}]] PH1E PH1EB
switch_pair MTN -24.0 -1 [list [expr {$top_n - 0.3}] $right_edge] [list 172.0 [expr {$vcmi + 0.3}]] PH1E PH1EB
vbar m2 $bot_p -1.2 10.3 0.6
vbar m2 $bot_n -10.3 1.2 0.6
vbar m3 $top_p -1.2 26.3 0.6
vbar m3 $top_n -26.3 1.2 0.6
via2 $top_p 24.7 26.1
via2 $top_n -26.1 -24.7
via2 $vcmi 21.9 23.3
via2 $vcmi -23.3 -21.9

# spines and supply rails
foreach {net x} [concat $spine $port_spine] { vbar m3 $x -68.0 68.0 0.5 }
foreach sign {1 -1} {
    hbar m2 -7.75 [expr {[dict get $port_spine VDD] + 0.25}] [expr {$sign * 67.5}] 1.0
    hbar m2 -7.75 [expr {[dict get $port_spine VSS] + 0.25}] [expr {$sign * 66.0}] 1.0
    foreach net {VDD VSS} {
        set y [expr {$sign * ($net eq "VDD" ? 67.5 : 66.0)}]
        via2 [dict get $spine $net] [expr {$y - 0.3}] [expr {$y + 0.3}]
        via2 [dict get $port_spine $net] [expr {$y - 0.3}] [expr {$y + 0.3}]
    }
    vbar m2 118.25 [expr {$sign * 26.25}] [expr {$sign * 66.0}] 0.8
}

# inputs from the left
foreach {net y} [list VINP $in_y VINN [expr {-$in_y}]] {
    rect m2 -10.5 [expr {$y - 0.9}] -8.5 [expr {$y + 0.9}]
}

# probed inner nets
label_on BOTP m2 [dict get $left_spine BOTP] 8.0
label_on BOTN m2 [dict get $left_spine BOTN] -8.0

# ports
set index 0
foreach {net layer x y} [list \
    VINP m2 -10.3 $in_y VINN m2 -10.3 [expr {-$in_y}] \
    TOPP m2 [expr {$right_edge - 0.2}] 25.4 TOPN m2 [expr {$right_edge - 0.2}] -25.4 \
    OUTP m2 [expr {$right_edge - 0.2}] 6.6 OUTN m2 [expr {$right_edge - 0.2}] -6.6 \
    VCMI m3 [dict get $port_spine VCMI] 67.8 \
    PH1 m3 [dict get $spine PH1] 67.8 PH1B m3 [dict get $spine PH1B] 67.8 \
    PH1E m3 [dict get $port_spine PH1E] 67.8 PH1EB m3 [dict get $port_spine PH1EB] 67.8 \
    PH2 m3 [dict get $port_spine PH2] 67.8 PH2B m3 [dict get $port_spine PH2B] 67.8 \
    VDD m3 [dict get $spine VDD] 67.8 VSS m3 [dict get $spine VSS] 67.8] {
    label_on $net $layer $x $y
    port make [incr index]
}

writeall force
gds write sha_frontend
quit -noprompt
