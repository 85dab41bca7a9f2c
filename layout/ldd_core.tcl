# ldd_core floorplan, run by `make layout` in Magic batch mode from build/layout

units microns
snap internal
load ldd_core
set kit sky130::sky130_fd_pr__

# helpers

proc rect {layers x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    foreach layer $layers {
        paint $layer
    }
}

proc mos {name device xc yc parameters} {
    box values 0 0 0 0
    magic::gencell $::kit$device $name {*}$parameters
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move to [expr {$xc - ($x1 - $x0) / 2.0}] [expr {$yc - ($y1 - $y0) / 2.0}]
    select clear
}

proc column {xc nf pitch j} {
    return [expr {$xc + ($j - $nf / 2.0) * $pitch}]
}

# the kit alternates the gate contacts of short fingers, so every finger is drawn with
# contacts at both ends and the pads of each end are merged into one poly, li and m1 bar;
# the two bars meet in a metal 1 riser at xgate
proc gate_bars {xc yc w nf pitch xgate} {
    set left [expr {$xc - ($nf - 1) / 2.0 * $pitch - 0.165}]
    set right [expr {$xc + ($nf - 1) / 2.0 * $pitch + 0.165}]
    set h [expr {$w / 2.0}]
    foreach side {1 -1} {
        rect poly $left [expr {$yc + $side * ($h + 0.11)}] $right [expr {$yc + $side * ($h + 0.44)}]
        rect li $left [expr {$yc + $side * ($h + 0.19)}] $right [expr {$yc + $side * ($h + 0.36)}]
        rect m1 [expr {min($xgate - 0.15, $left)}] [expr {$yc + $side * ($h + 0.16)}] $right [expr {$yc + $side * ($h + 0.50)}]
    }
    if {$xgate < $left} {
        rect m1 [expr {$xgate - 0.15}] [expr {$yc - $h - 0.5}] [expr {$xgate + 0.15}] [expr {$yc + $h + 0.5}]
    }
}

# metal 2 strip over the drain (odd) or source (even) columns of one unit
proc strip {xc yc nf pitch parity y0 y1 {x0 ""} {x1 ""}} {
    if {$x0 eq ""} {
        set x0 [expr {[column $xc $nf $pitch 0] - 0.23}]
        set x1 [expr {[column $xc $nf $pitch $nf] + 0.23}]
    }
    rect m2 $x0 [expr {$yc + $y0}] $x1 [expr {$yc + $y1}]
    for {set j $parity} {$j <= $nf} {incr j 2} {
        set x [column $xc $nf $pitch $j]
        rect m1 [expr {$x - 0.13}] [expr {$yc + $y0 - 0.06}] [expr {$x + 0.13}] [expr {$yc + $y1 + 0.06}]
        rect via1 [expr {$x - 0.13}] [expr {$yc + $y0}] [expr {$x + 0.13}] [expr {$yc + $y1}]
    }
}

# metal 3 strap with via2 wherever it crosses one of the listed m2 spans
proc strap {x0 x1 y0 y1 spans} {
    rect m3 $x0 $y0 $x1 $y1
    foreach {s0 s1} $spans {
        rect via2 [expr {$x0 + 0.05}] [expr {$s0 + 0.05}] [expr {$x1 - 0.05}] [expr {$s1 - 0.05}]
    }
}

proc tap {x0 y0 x1 y1} {
    rect psd $x0 $y0 $x1 $y1
    rect psc [expr {$x0 + 0.13}] [expr {$y0 + 0.13}] [expr {$x1 - 0.13}] [expr {$y1 - 0.13}]
    rect li $x0 $y0 $x1 $y1
}

proc tie {x0 y0 x1 y1} {
    rect {viali m1} $x0 $y0 $x1 $y1
}

# unit rows: every T1 and T2 finger is 5 um wide, common centroid P N N P across the row

set t_units {-16.5 -5.5 5.5 16.5}
set t_sides {p n n p}
set t_dummy 23.18
set c_units {-30.9 -10.3 10.3 30.9}
set c_dummy 42.38
set b_units {-18.5 18.5}
set b_dummy 38.59

