# vco_vari: the VCO's integral varactor set (xschem/vco_vari.sch), drawn as two mirror-image
# halves about the axis x = 0: the P half (outp, gP, mP) at x < 0, the N half (outn, gN, mN) at
# x > 0. Origin: the centre line of the device row. From the bottom up: the two bias resistors
# (rhigh serpentines) with the vbv bus on their terminals; the device row (bypass PMOS and the
# inverter on the axis, rppd, varactors) in one substrate guard ring; the coupling MIMs on top,
# their bottom plates (Metal5) on the varactor gates. Metal use: M1 and M2 local, M3 vbv, M4 vi,
# M5 gP/gN, TopMetal1 outp/outn.
source $::env(THULC8_LAYOUT_DIR)/common.tcl

# Kit PCells: a 32 um MIM (four make each 64 um coupling capacitor: Magic's generator stops at
# 30 um), the 9 um rppd, and the 3.72 mm rhigh as 96 stripes of 38.08 um (b = 95: both ends on
# one side, beside the bypass switch).
kit_pcells {{ccap cmim w=32u,l=32u} {rser rppd w=0.5u,l=9u,b=0} {rbias rhigh w=0.5u,l=38.08u,b=95}}
gds readonly false
load vco_vari

# The half being drawn: s = -1 for P (mirrored), +1 for N. R paints a mirrored rectangle.
proc R {layer x1 y1 x2 y2} {
    set a [expr {$::s * $x1}]; set b [expr {$::s * $x2}]
    rect $layer [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
}
# A via stack from metal LO up to metal HI on the area given, each metal 0.06 um beyond it.
proc V {x1 y1 x2 y2 lo hi} {
    for {set m $lo} {$m <= $hi} {incr m} {
        R m$m [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    }
    for {set m $lo} {$m < $hi} {incr m} { R via$m $x1 $y1 $x2 $y2 }
}
# A kit transistor from Magic's generator with its origin at (x, y) (mirrored), FLIPS applied.
proc dev {kind name x y flips args} {
    box 0 0 0 0
    magic::gencell sg13g2::$kind $name {*}$args
    select cell $name
    foreach f $flips { $f }
    lassign [box values] x1 y1 x2 y2
    move to [expr {$::s * $x + ($x1 - $x2) / 2}]um [expr {$y + ($y1 - $y2) / 2}]um
}

# --- On the axis, drawn once (s = 1) -------------------------------------------------------------
set s 1
# Inverter for the bypass gates (bypn), on the axis since it serves both halves: MIP over MIN,
# one poly gate (byp) crossing the NWell edge; minimum-area devices (static, two small gates).
dev sg13_lv_pmos MIP 0 0.9 {} w 0.5 l 0.5 nf 1 guard 0 topc 0 botc 0 viagate 0
dev sg13_lv_nmos MIN 0 -0.5 {} w 0.5 l 0.5 nf 1 guard 0 topc 0 botc 1 viagate 0
R poly -0.25 0 0.25 0.5
# NWell (vbv) over MIP and both bypass PMOS, tied by an ntap row along its top.
R nwell -3.14 0.34 3.14 3.4
R nsc -2.9 2.8 2.9 3.16
# Drains of MIP and MIN (M2) up to the bypn bar (M1) on the bypass gates' top contacts.
R m2 -0.54 -0.625 -0.34 2.2
V -0.54 2.19 -0.34 2.39 1 2
R m1 -2.43 2.14 2.43 2.44
# vbv: MIP's source, both bypass sources and the ntap (M3 bar), down the axis to the vbv bus.
V 0.34 0.8 0.54 1.0 2 3
R m2 0.28 0.6 0.6 1.2
R m3 -1.92 0.7 1.92 1.1
R m3 -0.3 -4.3 0.3 1.1
# MIN's source to the ring (vss); byp from MIN's gate contact down across the ring (M2).
R m2 0.34 -2.9 0.54 -0.3
V 0.34 -2.92 0.54 -2.72 1 2
R m1 -0.31 -1.42 0.23 -0.8
V -0.25 -1.32 -0.05 -1.12 1 2
R m2 -0.31 -3.6 0.01 -1.1
# Substrate guard ring (ptap, vss) round every transistor and the rppd.
R psc -31.6 -3.0 31.6 -2.64
R psc -31.6 3.8 31.6 4.16
R psc -31.6 -3.0 -31.24 4.16
R psc 31.24 -3.0 31.6 4.16
# vi bus (M4) across both varactors; vbv bus (M3) along the rhigh terminals.
R m4 -30.1 -0.76 30.1 -0.04
R m3 -68.74 -4.3 68.74 -3.7
# Ports: vi, vbv, byp, vss on the axis.
pin vi 2 m4 -0.5 -0.76 0.5 -0.04
pin vbv 3 m3 -0.3 -4.3 0.3 -3.7
pin byp 4 m2 -0.31 -3.6 0.01 -3.2
pin vss 5 m1 -1.2 -3.4 -0.6 -2.64

# --- One half (P: s = -1, N: s = +1) ------------------------------------------------------------
foreach {s side out} {-1 P outp 1 N outn} {
    set flip [expr {$s > 0 ? "sideways" : ""}]
    # Bypass PMOS 4u/0.5u beside the rhigh's inner end, so that m stays a few um long; source
    # (vbv) on the inner side, drain (m) outer; in the shared NWell.
    dev sg13_lv_pmos MB$side 2.2 0 $flip w 4 l 0.5 nf 1 guard 0 viagate 0
    V 1.66 0.8 1.86 1.0 2 3
    V 1.66 2.88 1.86 3.08 1 3
    R m2 1.5 2.82 2.02 3.14
    # (the bottom gate contact is widened to Metal1's minimum area, M1.d)
    R m1 1.97 -2.44 2.43 -2.14
    R m3 1.6 0.7 1.92 3.14
    # Series rppd (gate to m), lengthwise between the bypass PMOS and the varactor.
    place rser RS$side [expr {$s > 0 ? 4.8 : -13.8}] 2.1 90
    # m: bypass drain, rppd inner end, rhigh inner end (M2 across the ring).
    R m2 2.54 1.5 4.67 2.01
    V 4.41 1.75 4.61 1.95 1 2
    R m2 3.6 -4.16 4.1 2.01
    V 3.65 -4.1 4.05 -3.9 1 2
    # Gate bias rhigh under the row, terminals up; outer end on the vbv bus.
    place rbias RB$side [expr {$s * 3.6}] -4.3 [expr {$s > 0 ? "v" : "180"}]
    V 68.25 -4.1 68.65 -3.9 1 3
    # Varactor: 22 fingers of 2u/0.3u in one row right under the MIM plate (gate wire ~3 um),
    # gates contacted on top (M1 bar), sources and drains (all vi) on M2 strips, each via M3
    # to the vi bus (M4).
    dev sg13_lv_nmos MV$side 22.5 0 {} w 2 l 0.3 nf 22 guard 0 topc 1 botc 0 conn_gates 1 viagate 0
    for {set k 0} {$k <= 22} {incr k} {
        set x [expr {14.92 + 0.68 * $k}]
        V $x -0.7 [expr {$x + 0.2}] -0.1 2 3
    }
    R m3 14.86 -0.76 30.12 -0.04
    R via3 15.0 -0.6 30.0 -0.2
    # Gate bar widened and stacked up to Metal5 (the MIM bottom plates); rppd's gate end on it.
    R m1 15.02 1.045 29.98 2.3
    V 15.1 1.5 29.9 2.2 1 5
    R m1 14.0 1.62 15.1 2.08
    R m5 15.04 1.44 29.96 5.0
    # Coupling capacitor: four 32 um MIMs (2 x 2) sharing one Metal5 plate (gate) and one
    # TopMetal1 plate (outp/outn, labelled).
    foreach {i j} {0 0 1 0 0 1 1 1} {
        set x [expr {1.5 + 32.6 * $i}]
        place ccap CC$side$i$j [expr {$s > 0 ? $x : -$x - 32}] [expr {5.4 + 32.6 * $j}]
    }
    pin $out [expr {$s > 0}] metal6 [expr {$s > 0 ? 1.75 : -65.85}] 5.65 [expr {$s > 0 ? 65.85 : -1.75}] 69.75
}

finish vco_vari
