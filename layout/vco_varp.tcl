# vco_varp: the VCO's proportional varactor set (xschem/vco_varp.sch), drawn as two mirror-image
# halves about x = 0: the P half (outp, gP, mP) at x < 0 and the N half (outn, gN, mN) at x > 0.
# From the top: the coupling MIMs (top plates = outp/outn on TopMetal1); under them a row with the
# varactor next to the axis, its series rppd and the bypass PMOS; under the row the rhigh
# serpentine; at the bottom the shared bypass inverter, the buses and the pins. Units: um.
source $::env(THULC8_LAYOUT_DIR)/common.tcl

# A device from the kit's Magic generator, its origin (centre) at (x, y) turned by orient.
proc dev {gen name x y orient args} {
    box 0 0 0 0
    magic::gencell sg13g2::$gen $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    place $def $name $x $y $orient
}

# Vias of the given types stacked on one rectangle, each metal around them 0.05 larger.
proc via {types x1 y1 x2 y2} {
    set metal {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
    foreach t $types {
        foreach m [dict get $metal $t] {
            rect $m [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
        }
    }
    foreach t $types { rect $t $x1 $y1 $x2 $y2 }
}

# rhigh 0.5u: 52 segments of 52.03 um, 51 bends (the model's leff = 52*l + 51*0.677 um =
# 2740.1 um, as the unfolded 2740 um); rppd 0.5u x 9u straight. The kit's PCells carry EXTBlock.
kit_pcells {{varp_rhigh rhigh w=0.5u,l=52.03u,b=51} {varp_rppd rppd w=0.5u,l=9u,b=0}}

# A substrate tap (ptap) or n-well tap (ntap): diffusion, contacts 0.12 inside, Metal1 0.05 inside.
proc tap {diff cont x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    rect $cont [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
}

# A ptap ring (vss) 0.5 um wide on the outline x1 y1 x2 y2.
proc ring {x1 y1 x2 y2} {
    tap psd psc $x1 $y1 $x2 [expr {$y1 + 0.5}]
    tap psd psc $x1 [expr {$y2 - 0.5}] $x2 $y2
    tap psd psc $x1 $y1 [expr {$x1 + 0.5}] $y2
    tap psd psc [expr {$x2 - 0.5}] $y1 $x2 $y2
}

# ---- the P half (x < 0); the N half is the same cell mirrored ----
load varp_half

# Coupling MIM, 4 x 26u x 26u in a 2x2 array (the generator's limit is 30 um a side): plates
# joined by the generator's tabs; Metal5 (bottom plate, gP) spans x -57..-2, y 47.6..102.6.
dev cap_cmim CC -29.5 75.1 0 w 26 l 26 nx 2 ny 2
rect metal5 -30.0 60.7 -29.0 61.7                   ;# bottom plates of the two columns joined
rect metal5 -30.0 88.5 -29.0 89.5
rect metal6 -44.22 102.8 -42.58 103.5               ;# top plates' tabs up to the outp bar, which
                                                    ;# keeps 1.64 um from the plates (TM1.b)
rect metal6 -16.42 102.8 -14.78 103.5

# Varactor, 13 fingers of 2u/0.3u next to the axis, so that the RF current of the two halves
# meets on a short vp bar; gates contacted at both ends, a ptap ring (vss) round it.
dev sg13_lv_nmos MV -7.2 44.2 0 w 2 l 0.3 nf 13 guard 1
rect metal2 -13.5 45.275 -3.02 45.565               ;# gate bars (gP) on the 13 top and
rect metal2 -13.5 42.835 -3.02 43.125               ;# 13 bottom gate pads, joined at x -13.35
rect metal2 -13.5 42.835 -13.2 45.565
rect metal2 -7.7 45.565 -6.7 47.7                   ;# gP riser to the MIM's bottom plate
via {via2 via3 via4} -7.6 46.9 -6.8 47.5
rect metal5 -7.7 46.8 -6.7 47.7
for {set k 0} {$k < 14} {incr k} {                  ;# source/drain stripes to the vp bar (Metal3)
    set x [expr {-11.72 + 0.68 * $k}]
    via via2 $x 43.6 [expr {$x + 0.2}] 44.8
    rect metal3 [expr {$x - 0.05}] 41.6 [expr {$x + 0.25}] 44.85
}
rect metal3 -11.77 41.6 0 42.1                      ;# vp bar, meets the N half's on the axis

# Series rppd, horizontal beside the varactor: head A (x -13.3) on the gate bars, head B (mP).
place varp_rppd RSP -13.6 45.17 270
via via1 -13.42 45.32 -13.22 45.52
via via1 -22.98 45.32 -22.78 45.52
rect metal2 -53.16 45.27 -22.73 45.57               ;# mP: rppd head B to the bypass drain

# rhigh serpentine under the row, segments horizontal; its ends at the outer side:
# top end (x -56.1, y 39.75) mP, bottom end (x -56.2, y 5.07) vbv.
place varp_rhigh RBP -55.8 40.0 90

# Bypass PMOS 4u/0.5u at the row's outer end next to the rhigh's mP end (mirrored: drain at
# x -53.06 faces the row, source at -53.94 the outer vbv line); a ptap ring round its well.
dev sg13_lv_pmos MBP -53.5 44.9 h w 4 l 0.5 nf 1 guard 1
ring -55.8 40.95 -51.2 48.85
rect metal1 -54.53 43.0 -53.79 46.8                 ;# source tied to its n-well ring (vbv)
rect metal2 -51.8 39.5 -51.5 45.57                  ;# drain (mP) round the well to the rhigh
rect metal2 -56.25 39.5 -51.5 40.0
rect metal1 -56.3 39.45 -55.9 40.05
via via1 -56.2 39.6 -56.0 39.9
rect metal2 -53.64 42.1 -53.36 42.825               ;# bottom gate pad to the minimum area
rect metal2 -57.8 43.6 -53.84 44.2                  ;# source to the vbv line
rect metal2 -53.64 46.975 -53.36 48.0               ;# gate up to the bypn line
rect metal2 -57.8 47.6 -53.36 48.0
via via2 -57.7 47.65 -57.4 47.95

# Outer lines down to the bottom buses: vbv on Metal2, bypn on Metal3 above it.
rect metal2 -57.8 0.3 -57.3 44.2
rect metal3 -57.8 3.6 -57.3 48.0
rect metal1 -57.8 4.84 -56.11 5.3                   ;# rhigh's vbv end to the vbv line
via via1 -57.7 4.97 -57.4 5.17
via via2 -57.7 0.4 -57.4 0.8
rect metal3 -57.8 0.3 0 0.9                         ;# vbv bus
rect metal3 -57.8 3.6 0 4.1                         ;# bypn bus

# ---- the top cell ----
load vco_varp
place varp_half P 0 0
place varp_half N 0 0 h

# Bypass inverter on the axis (shared): MIP 0.5u/0.5u at x -1.6 (mirrored: drain on the axis
# side), MIN 0.5u/0.5u at x 1.6; drains (bypn) joined on Metal2, gates (byp) on Metal1.
dev sg13_lv_pmos MIP -1.6 2.3 h w 0.5 l 0.5 nf 1 guard 0
dev sg13_lv_nmos MIN 1.6 2.3 0 w 0.5 l 0.5 nf 1 guard 0
rect metal2 -1.26 2.15 1.26 2.45                    ;# bypn: drains
rect metal2 -0.2 2.15 0.2 4.1                       ;# up to the bypn bus
via via2 -0.1 3.7 0.1 3.95
foreach x {-1.74 1.46} {                            ;# gate pads covered to the minimum area
    rect metal2 $x 2.625 [expr {$x + 0.28}] 3.15
    rect metal2 $x 1.45 [expr {$x + 0.28}] 1.975
}
rect metal1 -1.815 1.725 1.815 1.935                ;# byp: gates
rect metal1 -0.3 1.5 0.3 1.935
via via1 -0.1 1.6 0.1 1.8
rect metal2 -2.44 0.3 -2.04 2.52                    ;# MIP source down to the vbv bus
via via2 -2.34 0.4 -2.14 0.8
rect metal2 1.94 2.08 2.44 2.52                     ;# MIN source pad
# MIP's n-well tap (vbv) and MIN's substrate tap (vss), each tied to its source.
rect nwell -4.0 1.6 -0.7 3.0
tap nsd nsc -3.5 1.95 -2.8 2.65
rect metal1 -3.45 2.12 -1.89 2.48
tap psd psc 2.8 1.95 3.5 2.65
rect metal1 1.89 2.12 3.45 2.48
rect metal1 2.9 -0.9 3.4 2.6                        ;# to the vss ring
ring -4.9 0.7 4.9 3.9                               ;# ptap ring round the inverter

# vp from the bar down the axis on Metal4 to its pin.
via via3 -0.3 41.65 0.3 42.05
rect metal4 -0.4 0 0.4 42.1

# Substrate ring (ptap, vss) round the cell, 0.5 um wide.
ring -58.9 -1.1 58.9 106.8

# Ports, in the .subckt order: outp outn vp vbv byp vss.
pin outp 0 metal6 -57.0 103.45 -2.0 105.45
pin outn 1 metal6 2.0 103.45 57.0 105.45
pin vp 2 metal4 -0.4 0 0.4 0.8
pin vbv 3 metal3 -5.0 0.3 -4.0 0.9
pin byp 4 metal2 -0.2 0 0.2 1.85
pin vss 5 metal1 -1.0 -1.05 1.0 -0.55
finish vco_varp