set y_t2 0.0
set y_t1 -9.9
set y_c -18.8
set y_b1 -28.2
set y_b2 -37.6

proc unit_row {prefix device w l nf pitch yc units dummy} {
    set parameters [list w $w l $l nf $nf guard 0 min_allc 0]
    set k 0
    foreach xc $units {
        mos $prefix$k $device $xc $yc $parameters
        gate_bars $xc $yc $w $nf $pitch [expr {[column $xc $nf $pitch 0] - 0.7}]
        incr k
    }
    foreach xc [list [expr {-$dummy}] $dummy] name {dl dr} {
        mos $prefix$name $device $xc $yc [list w $w l $l nf 2 guard 0 min_allc 0]
        gate_bars $xc $yc $w 2 $pitch $xc
    }
}

unit_row xt2_ nfet_01v8 5 0.15 20 0.48 $y_t2 $t_units $t_dummy
unit_row xt1_ nfet_01v8 5 0.15 20 0.48 $y_t1 $t_units $t_dummy

# A T1 or T2 column carries 2/20 of its unit's current, and more than half of it flows along the
# column to the strip, so each column's metal 1 is widened from the kit's 0.23 um to 0.32 um
# over the kit's length (w - 0.12), which leaves 0.16 um between columns and 0.22 um to the bars.
proc columns {xc yc w nf pitch} {
    set h [expr {$w / 2.0 - 0.06}]
    for {set j 0} {$j <= $nf} {incr j} {
        set x [column $xc $nf $pitch $j]
        rect m1 [expr {$x - 0.16}] [expr {$yc - $h}] [expr {$x + 0.16}] [expr {$yc + $h}]
    }
}
foreach xc $t_units {
    columns $xc $y_t2 5 20 0.48
    columns $xc $y_t1 5 20 0.48
}
unit_row xc_ nfet_01v8 6 0.15 40 0.48 $y_c $c_units $c_dummy

# The tail's four units stand in two rows of two at L 0.6, which keeps the cell's width.
unit_row xb1_ nfet_01v8 6 0.60 40 0.89 $y_b1 $b_units $b_dummy
unit_row xb2_ nfet_01v8 6 0.60 40 0.89 $y_b2 $b_units $b_dummy

# source and drain strips: drain (odd columns) above the row centre, source below

foreach xc $t_units {
    strip $xc $y_t2 20 0.48 1 0.25 2.25
    strip $xc $y_t2 20 0.48 0 -2.25 -0.25
    strip $xc $y_t1 20 0.48 1 0.25 2.25
}
foreach xc $t_units {
    strip $xc $y_t1 20 0.48 0 -2.25 -0.25 -21.6 21.6
}
foreach xc $c_units {
    strip $xc $y_c 40 0.48 1 0.25 2.75 -40.8 40.8
    strip $xc $y_c 40 0.48 0 -2.75 -0.25 -40.8 40.8
}
foreach y [list $y_b1 $y_b2] {
    foreach xc $b_units {
        strip $xc $y 40 0.89 1 0.25 2.75 -36.53 36.53
        strip $xc $y 40 0.89 0 -2.75 -0.25 -36.53 36.53
    }
}

# inter-row channels: gate lines on metal 2, a substrate tap in each

set t_reach 25.5
set edge 53.5

foreach {net y0 y1} {G2P -3.7 -3.3 G2N -4.4 -4.0 INN -5.9 -5.5 INP -6.6 -6.2} {
    rect m2 -$t_reach $y0 $t_reach $y1
    set line($net) [list $y0 $y1]
}
tap -24.5 -5.2 24.5 -4.7
tap -$edge -13.6 $edge -13.1
rect m2 -52.0 -14.4 52.0 -14.0
set line(VBC) {-14.4 -14.0}
tap -$edge -22.95 $edge -22.45
rect m2 -$edge -23.9 $edge -23.5
set line(VBN) {-23.9 -23.5}
tap -$edge -32.4 $edge -31.9
rect m2 -$edge -33.3 $edge -32.9
set line(VBN_CORE) {-33.3 -32.9}
tap -$edge -41.8 $edge -41.3

