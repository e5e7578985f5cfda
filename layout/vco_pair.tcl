# vco_pair: the VCO's cross-coupled NMOS pair (xschem/vco_pair.sch), M1 (drain outp, gate outn)
# and M2 (drain outn, gate outp), each 48 fingers of 2 um x 0.13 um, drawn finger by finger.
#
# Four rows of 12 two-finger units (S g D g S, sources shared with the next unit), A = M1,
# B = M2, in the order ABBA ABBA ABBA / BAAB BAAB BAAB alternately: each row is common-centroid
# along x and the rows cross-couple along y. The whole cell maps onto itself turned by 180 degrees
# with outp and outn exchanged, so outp and outn see the same wiring. In each row, M2 bands carry
# outp (bottom, with the B gates' bar), tail (middle) and outn (top, with the A gates' bar); three
# wide straps on Metal3-5 cross the rows: outp on the left, tail in the middle, outn on the right.
source [file join $::env(THULC8_LAYOUT_DIR) common.tcl]
load vco_pair
drc off

set p  0.51                ;# finger pitch: gate 0.13 + 2 x 0.19 to the contact's centre (kit rule)
set R  3.65                ;# row pitch: outn of one row 0.85 um from outp of the next
set X  [expr {26 * $p}]    ;# 27 contact columns: 24 fingers and a dummy at each end
set rows {ABBAABBAABBA BAABBAABBAAB ABBAABBAABBA BAABBAABBAAB}
# Metal2 bands in a row (y from the row's diffusion edge): outp over the B gates' bar and the A
# drains' vias; tail, 0.5 um (of a row's 1.25 mA, 0.44 mA at most flows past its strap's edge);
# outn over the A gates' bar. 0.45 um apart, to keep outp and outn off tail.
set bands {-0.40 0.30  0.75 1.25  1.70 2.40}
proc c {i} { return [expr {$i * $::p}] }   ;# x of contact column i

# A contact column at x, rows y0..y0+2 (diffusion contacts and a 0.21 um Metal1 stripe for Via1).
proc column {x y0} {
    rect ndc  [expr {$x-0.08}]  [expr {$y0+0.09}] [expr {$x+0.08}]  [expr {$y0+1.91}]
    rect m1   [expr {$x-0.105}] [expr {$y0+0.04}] [expr {$x+0.105}] [expr {$y0+1.96}]
}
# A Via1 centred at x between y1 and y1+0.2 (Metal1 and Metal2 extend along it elsewhere).
proc via1 {x y1} { rect via1 [expr {$x-0.1}] $y1 [expr {$x+0.1}] [expr {$y1+0.2}] }
# x of the gate between contact columns i and i+1.
proc gx {i} { return [expr {([c $i] + [c [expr {$i+1}]]) / 2.0}] }
# A finger at x g in the row at y0: 0.13 um gate over the 2 um diffusion, poly 0.18 um past it,
# and a 0.3 um poly head at hy with its contact (0.14 um off the diffusion at the closest).
proc finger {g y0 hy} {
    rect poly [expr {$g-0.065}] [expr {min($y0-0.18, $hy)}] [expr {$g+0.065}] \
        [expr {max($y0+2.18, $hy+0.30)}]
    rect nfet [expr {$g-0.065}] $y0 [expr {$g+0.065}] [expr {$y0+2.0}]
    rect poly [expr {$g-0.15}] $hy [expr {$g+0.15}] [expr {$hy+0.30}]
    rect pc   [expr {$g-0.08}] [expr {$hy+0.07}] [expr {$g+0.08}] [expr {$hy+0.23}]
}

