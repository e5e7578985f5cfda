* vco.sp: the LC VCO of thulc8, hand-written above its leaf cells (xschem/vco_*.sch).
* Ports the area-efficient LC VCO paper's topology (its Fig. 8): NMOS cross-coupled pair, 7-bit
* binary switched-capacitor bank, separate proportional and integral varactor sets, and a tail
* coil tuned to 2*f0 by its own 5-bit bank; below the tail coil a 5 mA current source with a
* capacitor that shorts its 2*f0 noise (design review DR-3).
* f rises with vp and vi; bank bit = 1 switches its capacitor in (code 127 lowest frequency);
* tail bit = 1 adds capacitance. Codes arrive at 0 / vdda levels and are re-buffered on vddv.
* byp: the sequencer's start-up bypass (vdda level while closed) across the varactors' gate-bias
* resistors and the tail mirror's gate filter (architecture: vco_tailsrc, vco_varp, vco_vari).
.subckt vco outp outn vp vi vbv b6 b5 b4 b3 b2 b1 b0 t4 t3 t2 t1 t0 ib byp vddv vss
* main coil: outp-outn, centre tap to vddv (the outputs sit at vddv)
xlm outp outn vddv coil_main
* negative-gm pair, its sources on the tail node
xpair outp outn tail vss vco_pair
* tail filter: coil from the source's x to the tail, tuned to 2*f0 by the tail bank
xlt x tail coil_tail
xtb tail t4 t3 t2 t1 t0 vddv vss vco_tailbank
* 5 mA tail source (x100 of ib = 50 uA) with its noise-shorting capacitor at x and the RC on its
* mirror gate (R3-8), bypassed while byp is high
xts x ib byp vss vco_tailsrc
* coarse tuning: 7-bit switched-capacitor bank
xbank outp outn b6 b5 b4 b3 b2 b1 b0 vddv vss vco_bank
* fine tuning: proportional (vp) and integral (vi) varactor sets, gates biased at vbv through
* several MOhm (R3-7), bypassed while byp is high so that they settle at start-up (R3-14)
xvp outp outn vp vbv byp vss vco_varp
xvi outp outn vi vbv byp vss vco_vari
* wiring that no drawn cell holds: outp and outn from the drawn core to the main coil, the
* divider's first stage and the output buffer, ~100 um a side of top metal at ~0.1 fF/um (the
* kit's wire load, which follows the cap corner); the core's own wiring is in its extraction
xwp outp vss cparasitic C=10f
xwn outn vss cparasitic C=10f
.ends vco
