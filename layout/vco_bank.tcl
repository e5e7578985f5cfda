# vco_bank: the VCO's 7-bit switched-capacitor bank (xschem/vco_bank.sch). One unit cell
# (bank_unit: switch and two MIMs) drawn once and placed 127 times in a 32 x 4 array, bits
# grouped; outp and outn on TopMetal1 straps, outp's bus at the left and outn's at the right; the
# 14 inverters at the lower left, and over them the bits' 14 bias resistors (one pair a bit: the
# bit's units share np_k and nn_k).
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

# ---- The unit cell, U = 3.8 um wide (the MIMs' Metal5 plates, 3.36 um, 0.44 um apart), origin
# at its left edge level with the switch's centre (xc, 0), drawn point-symmetric: turned by 180
# degrees about (xc, 0) it maps its outp half onto its outn half. CP over the switch and CN under
# it, so that outp and outn run as horizontal TopMetal1 straps 7 um apart.
set U 3.8; set xc [expr {$U / 2.0}]
set P 19.0 ;# row pitch: the unit (+-6.2 um) and a band of gate tracks, straps of adjacent rows 8 um apart
load bank_unit
# MS: 4.6u/0.13u in one finger (np | gate | nn, each side seeing the same diffusion), in its own
# substrate ring; gate contacted at both ends (with the bottom one only, the kit's generator
# leaves the gate 0.22 um from the ring's pSD: pSD.j), both gate pads' Metal2 grown (M2.d);
# drain and source on Metal1 with one via each (the generator's Metal2 columns on them coupled
# np to nn by 0.6 fF more, in parallel with the off switch).
dev MS sg13g2::sg13_lv_nmos $xc 0 w 4.6 l 0.13 nf 1 guard 1 viasrc 0 viadrn 0
rect metal2 [expr {$xc - 0.15}] 2.6 [expr {$xc + 0.15}] 3.2
rect metal2 [expr {$xc - 0.15}] -3.2 [expr {$xc + 0.15}] -2.6
# CP, CN: 2.16u MIMs 4.5 um above and below the switch, their bottom plates reached by stacks.
dev CP sg13g2::cap_cmim $xc 4.5 w 2.16 l 2.16
dev CN sg13g2::cap_cmim $xc -4.5 w 2.16 l 2.16
# np: the drain over on Metal2 (y -0.28) to a column at xc - 1.25 that rises to CP's stack and
# falls to y -2.9 across the row's np tracks (the parent puts a via on its bit's); nn the same
# turned about the centre.
foreach s {1 -1} {
    set xr [expr {$xc - 1.25*$s}]
    sq via1 [expr {$xc - 0.255*$s}] [expr {-0.28*$s}] 0.2
    rect metal2 [expr {min($xr - 0.2*$s, $xc - 0.105*$s)}] [expr {-0.28*$s - 0.2}] [expr {max($xr - 0.2*$s, $xc - 0.105*$s)}] [expr {-0.28*$s + 0.2}]
    rect metal2 [expr {$xr - 0.2}] [expr {min(-2.9*$s, 3.55*$s)}] [expr {$xr + 0.2}] [expr {max(-2.9*$s, 3.55*$s)}]
    vstack $xr [expr {3.3*$s}] 2 5
}
# g: from each gate pad up into the band above (tracks y 6.6..9.0) and down into the band below,
# so that outp's strap and outn's cross the same stubs.
foreach s {1 -1} {
    rect metal2 [expr {$xc - 0.1}] [expr {min(2.375*$s, 2.8*$s)}] [expr {$xc + 0.1}] [expr {max(2.375*$s, 2.8*$s)}]
    rect metal2 [expr {$xc - 0.15}] [expr {min(2.6*$s, 9.15*$s)}] [expr {$xc + 0.15}] [expr {max(2.6*$s, 9.15*$s)}]
}
# vss: the ring's Metal1 carried to both unit edges at y = +-2.4, two rails along each row.
foreach y {-2.4 2.4} {
    rect metal1 0 [expr {$y - 0.2}] [expr {$xc - 0.8}] [expr {$y + 0.2}]
    rect metal1 [expr {$xc + 0.8}] [expr {$y - 0.2}] $U [expr {$y + 0.2}]
}

