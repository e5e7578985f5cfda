# vco_bank: the VCO's 7-bit switched-capacitor bank (xschem/vco_bank.sch). One unit cell
# (bank_unit: switch, two MIMs, two bias resistors) drawn once and placed 127 times in a 32 x 4
# array, bits grouped; outp and outn on TopMetal1 straps, outp's bus at the left and outn's at
# the right; the 14 inverters at the lower left.
source $::env(THULC8_LAYOUT_DIR)/common.tcl

# rhigh 0.5u x 32u straight, the schematic's bias resistor (the kit's PCell: Magic's lacks EXTBlock)
kit_pcells {{rbias rhigh w=0.5u,l=32u,b=0}}

# A rectangle by its centre and size; a stack of vias from metal LO up to metal HI at (x, y),
# with 0.5 um pads on the metals between (M2..M5 area >= 0.144 um2).
proc sq {layer x y w {h ""}} {
    if {$h eq ""} {set h $w}
    rect $layer [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}]
}
proc vstack {x y lo hi} {
    for {set m [expr {$lo + 1}]} {$m < $hi} {incr m} {sq metal$m $x $y 0.5}
    for {set m $lo} {$m < $hi} {incr m} {sq via$m $x $y 0.26}
}
# A kit device from Magic's generator, its origin (the device's centre) at (x, y) um.
proc dev {name gen x y args} {
    box 0 0 0 0
    magic::gencell $gen $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    place $def $name $x $y
}
# A ring of substrate (psd/psc) or n-well (nsd/nsc) taps, w wide, outer edges x1 y1 x2 y2,
# metal1 all round and contacts along the middle of each side.
proc tapring {diff cont x1 y1 x2 y2 w} {
    set c [expr {$w/2.0}]
    foreach {a b e f} [list $x1 $y1 $x2 [expr {$y1+$w}]  $x1 [expr {$y2-$w}] $x2 $y2 \
                            $x1 $y1 [expr {$x1+$w}] $y2  [expr {$x2-$w}] $y1 $x2 $y2] {
        rect metal1 $a $b $e $f
        rect $diff $a $b $e $f
    }
    foreach {a b e f} [list [expr {$x1+$c}] [expr {$y1+$c}] [expr {$x2-$c}] [expr {$y1+$c}] \
                            [expr {$x1+$c}] [expr {$y2-$c}] [expr {$x2-$c}] [expr {$y2-$c}] \
                            [expr {$x1+$c}] [expr {$y1+$c+0.5}] [expr {$x1+$c}] [expr {$y2-$c-0.5}] \
                            [expr {$x2-$c}] [expr {$y1+$c+0.5}] [expr {$x2-$c}] [expr {$y2-$c-0.5}]] {
        rect $cont [expr {min($a,$e)-0.08}] [expr {min($b,$f)-0.08}] [expr {max($a,$e)+0.08}] [expr {max($b,$f)+0.08}]
    }
}