# gate tabs from each unit's bar to its line

proc tab {x ybar net} {
    lassign $::line($net) y0 y1
    rect m1 [expr {$x - 0.3}] [expr {min($ybar, $y0 - 0.06)}] [expr {$x + 0.3}] [expr {max($ybar, $y1 + 0.06)}]
    rect via1 [expr {$x - 0.3}] $y0 [expr {$x + 0.3}] $y1
}

foreach xc $t_units side $t_sides {
    set side [string toupper $side]
    foreach dx {-3.6 0 3.6} {
        tab [expr {$xc + $dx}] -2.8 G2$side
        tab [expr {$xc + $dx}] -7.1 IN$side
    }
}
foreach xc $c_units {
    foreach dx {-7.2 -3.6 0 3.6 7.2} {
        tab [expr {$xc + $dx}] -15.5 VBC
    }
}
# both tail rows reach the line between them on the same tabs
foreach xc $b_units {
    foreach dx {-14.0 -7.0 0 7.0 14.0} {
        tab [expr {$xc + $dx}] [expr {$y_b1 - 3.3}] VBN_CORE
        tab [expr {$xc + $dx}] [expr {$y_b2 + 3.3}] VBN_CORE
    }
}

# dummies: every terminal on VSS through the channel taps, on their own diffusion

foreach x [list -$t_dummy $t_dummy] {
    rect m1 [expr {$x - 0.595}] -13.6 [expr {$x + 0.595}] 3.0
    tie [expr {$x - 0.5}] -5.07 [expr {$x + 0.5}] -4.83
    tie [expr {$x - 0.5}] -13.47 [expr {$x + 0.5}] -13.23
}
foreach x [list -$c_dummy $c_dummy] {
    rect m1 [expr {$x - 0.595}] -22.95 [expr {$x + 0.595}] -13.1
    tie [expr {$x - 0.5}] -13.47 [expr {$x + 0.5}] -13.23
    tie [expr {$x - 0.5}] -22.82 [expr {$x + 0.5}] -22.58
}
foreach x [list -$b_dummy $b_dummy] {
    rect m1 [expr {$x - 1.005}] -41.8 [expr {$x + 1.005}] -22.5
    tie [expr {$x - 0.9}] -22.82 [expr {$x + 0.9}] -22.58
    tie [expr {$x - 0.9}] -32.27 [expr {$x + 0.9}] -32.03
    tie [expr {$x - 0.9}] -41.67 [expr {$x + 0.9}] -41.43
}

# guard ring

set top 12.2
set bottom -45.6
foreach {x0 y0 x1 y1} [list -$edge $bottom $edge [expr {$bottom + 0.8}] -$edge [expr {$top - 0.8}] $edge $top \
                           -[expr {$edge + 0.8}] $bottom -$edge $top $edge $bottom [expr {$edge + 0.8}] $top] {
    tap $x0 $y0 $x1 $y1
    tie [expr {$x0 + 0.13}] [expr {$y0 + 0.13}] [expr {$x1 - 0.13}] [expr {$y1 - 0.13}]
    rect m1 $x0 $y0 $x1 $y1
}

# outputs: T2 drains, N halves on a metal 3 bus, P halves up to a metal 4 bus
# Every strap of the T rows is 2.0 um wide and every bus and exit 5.0 um, for 23 mA at 90 C
# (see the layout document).

