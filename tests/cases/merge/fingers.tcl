# two groups of parallel nfet_01v8 fingers, 1 um by 0.15 um, sources on VSS
# The cell is named ldd_core so that layout/extract.tcl extracts it unchanged.

units microns
snap internal
load ldd_core

proc rect {layers x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    foreach layer $layers {
        paint $layer
    }
}

# contact columns every 0.5 um, even ones to the source bar below, odd ones to a drain bar above
proc fingers {x0 count gate drain} {
    set x1 [expr {$x0 + 0.5 * $count}]
    rect ndiff [expr {$x0 - 0.2}] 0 [expr {$x1 + 0.2}] 1
    for {set k 0} {$k < $count} {incr k} {
        set xp [expr {$x0 + 0.5 * $k + 0.25}]
        rect poly [expr {$xp - 0.075}] -0.13 [expr {$xp + 0.075}] 1.5
    }
    for {set j 0} {$j <= $count} {incr j} {
        set xc [expr {$x0 + 0.5 * $j}]
        rect ndiffc [expr {$xc - 0.085}] 0.1 [expr {$xc + 0.085}] 0.9
        if {$j % 2} {
            rect li [expr {$xc - 0.085}] 0.05 [expr {$xc + 0.085}] 2.0
        } else {
            rect li [expr {$xc - 0.085}] -0.6 [expr {$xc + 0.085}] 0.95
        }
    }

    # gate bar with its contact at the left end, drain bar above it
    rect poly [expr {$x0 - 0.8}] 1.3 [expr {$x1 - 0.175}] 1.5
    rect pc [expr {$x0 - 0.7}] 1.315 [expr {$x0 - 0.53}] 1.485
    rect li [expr {$x0 - 0.8}] 1.25 [expr {$x0 - 0.43}] 1.55
    rect li [expr {$x0 + 0.415}] 1.8 [expr {$x1 - 0.415}] 2.0

    box values [expr {$x0 - 0.8}] 1.25 [expr {$x0 - 0.43}] 1.55
    label $gate c li
    port make
    box values [expr {$x0 + 0.415}] 1.8 [expr {$x1 - 0.415}] 2.0
    label $drain c li
    port make
}

fingers 0 8 GA DA
fingers 8 2 GB DB

# source bar on a substrate tap
rect li -0.3 -1.3 9.3 -0.4
rect psd -0.3 -1.3 9.3 -0.8
rect psc -0.2 -1.2 9.2 -0.9
box values -0.3 -1.3 9.3 -0.4
label VSS c li
port make

select top cell
save ldd_core
gds write ldd_core.gds
quit -noprompt