# ---- The unit cell, 5 um wide, origin at the left edge level with the switch's centre, drawn
# point-symmetric: turned by 180 degrees about (2.5, 0) it maps its outp half onto its outn half.
# CP over the switch and CN under it, so that outp and outn run as horizontal TopMetal1 straps
# 7 um apart (in a first draw, vertical straps side by side 1.75 um apart coupled 697 fF across
# the tank; these couple 15.2 fF, both by signoff extract, 22 Dec).
# RP rises from the switch and RN falls from it, so that each meets its switch node at one end;
# they overlap the rows above and below, where the RP and RN of those rows continue the columns.
set U 5.0; set P 34.0 ;# unit width; row pitch (32.6 um resistor + 0.8 um gap + its head)
set a 0.675
load bank_unit
# RP, RN: 0.45 um apart across units, 0.43 um from the switch's ring (EXT.c, Sal.b).
place rbias RP [expr {$a - 0.25}] 0
place rbias RN [expr {$U - $a - 0.25}] -32
# MS: 4.6u/0.13u in one finger (np | gate | nn, each side seeing the same diffusion), in its own
# substrate ring; gate contacted at both ends (with the bottom one only, the kit's generator
# leaves the gate 0.22 um from the ring's pSD: pSD.j), both gate pads' Metal2 grown (M2.d);
# drain and source on Metal1 with one via each (the generator's Metal2 columns on them coupled
# np to nn by 0.6 fF more, in parallel with the off switch).
dev MS sg13g2::sg13_lv_nmos 2.5 0 w 4.6 l 0.13 nf 1 guard 1 viasrc 0 viadrn 0
rect metal2 2.35 2.6 2.65 3.2
rect metal2 2.35 -3.2 2.65 -2.6
# CP, CN: 2.16u MIMs 4.5 um above and below the switch, their bottom plates reached by stacks.
dev CP sg13g2::cap_cmim 2.5 4.5 w 2.16 l 2.16
dev CN sg13g2::cap_cmim 2.5 -4.5 w 2.16 l 2.16
# np: RP's lower end to the drain column (Metal2 at y -0.28), up to CP's stack at (1.25, 3.3) and
# down to y -1.45, where the parent joins the np of the bit's units; nn the same turned about the
# centre.
foreach {s x0 x1 xr} [list 1 [expr {$a - 0.25}] 2.395 1.25  -1 2.605 [expr {$U - $a + 0.25}] [expr {$U - 1.25}]] {
    set xh [expr {$s > 0 ? $a : $U - $a}]
    sq via1 [expr {2.5 - 0.255*$s}] [expr {-0.28*$s}] 0.2
    sq metal1 $xh [expr {-0.28*$s}] 0.5 0.4
    sq via1 $xh [expr {-0.28*$s}] 0.26
    rect metal2 $x0 [expr {-0.28*$s - 0.2}] $x1 [expr {-0.28*$s + 0.2}]
    rect metal2 [expr {$xr - 0.2}] [expr {min(-1.45*$s, 3.55*$s)}] [expr {$xr + 0.2}] [expr {max(-1.45*$s, 3.55*$s)}]
    vstack $xr [expr {3.3*$s}] 2 5
}
# bb: RP's upper end down to the bb tracks of the band above (y 15.2..18.8), RN's lower end up to
# those of the band below; the parent puts a via where the unit's bit is.
foreach {x y y1} [list $a 32.28 14.95 [expr {$U - $a}] -32.28 -14.95] {
    sq metal1 $x $y 0.5 0.4
    sq via1 $x $y 0.26
    rect metal2 [expr {$x - 0.15}] [expr {min($y, $y1) - 0.2}] [expr {$x + 0.15}] [expr {max($y, $y1) + 0.2}]
}
# g: from each gate pad across a set of g tracks, up into the band above (y 9.0..12.6) and down
# into the band below (y -9.0..-12.6), so that outp's strap and outn's cross the same stubs.
foreach s {1 -1} {
    rect metal2 2.4 [expr {min(2.375*$s, 2.8*$s)}] 2.6 [expr {max(2.375*$s, 2.8*$s)}]
    rect metal2 2.35 [expr {min(2.6*$s, 12.85*$s)}] 2.65 [expr {max(2.6*$s, 12.85*$s)}]
}
# vss: the ring's Metal1 carried to both unit edges at y = +-2.4, two rails along each row.
foreach y {-2.4 2.4} {
    rect metal1 0 [expr {$y - 0.2}] 1.7 [expr {$y + 0.2}]
    rect metal1 3.3 [expr {$y - 0.2}] $U [expr {$y + 0.2}]
}