foreach xc $t_units side $t_sides {
    foreach dx {-2.4 2.4} {
        set x [expr {$xc + $dx}]
        if {$side eq "n"} {
            strap [expr {$x - 1.0}] [expr {$x + 1.0}] 0.25 8.4 {0.25 2.25}
        } else {
            strap [expr {$x - 1.0}] [expr {$x + 1.0}] 0.25 13.4 {0.25 2.25}
            rect via3 [expr {$x - 0.95}] 8.5 [expr {$x + 0.95}] 13.3
        }
        strap [expr {$x - 1.0}] [expr {$x + 1.0}] -9.65 -0.25 {-2.25 -0.25 -9.65 -7.65}
        strap [expr {$x - 1.0}] [expr {$x + 1.0}] -18.55 -10.15 {-12.15 -10.15 -18.55 -16.05}
    }
}
rect m3 -10.3 3.4 10.3 8.4
rect m3 -2.5 8.4 2.5 13.4
rect m4 -19.9 8.4 19.9 13.4

# the outer cascode units have no TAIL strap above them, so their drain strip is widened to
# 3.85 um from the nearest strap outwards
foreach side {-1 1} {
    rect m2 [expr {17.9 * $side}] -18.55 [expr {40.8 * $side}] -14.7
}

# tail_mid and VSS straps, interleaved over both tail rows

for {set x -32.5} {$x <= 32.5} {set x [expr {$x + 5.0}]} {
    strap [expr {$x - 0.6}] [expr {$x + 0.6}] -37.35 -19.05 {-21.55 -19.05 -27.95 -25.45 -37.35 -34.85}
}
for {set x -35.0} {$x <= 35.0} {set x [expr {$x + 5.0}]} {
    strap [expr {$x - 0.6}] [expr {$x + 0.6}] -44.4 -28.45 {-30.95 -28.45 -40.35 -37.85}
}
rect m3 -$edge $bottom $edge [expr {$bottom + 5.0}]
rect m2 -$edge $bottom $edge [expr {$bottom + 0.8}]
for {set x -52.0} {$x <= 50.0} {set x [expr {$x + 4.0}]} {
    rect via1 $x [expr {$bottom + 0.13}] [expr {$x + 0.8}] [expr {$bottom + 0.67}]
    rect via2 [expr {$x + 2.0}] [expr {$bottom + 0.13}] [expr {$x + 2.6}] [expr {$bottom + 0.67}]
}

# bleeds, their thick-oxide cascodes and the keep-alive device

proc stack {x0 y0 x1 y1} {
    rect {m1 m2 m3 m4} [expr {$x0 - 0.1}] [expr {$y0 - 0.1}] [expr {$x1 + 0.1}] [expr {$y1 + 0.1}]
    foreach via {via1 via2 via3} {
        rect $via $x0 $y0 $x1 $y1
    }
}

foreach side {-1 1} suffix {p n} straps {{-18.9 18.9} {-7.9 7.9}} ym {-4.2 -6.0} {
    set xh [expr {40.0 * $side}]
    set xb [expr {47.0 * $side}]
    mos xhv_$suffix nfet_g5v0d10v5 $xh -4.5 {w 4 l 0.5 nf 1 guard 1}
    mos xbl_$suffix nfet_01v8 $xb -4.5 {w 6 l 0.3 nf 1 guard 0}

    # mid node: metal 4 joins both halves and the inner column of the cascode
    set xm [expr {$xh - 0.395 * $side}]
    set y0 [expr {$ym - 0.4}]
    set y1 [expr {$ym + 0.4}]
    stack [expr {$xm - 0.25}] [expr {$y0 + 0.1}] [expr {$xm + 0.25}] [expr {$y1 - 0.1}]
    set xs [concat $xm $straps]
    rect m4 [expr {[tcl::mathfunc::min {*}$xs] - 0.65}] $y0 [expr {[tcl::mathfunc::max {*}$xs] + 0.65}] $y1
    foreach x $straps {
        rect via3 [expr {$x - 0.55}] [expr {$y0 + 0.05}] [expr {$x + 0.55}] [expr {$y1 - 0.05}]
    }

    # gate at VDD18 from the metal 4 line
    rect m1 [expr {$xh - 0.25}] -2.34 [expr {$xh + 0.25}] -1.2
    stack [expr {$xh - 0.25}] -1.75 [expr {$xh + 0.25}] -1.25

    # bleed node between the outer cascode column and the bleed's inner column
    set xo [expr {$xh + 0.395 * $side}]
    set xi [expr {$xb - 0.295 * $side}]
    rect m2 [expr {min($xo, $xi) - 0.2}] -5.6 [expr {max($xo, $xi) + 0.2}] -4.9
    foreach x [list $xo $xi] {
        rect m1 [expr {$x - 0.13}] -5.6 [expr {$x + 0.13}] -4.9
        rect via1 [expr {$x - 0.13}] -5.5 [expr {$x + 0.13}] -5.0
    }
    set bleed_x($suffix) [expr {($xo + $xi) / 2.0}]

    # bleed gate down to the VBN line on a metal 3 riser, source out to the ring
    rect m1 [expr {$xb - 0.25}] -1.34 [expr {$xb + 0.25}] -0.95
    rect m1 [expr {$xb - 0.25}] -8.7 [expr {$xb + 0.25}] -7.66
    rect {m2 m3} [expr {$xb - 0.35}] -8.7 [expr {$xb + 0.35}] -8.0
    rect {via1 via2} [expr {$xb - 0.25}] -8.6 [expr {$xb + 0.25}] -8.1
    rect m3 [expr {$xb - 0.35}] -24.0 [expr {$xb + 0.35}] -8.1
    rect via2 [expr {$xb - 0.25}] -23.85 [expr {$xb + 0.25}] -23.55
    set xsource [expr {$xb + 0.295 * $side}]
    rect m1 [expr {$xsource - 0.115 * $side}] -6.0 [expr {$side * $edge}] -4.5
}
rect m4 -40.25 -1.75 40.25 -1.25