# ---- The top cell: 32 columns x 4 rows of units, switch centres at y = 18 + 19 r.
load vco_bank
set C 32; set R 4
set xa [expr {$C * $U}]
proc yc {r} {expr {18.0 + $::P * $r}}
# Bit of the slot (c, r), the bits grouped, as the schematic joins each bit's units at np_k and
# nn_k: rows 0 and 1 b6, row 2 b5, row 3 from the left CF's slot, b0 (1), b1 (2), b2 (4), b3 (8)
# and b4 (16), so that the small bits' np/nn lines to their resistors at the left are short.
proc bit {c r} {
    if {$r < 3} {return [lindex {6 6 5} $r]}
    if {$c == 0} {return -1}
    return [expr {int(floor(log($c) / log(2) + 1e-9))}]
}
# Track index of bit k in row r: row 3 has its five bits' np/nn tracks 0.52 um apart (y -0.6 ..
# -2.68 and +0.6 .. +2.68) and their g tracks 0.6 um apart in the bands (6.6 .. 9.0 off centre).
proc ti {k r} {expr {$r < 3 ? 0 : $k}}
# The inverters: block origin (xb, yb); inverter 2k (b_k -> bb_k) at x = xi(k), 2k + 1 (bb_k ->
# g_k) 1.6 um right of it, bit 0 nearest the array, so that the small bits' np/nn tracks to their
# resistors over the inverters are the shortest; the g outputs' Metal2 columns run on up as the
# trunks.
set xb -28.3; set yb 1.0
proc xi {k} {expr {$::xb + 2.0 + 3.2 * (6 - $k)}}
proc trunk {k} {expr {[xi $k] + 1.855}}
# The bias resistors: RP_k and RN_k 1.35 um apart over inverter 2k (bb_k), their feet on
# Metal2 from bb_k's column, their heads on the bit's np and nn tracks, which end here. (In a
# first draw a pair in every unit, 254 in all: Magic extracted each body as a floating net,
# 5735 capacitors, and the VCO bench cost 971 CPU-s at tt, not 176.)
set yr 8.8
proc xres {pn k} {expr {[xi $k] + ($pn eq "p" ? -0.45 : 0.9)}}
for {set c 0} {$c < $C} {incr c} {
    for {set r 0} {$r < $R} {incr r} {
        set x [expr {$c * $U}]; set y [yc $r]
        set k [bit $c $r]
        if {$k < 0} {
            foreach dy {-2.4 2.4} {rect metal1 $x [expr {$y + $dy - 0.2}] [expr {$x + $U}] [expr {$y + $dy + 0.2}]}
            set cf [list [expr {$x + $xc}] $y]
            continue
        }
        place bank_unit u${c}_$r $x $y
        set i [ti $k $r]
        foreach {dx dy} [list $xc [expr {6.6 + 0.6*$i}]  $xc [expr {-6.6 - 0.6*$i}] \
                              [expr {$xc - 1.25}] [expr {-0.6 - 0.52*$i}]  [expr {$xc + 1.25}] [expr {0.6 + 0.52*$i}]] {
            sq via2 [expr {$x + $dx}] [expr {$y + $dy}] 0.2
        }
    }
}
# np_k and nn_k: Metal3 tracks from the bit's last unit to its resistor; b6's two rows meet on
# its lanes.
set lanes {}
for {set r 0} {$r < $R} {incr r} {
    for {set c 0} {$c < $C} {incr c} {
        set k [bit $c $r]
        if {$k < 0 || ($c + 1 < $C && [bit [expr {$c + 1}] $r] == $k)} continue
        set i [ti $k $r]
        foreach {pn s} {p -1 n 1} {
            set y [expr {[yc $r] + $s*(0.6 + 0.52*$i)}]
            set xl [xres $pn $k]
            rect metal3 [expr {$xl - 0.2}] [expr {$y - 0.15}] [expr {$c * $U + $xc + 1.25*$s + 0.2}] [expr {$y + 0.15}]
            sq [expr {$k < 5 ? "via2" : "via3"}] $xl $y 0.2
            dict lappend lanes $pn$k $y
        }
    }
}
# The resistors, their feet to bb_k (static, so its wiring may be long), their heads to np_k and
# nn_k. Row 3's bits (b0..b4) hang from their tracks, with no lane: np0 carries 7.8 fF of wiring
# (3.9 fF in the first draw, 15.7 fF with a 33 um Metal4 lane to heads at y 41; the rest is its
# track 0.52 um from np1's; signoff extract, 22 Dec). b5 and b6, with 32 and 64 units, stand on
# the inverters' bar and reach their rows by Metal4 lanes.
for {set k 0} {$k < 7} {incr k} {
    set x [xi $k]
    set tops {}
    foreach pn {p n} {
        set xl [xres $pn $k]
        if {$k < 5} {
            set yt [dict get $lanes $pn$k]
            sq metal2 $xl $yt 0.5
            sq via1 $xl $yt 0.26
        } else {
            set yt [expr {$yr + 32.28}]
            vstack $xl $yt 1 4
            set ys [concat $yt [dict get $lanes $pn$k]]
            rect metal4 [expr {$xl - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$xl + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
        }
        set yf [expr {$yt - 32.56}]
        place rbias R[string toupper $pn]$k [expr {$xl - 0.25}] [expr {$yt - 32.28}]
        sq via1 $xl $yf 0.26
        rect metal2 [expr {min($xl, $x + 0.255) - 0.2}] [expr {$yf - 0.2}] [expr {max($xl, $x + 0.255) + 0.2}] [expr {$yf + 0.2}]
        lappend tops $yf
    }
    rect metal2 [expr {$x + 0.105}] 7.0 [expr {$x + 0.405}] [expr {[tcl::mathfunc::max {*}$tops] + 0.2}]
}
# g_k: in the band above and the band below each row of the bit a Metal3 track from the trunk to
# past outn's bus (which then crosses what outp's crosses); per bit a Metal2 trunk from its
# inverter up to its top track.
for {set k 0} {$k < 7} {incr k} {
    set xt [trunk $k]
    set top 0
    for {set r 0} {$r < $R} {incr r} {
        set on 0
        for {set c 0} {$c < $C} {incr c} {if {[bit $c $r] == $k} {set on 1}}
        if {!$on} continue
        set i [ti $k $r]
        foreach s {1 -1} {
            set y [expr {[yc $r] + $s*(6.6 + 0.6*$i)}]
            rect metal3 [expr {$xt - 0.15}] [expr {$y - 0.15}] [expr {$xa + 3.5}] [expr {$y + 0.15}]
            sq via2 $xt $y 0.2
            set top [expr {max($top, $y)}]
        }
    }
    rect metal2 [expr {$xt - 0.15}] [expr {$yb + 1.2}] [expr {$xt + 0.15}] [expr {$top + 0.15}]
}
# outp and outn: per row a TopMetal1 strap over the CP line and one over the CN line, tw wide (the
# rule's minimum: 2 um straps gave 2.8 fF more a side, signoff extract, 22 Dec); outp's join a bus
# at the left (centre x -2), outn's one at the right (xa + 2), all turned by 180 degrees about the
# array's centre (xa/2, ym) onto each other.
set tw 1.64; set h [expr {$tw / 2.0}]
for {set r 0} {$r < $R} {incr r} {
    set y [yc $r]
    rect metal6 [expr {-2.0 - $h}] [expr {$y + 4.5 - $h}] [expr {$xa - 1.0}] [expr {$y + 4.5 + $h}]
    rect metal6 1.0 [expr {$y - 4.5 - $h}] [expr {$xa + 2.0 + $h}] [expr {$y - 4.5 + $h}]
}
set ym [expr {([yc 0] + [yc [expr {$R - 1}]]) / 2.0}]
rect metal6 [expr {-2.0 - $h}] [expr {[yc 0] + 4.5 - $h}] [expr {-2.0 + $h}] [expr {[yc [expr {$R - 1}]] + 4.5 + $h}]
rect metal6 [expr {$xa + 2.0 - $h}] [expr {[yc 0] - 4.5 - $h}] [expr {$xa + 2.0 + $h}] [expr {[yc [expr {$R - 1}]] - 4.5 + $h}]
pin outp 0 metal6 [expr {-2.0 - $h}] [expr {$ym - 5.0}] [expr {-2.0 + $h}] [expr {$ym + 5.0}]
pin outn 1 metal6 [expr {$xa + 2.0 - $h}] [expr {$ym - 5.0}] [expr {$xa + 2.0 + $h}] [expr {$ym + 5.0}]
# CF: the 4u fixed MIM in the slot (0, 3) next to outp's bus, 1.1 um left so that its 5.2 um plate
# clears the next unit's, under the outp strap; its bottom plate by a Metal5 tab and TopVia1 on the
# outn strap below.
lassign $cf xf yf
set xf [expr {$xf - 1.1}]
dev CF sg13g2::cap_cmim $xf [expr {$yf + 4.5}] w 4.0 l 4.0
rect metal5 [expr {$xf + 0.6}] [expr {$yf - 5.0}] [expr {$xf + 2.2}] [expr {$yf + 2.0}]
sq via5 [expr {$xf + 1.4}] [expr {$yf - 4.5}] 0.62
# its TopMetal1 pad (3.6 um) filled over to outp's bus, 0.18 um off (TM1.b's notch)
rect metal6 [expr {-2.0 - $h}] [expr {$yf + 2.7}] [expr {$xf - 1.7}] [expr {$yf + 6.3}]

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
    set x [expr {[xi [expr {$i / 2}]] + 1.6*($i % 2)}]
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