# ---- The top cell: 32 columns x 4 rows of units, switch centres at y = 34 + 34 r.
load vco_bank
set C 32; set R 4
set xa [expr {$C * $U}]
proc yc {r} {expr {$::P * ($r + 1)}}
# Bit of the slot (c, r), the bits grouped, as the schematic joins each bit's units at np_k and
# nn_k: rows 0 and 1 b6, row 2 b5, row 3 b4 (16), b3 (8), b2 (4), b1 (2), b0 and the one spare
# slot of the 128, where CF sits. (Interleaved bits, as in a first draw, would need the np_k and
# nn_k lines to run the array's width for every bit; grouped, each unit adds 5 um of line.)
proc bit {c r} {
    if {$r < 3} {return [lindex {6 6 5} $r]}
    if {$c == 31} {return -1}
    for {set k 4; set c0 0} {$k > 0} {incr k -1} {
        incr c0 [expr {1 << $k}]
        if {$c < $c0} {return $k}
    }
    return 0
}
# The inverters: block origin (xb, yb); inverter i at x = xb + 2 + 1.6 i, i = 2k (b_k -> bb_k)
# and 2k + 1 (bb_k -> g_k); their outputs' Metal2 columns run on up as the trunks.
set xb -28.3; set yb 1.0
proc trunk {net} {
    scan $net {%[a-z]%d} kind k
    return [expr {$::xb + 2.0 + 1.6 * (2*$k + ($kind eq "g")) + 0.255}]
}
for {set c 0} {$c < $C} {incr c} {
    for {set r 0} {$r < $R} {incr r} {
        set x [expr {$c * $U}]; set y [yc $r]
        set k [bit $c $r]
        if {$k < 0} {
            foreach dy {-2.4 2.4} {rect metal1 $x [expr {$y + $dy - 0.2}] [expr {$x + $U}] [expr {$y + $dy + 0.2}]}
            set cf [list [expr {$x + 2.5}] $y]
            continue
        }
        place bank_unit u${c}_$r $x $y
        foreach {dx dy} [list 2.5 [expr {9.0 + 0.6*$k}]  2.5 [expr {-9.0 - 0.6*$k}] \
                              $a [expr {15.2 + 0.6*$k}]  [expr {$U - $a}] [expr {-18.8 + 0.6*$k}]] {
            sq via2 [expr {$x + $dx}] [expr {$y + $dy}] 0.2
        }
        foreach {dx dy} {1.25 -1.2 3.75 1.2} {sq via2 [expr {$x + $dx}] [expr {$y + $dy}] 0.2}
    }
}
# np_k and nn_k: per row a Metal3 line under each group's units at y = -1.2 (np) and +1.2 (nn);
# b6's two rows joined on Metal4 at the array's left end (np) and right end (nn).
for {set r 0} {$r < $R} {incr r} {
    set y [yc $r]
    for {set c 0} {$c < $C} {set c $c1} {
        for {set c1 $c} {$c1 < $C && [bit $c1 $r] == [bit $c $r]} {incr c1} {}
        if {[bit $c $r] < 0} continue
        set x0 [expr {$c * $U + 0.15 - ($r < 2 ? 0.85 : 0)}]
        set x1 [expr {$c1 * $U - 0.15 + ($r < 2 ? 0.85 : 0)}]
        rect metal3 $x0 [expr {$y - 1.35}] [expr {$c1 * $U - 0.15}] [expr {$y - 1.05}]
        rect metal3 [expr {$c * $U + 0.15}] [expr {$y + 1.05}] $x1 [expr {$y + 1.35}]
    }
}
foreach {x dy} [list -0.45 -1.2 [expr {$xa + 0.45}] 1.2] {
    foreach r {0 1} {sq via3 $x [expr {[yc $r] + $dy}] 0.2}
    rect metal4 [expr {$x - 0.2}] [expr {[yc 0] + $dy - 0.2}] [expr {$x + 0.2}] [expr {[yc 1] + $dy + 0.2}]
}
# Bit lines: in each band between switch rows (and below the first, above the last) Metal3 tracks
# from the trunks to past outn's bus (which then crosses what outp's crosses): g0..g6 for the row
# below (y 9.0..12.6 over the band's foot), bb0..bb6 (15.2..18.8) and g6..g0 for the row above
# (21.4..25.0). Per net a Metal2 trunk from its inverter up to its top track.
for {set k 0} {$k < 7} {incr k} {
    foreach {net ys} [list bb$k [list [expr {15.2 + 0.6*$k}] 0 $R] g$k [list [expr {9.0 + 0.6*$k}] 1 $R [expr {25.0 - 0.6*$k}] 0 [expr {$R - 1}]]] {
        set xt [trunk $net]
        set top 0
        foreach {y0 b0 b1} $ys {
            for {set b $b0} {$b <= $b1} {incr b} {
                set y [expr {[yc [expr {$b - 1}]] + $y0}]
                rect metal3 [expr {$xt - 0.15}] [expr {$y - 0.15}] [expr {$xa + 3.5}] [expr {$y + 0.15}]
                sq via2 $xt $y 0.2
                set top [expr {max($top, $y)}]
            }
        }
        rect metal2 [expr {$xt - 0.15}] [expr {$yb + 1.2}] [expr {$xt + 0.15}] [expr {$top + 0.15}]
    }
}
# outp and outn: per row a TopMetal1 strap (2 um) over the CP line and one over the CN line; outp's
# join a bus at the left, outn's one at the right, all turned by 180 degrees about the array's
# centre (80, 85) onto each other.
for {set r 0} {$r < $R} {incr r} {
    set y [yc $r]
    rect metal6 -3.0 [expr {$y + 3.5}] [expr {$xa - 1.0}] [expr {$y + 5.5}]
    rect metal6 1.0 [expr {$y - 5.5}] [expr {$xa + 3.0}] [expr {$y - 3.5}]
}
rect metal6 -3.0 [expr {[yc 0] + 3.5}] -1.0 [expr {[yc [expr {$R - 1}]] + 5.5}]
rect metal6 [expr {$xa + 1.0}] [expr {[yc 0] - 5.5}] [expr {$xa + 3.0}] [expr {[yc [expr {$R - 1}]] - 3.5}]
pin outp 0 metal6 -3.0 80.0 -1.0 90.0
pin outn 1 metal6 [expr {$xa + 1.0}] 80.0 [expr {$xa + 3.0}] 90.0
# CF: the 4u fixed MIM in the spare slot (31, 3) under the outp strap, its bottom plate by a Metal5 tab and
# TopVia1 on the outn strap below.
lassign $cf xf yf
dev CF sg13g2::cap_cmim $xf [expr {$yf + 4.5}] w 4.0 l 4.0
rect metal5 [expr {$xf - 1.0}] [expr {$yf - 5.0}] [expr {$xf + 1.0}] [expr {$yf + 2.0}]
sq via5 $xf [expr {$yf - 4.5}] 0.62