mos xkeep nfet_01v8 -33.0 -11.0 {w 0.42 l 1.05 nf 1 guard 0}
rect m1 -32.445 -11.21 -31.5 -10.79
rect m2 -32.0 -11.21 -21.4 -10.79
rect via1 -31.9 -11.21 -31.64 -10.79
rect m1 -33.3 -10.63 -32.7 -9.6
rect m1 -34.6 -11.21 -33.555 -10.79
rect m1 -34.6 -13.6 -34.1 -10.79
tie -34.55 -13.47 -34.15 -13.23

# ports and probed nets

set index 0
foreach {name layer x0 y0 x1 y1} [list \
    INP m2 -25.5 -6.6 -24.5 -6.2 \
    INN m2 24.5 -5.9 25.5 -5.5 \
    G2P m2 -25.5 -3.7 -24.5 -3.3 \
    G2N m2 24.5 -4.4 25.5 -4.0 \
    OUTP m4 -1.0 9.6 1.0 10.6 \
    OUTN m3 -1.0 12.0 1.0 13.0 \
    VBN m2 -53.5 -23.9 -52.5 -23.5 \
    VBN_CORE m2 -53.5 -33.3 -52.5 -32.9 \
    VBC m2 -52.0 -14.4 -51.0 -14.0 \
    KEEP m1 -33.3 -10.0 -32.7 -9.6 \
    VDD18 m4 -1.0 -1.75 1.0 -1.25 \
    VSS m3 -1.0 -44.4 1.0 -43.4] {
    box values $x0 $y0 $x1 $y1
    label $name c $layer
    port make [incr index]
}
foreach {name layer x0 y0 x1 y1} [list \
    MIDP m3 -19.5 -6.0 -18.3 -5.0 \
    MIDN m3 -3.7 -6.0 -2.5 -5.0 \
    TAIL m3 -19.5 -14.0 -18.3 -13.0 \
    tail_mid m3 1.9 -24.5 3.1 -24.0 \
    bleed_p m2 [expr {$bleed_x(p) - 0.3}] -5.5 [expr {$bleed_x(p) + 0.3}] -5.0 \
    bleed_n m2 [expr {$bleed_x(n) - 0.3}] -5.5 [expr {$bleed_x(n) + 0.3}] -5.0] {
    box values $x0 $y0 $x1 $y1
    label $name c $layer
}

select top cell
save ldd_core
writeall force
gds write ldd_core.gds
quit -noprompt
