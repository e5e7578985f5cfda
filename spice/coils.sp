* coils.sp: pi models of the VCO's two coils (hand-written, never drawn; kit notes: a coil stays a
* pi model outside any drawn cell). Q = 10 as the specification fixes it, below the 16.5 of the
* area-efficient LC VCO paper's coil (section II-A), so the first cut carries the extra loss.

* coil_main a b ct: the main tank coil, 0.45 nH differential with a centre tap.
*   L: 0.45 nH, smaller than the area-efficient LC VCO paper's three-turn spiral (557 pH at 8 GHz,
*      section II-A) and the plan's 0.55 nH: the drawn core's extracted wiring adds ~20 % to the
*      tank's capacitance, which moved the band from 7.17-9.15 GHz (schematic, 0.55 nH) to
*      6.73-8.04 GHz at tt (extracted core, 0.55 nH; `signoff sim signoff/thulc8_vco.toml vco`,
*      22 Dec 20:26 UTC), below f_high's 8.16 GHz. 0.45 nH scales f by about 1.1 and puts 8 GHz
*      back near the band's middle. Each half a-ct and ct-b is 0.225 nH (mutual coupling lumped in).
*   R: Q = w L / R at 8 GHz: R = 2*pi*8e9 * 0.45e-9 / 10 = 2.26 ohm differential, 1.13 ohm a half.
*   C: the 0.55 nH coil's winding capacitance is kept (its self-resonance near 25 GHz, section
*      II-A: 73.7 fF differential, 147 fF from each end to the centre tap, the AC ground at vddv);
*      a smaller coil has no more, so the self-resonance rises to ~27.6 GHz. These shunt elements
*      are lossless (substrate loss is lumped into R, which then sets Q = 10 at 8 GHz).
.subckt coil_main a b ct
L1 a m1 0.225n
R1 m1 ct 1.13
L2 ct m2 0.225n
R2 m2 b 1.13
C1 a ct 147f
C2 b ct 147f
.ends coil_main

* coil_tail a b: the tail filter coil, resonated at 2*f0 (~16 GHz) by the tail node's capacitance
* and the tail bank (the paper's section II-D; runs from the tail source's x to the pair's tail).
*   L: 0.165 nH: the pair's sources tie the tail to the main tank's common mode (gates and drains
*      move together there), which adds several hundred fF; with the pair itself in
*      bench/decks/vco_tailres.sp, 0.35 nH resonated at 12.4-13.0 GHz at tt, below every 2*f0.
*      0.165 nH with the tail bank's 3.7u units spans 14.1-18.8 / 13.8-18.9 / 14.6-18.9 GHz
*      (tt / slow / fast), every band's 2*f0 inside with margin at both ends.
*   R: Q = w L / R at 16 GHz: R = 2*pi*16e9 * 0.165e-9 / 10 = 1.66 ohm (a low Q gives the broad
*      filtering the paper asks of it).
*   C: the 0.35 nH coil's 20 fF across it is kept (a smaller coil has no more): self-resonance
*      near 90 GHz, far above 2*f0 (the model has no ground port, so the winding capacitance goes a-b).
.subckt coil_tail a b
L1 a m1 0.165n
R1 m1 b 1.66
C1 a b 20f
.ends coil_tail