for {set r 0} {$r < 4} {incr r} {
    set y0 [expr {$r * $R}]
    # Diffusion of the row: 2 um fingers, the ends 0.34 um past the dummy gates.
    rect ndiff -0.15 $y0 [expr {$X+0.15}] [expr {$y0+2.0}]
    for {set i 0} {$i <= 26} {incr i} { column [c $i] $y0 }
    # Sources (odd columns) and the dummies' outer columns (0, 26) on tail, Via1 mid-row.
    for {set i 0} {$i <= 26} {incr i} {
        if {$i % 2 || $i == 0 || $i == 26} { via1 [c $i] [expr {$y0+0.90}] }
    }
    # Units: A = M1 (gates on the top bar, outn; drain to the outp band below),
    #        B = M2 (gates on the bottom bar, outp; drain to the outn band above).
    foreach t [split [lindex $rows $r] ""] u {0 1 2 3 4 5 6 7 8 9 10 11} {
        set hy [expr {$t eq "A" ? $y0+2.07 : $y0-0.37}]
        finger [gx [expr {2*$u+1}]] $y0 $hy
        finger [gx [expr {2*$u+2}]] $y0 $hy
        via1 [c [expr {2*$u+2}]] [expr {$y0 + ($t eq "A" ? 0.09 : 1.71)}]
    }
    # Dummy fingers at both ends, gate, source and drain on tail (Vgs = 0, off; LVS drops them):
    # the left one's gate head below the row, the right one's above it (180-degree symmetry),
    # joined by Metal1 to the outer column.
    foreach {i xo hy} [list 0 [c 0] [expr {$y0-0.62}] 25 [c 26] [expr {$y0+2.32}]] {
        set g [gx $i]
        finger $g $y0 $hy
        rect m1 [expr {min($xo-0.105, $g-0.08)}] [expr {$hy+0.02}] \
            [expr {max($xo+0.105, $g+0.08)}] [expr {$hy+0.28}]
        rect m1 [expr {$xo-0.105}] [expr {min($hy+0.02, $y0+0.04)}] \
            [expr {$xo+0.105}] [expr {max($hy+0.28, $y0+1.96)}]
    }
    # Gate bars on Metal1 (0.18 um from the stripes), each tied to its band by Via1s.
    rect m1 0.565 [expr {$y0-0.40}] [expr {$X-0.565}] [expr {$y0-0.14}]
    rect m1 0.565 [expr {$y0+2.14}] [expr {$X-0.565}] [expr {$y0+2.40}]
    for {set i 2} {$i <= 24} {incr i} {
        via1 [c $i] [expr {$y0-0.37}]
        via1 [c $i] [expr {$y0+2.17}]
    }
    # Metal2 bands along the row: outp, tail, outn.
    foreach {b1 b2} $bands { rect m2 -0.105 [expr {$y0+$b1}] [expr {$X+0.105}] [expr {$y0+$b2}] }
}

# Straps on Metal3, Metal4 and Metal5, 3.6 um wide and 1.2 um apart (each net carries the 5 mA
# tail current at its peak; three layers in parallel), Via2 where a strap crosses its own band.
set ytop [expr {3*$R + 2.40}]
foreach {net idx x1 b} {outp 0 0.03 0 tail 2 4.83 2 outn 1 9.63 4} {
    set x2 [expr {$x1 + 3.6}]
    for {set r 0} {$r < 4} {incr r} {
        set yb [expr {$r*$R + [lindex $bands $b]}]
        set yt [expr {$r*$R + [lindex $bands $b+1]}]
        rect via2 [expr {$x1+0.05}] [expr {$yb+0.05}] [expr {$x2-0.05}] [expr {$yt-0.05}]
    }
    rect m3 $x1 -0.40 $x2 $ytop
    rect via3 [expr {$x1+0.05}] -0.35 [expr {$x2-0.05}] [expr {$ytop-0.05}]
    rect via4 [expr {$x1+0.05}] -0.35 [expr {$x2-0.05}] [expr {$ytop-0.05}]
    pin $net $idx m5 $x1 -0.40 $x2 $ytop
}

# Substrate guard ring (p+ taps, vss) 1 um round the array: the pair's bulk.
set gx1 -1.65; set gx2 [expr {$X+1.65}]
set gy1 -2.12; set gy2 [expr {3*$R + 4.12}]
foreach {x1 y1 x2 y2} [list $gx1 $gy1 $gx2 [expr {$gy1+0.5}] $gx1 [expr {$gy2-0.5}] $gx2 $gy2 \
        $gx1 $gy1 [expr {$gx1+0.5}] $gy2 [expr {$gx2-0.5}] $gy1 $gx2 $gy2] {
    rect psd $x1 $y1 $x2 $y2
    rect m1  $x1 $y1 $x2 $y2
    set cx [expr {($x1+$x2)/2.0}]; set cy [expr {($y1+$y2)/2.0}]
    if {$x2-$x1 > $y2-$y1} {
        rect psc [expr {$x1+0.17}] [expr {$cy-0.08}] [expr {$x2-0.17}] [expr {$cy+0.08}]
    } else {
        rect psc [expr {$cx-0.08}] [expr {$y1+0.67}] [expr {$cx+0.08}] [expr {$y2-0.67}]
    }
}
pin vss 3 m1 $gx1 $gy1 $gx2 [expr {$gy1+0.5}]

finish vco_pair