# The 14 inverters (1u/0.5u, L 0.13): nmos row 1.5 um and pmos row 3.3 um above the block's foot,
# the pmos in one n-well with its vddv tap strip, all in one substrate ring (vss); inputs on Metal3
# at the block's bottom edge.
tapring psd psc $xb $yb [expr {$xb + 24.8}] [expr {$yb + 6.4}] 0.5
rect nwell [expr {$xb + 0.9}] [expr {$yb + 2.2}] [expr {$xb + 23.9}] [expr {$yb + 5.4}]
rect metal1 [expr {$xb + 1.2}] [expr {$yb + 4.35}] [expr {$xb + 23.6}] [expr {$yb + 4.85}]
rect nsd [expr {$xb + 1.2}] [expr {$yb + 4.35}] [expr {$xb + 23.6}] [expr {$yb + 4.85}]
rect nsc [expr {$xb + 1.4}] [expr {$yb + 4.52}] [expr {$xb + 23.4}] [expr {$yb + 4.68}]
set yn [expr {$yb + 1.5}]; set yp [expr {$yb + 3.3}]; set ym [expr {$yb + 2.275}]
for {set i 0} {$i < 14} {incr i} {
    set x [expr {$xb + 2.0 + 1.6*$i}]
    # minimum inverter, as the schematic: the left column feeds it, the right one is its output
    dev MN$i sg13g2::sg13_lv_nmos $x $yn w 0.5 l 0.13 nf 1 topc 1 botc 0 viasrc 100 viadrn 0 viagate 0
    dev MP$i sg13g2::sg13_lv_pmos $x $yp w 1.0 l 0.13 nf 1 topc 0 botc 1 viasrc 100 viadrn 0 viagate 0
    rect metal1 [expr {$x - 0.385}] [expr {$yb + 0.25}] [expr {$x - 0.125}] $yn
    rect metal1 [expr {$x - 0.385}] $yp [expr {$x - 0.125}] [expr {$yb + 4.6}]
    rect metal1 [expr {$x - 0.13}] [expr {$yn + 0.295}] [expr {$x + 0.13}] [expr {$yp - 0.545}]
    rect metal1 [expr {$x - 0.6}] [expr {$ym - 0.2}] [expr {$x + 0.13}] [expr {$ym + 0.2}]
    rect metal2 [expr {$x - 0.55}] [expr {$ym - 0.2}] [expr {$x - 0.15}] [expr {$ym + 0.2}]
    sq via1 [expr {$x - 0.35}] $ym 0.26
    rect metal2 [expr {$x + 0.105}] [expr {$yn - 0.315}] [expr {$x + 0.405}] [expr {$yb + 6.4}]
    if {$i % 2 == 0} {
        # b_k in on Metal3; bb_k over to the next inverter's gate on Metal2
        set k [expr {$i / 2}]
        sq via2 [expr {$x - 0.35}] $ym 0.26
        rect metal3 [expr {$x - 0.5}] $yb [expr {$x - 0.2}] [expr {$ym + 0.2}]
        pin b$k [expr {8 - $k}] metal3 [expr {$x - 0.5}] $yb [expr {$x - 0.2}] [expr {$yb + 0.5}]
        rect metal2 [expr {$x + 0.105}] [expr {$ym - 0.2}] [expr {$x + 1.45}] [expr {$ym + 0.2}]
    }
}
# vddv from the tap strip out to the left on Metal2; vss on the ring, whose right side runs on up
# as a Metal1 bar to the rows' rails.
sq via1 [expr {$xb + 1.5}] [expr {$yb + 4.6}] 0.26
rect metal2 [expr {$xb - 1.0}] [expr {$yb + 4.4}] [expr {$xb + 1.75}] [expr {$yb + 4.8}]
pin vddv 9 metal2 [expr {$xb - 1.0}] [expr {$yb + 4.4}] [expr {$xb - 0.5}] [expr {$yb + 4.8}]
pin vss 10 metal1 $xb [expr {$yb + 1.0}] [expr {$xb + 0.5}] [expr {$yb + 2.0}]
rect metal1 [expr {$xb + 24.3}] $yb [expr {$xb + 24.8}] [expr {[yc [expr {$R - 1}]] + 2.6}]
for {set r 0} {$r < $R} {incr r} {
    foreach dy {-2.4 2.4} {
        rect metal1 [expr {$xb + 24.3}] [expr {[yc $r] + $dy - 0.2}] 0.1 [expr {[yc $r] + $dy + 0.2}]
    }
}
finish vco_bank
