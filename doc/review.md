# Review table

One line for each finding of the design review of the architecture (DR-1 to DR-11), and for
each case of the second review of the plan (R2-1 to R2-3): the test or run that shows it, its
result with the run that made it, or `pending` with what brings it. Runs named `blocks` and
`loop` are the benches of `signoff run signoff/thulc8.toml`; block figures at one corner come
from `make blocks CORNER=...` (the same command). Where a row of the project's own configuration
judges a finding, its name is given.

## The design review (first draft of the plan)

| id | finding | test or run | result |
|---|---|---|---|
| DR-1 | the logic clock came from vddd, which the logic enables | `bench/decks/dr1_clk.sp`: refbuf_a and tspc_div2 on vdda with vddd = 0 V (row `dr1_clk_from_vdda`); the logic bench from all rails off | clk at 125 MHz from a 250 MHz reference at tt, slow and fast (`python3 bench/io_blocks.py` at each corner; and the CI run of commit 0cd4372). Logic bench: pending (the logic is not built) |
| DR-2 | rails and references could not settle in 2 µs | vrefs with `fast` pulsed (`bench/decks/vrefs_settle.sp`); a transistor cold-start bench at every corner; the lock model with the measured times | vref within 1 % and vmid within 5 mV in 0.49 / 0.64 / 0.37 µs at tt / slow / fast (`python3 bench/supply.py`, with vref buffered). The whole cold-start bench and the lock model: pending |
| DR-3 | a pair with no current source burns and overstresses | VCO bench prints core current, swing and peak \|V_GS\|, \|V_GD\| of pair, bank switches and varactors at every corner (rows `dr3_*`) | core current 5.56 / 5.36 / 5.73 mA, single-ended swing at most 0.53 / 0.51 / 0.54 V (≤ 0.6 V), peak \|V_GS\| / \|V_GD\|: pair 1.11 / 1.06 V, bank switches 1.31 / 1.31 V, varactors 1.04 V at tt (no more than 1.12 V on the pair at fast), all ≤ 1.65 V (`python3 bench/vco.py` at tt / slow / fast). Open: the start-up margin gm·Rp/2 is 1.93 at tt and 1.53 at slow against 2.5 (pending) |
| DR-4 | loop constants inconsistent; pump current followed the wrong resistor | the model's sweep of bandwidth and peaking over vi in every band; benches print K_p·I_p·R_p and K_i(vi) per corner | pump currents are vref/R with R of rppd in bias_cgm, Rp of rppd in cp_p; K_p, K_i(vi) printed by the VCO bench (: K_p +392 / +400 / +416 MHz/V; K_i mean +542 / +527 / +555 MHz/V, 574 at low vi and 279 at high vi at tt (a ratio of 2.8, pending against ≤ 1.5); I_p·R_p 1.86 V at tt with an ideal bias sink (`python3 bench/pump.py`)). The model sweep: pending (the model) |
| DR-5 | the band search used up the integral range | logic bench with real-number models at every corner: search and lock at 245, 250, 255 MHz, then -40 → 125 → -40 °C | pending (the logic and the real-number models) |
| DR-6 | supply paths into tuning and pump offset left out | vmid/vbv rejection of vdda; VCO frequency per volt of vdda with vrefs and bias in place; pfdcp offset per volt of vdda; `make sweep-supply` | vmid and vbv rejection worst over 1 to 50 MHz 51.8 / 52.7 / 49.6 dB (vmid) and 49.3 / 49.9 / 46.1 dB (vbv) at tt / slow / fast (vrefs block bench, ≥ 43 dB needed). VCO per volt of vdda through the whole supply, pfdcp offset, sweep-supply: pending |
| DR-7 | the sampling edge followed vddv one for one | outbuf and sampler bench: edge shift per volt at 1, 10, 50 MHz | outbuf is AC-coupled, its gates biased at vref: edge shift per mV of vddv : 3.84 / 5.98 / 2.56 fs/mV static and 4.92 / 6.77 / 3.71 fs/mV for a 50 MHz tone at tt / slow / fast (`python3 bench/io_blocks.py`) (io block bench). Per volt of vdda through ldo_v: pending (sweep-supply) |
| DR-8 | varactor polarity contradicted the coverage rows; loop sign undefined | VCO bench prints K_p and K_i with their sign (rows `dr8_kp_sign`, `dr8_ki_sign`); the transistor loop locks | K_p +392 / +400 / +416 MHz/V and K_i +542 / +527 / +555 MHz/V at tt / slow / fast (`python3 bench/vco.py`); the whole transistor loop locks at tt and fast with UP raising both (settled_phase_ps 33.4 and 16.7 ps in the CI run of commit 0cd4372); at slow it does not run (the divider, DR-10) |
| DR-9 | the integral pump lost headroom at vi = 0.9 V at slow | pfdcp at vi = 0.3, 0.6, 0.9 V at every corner, 20 mismatch samples | the pump block bench without mismatch: cp_i UP/DN mismatch 0.34 / 2.40 / 0.15 % at tt / slow / fast (`python3 bench/pump.py`). The pfdcp bench with mismatch: pending |
| DR-10 | loss of lock and analog faults not handled; divider speed not budgeted | logic bench cases (tap absent, tap at half rate, 1 ns reference step, vddd lost); divider bench prints its highest frequency per corner against the VCO's | (`python3 bench/io_blocks.py` at each corner; and the CI run of commit 0cd4372)0. The logic cases: pending |
| DR-11 | the bank's range left ≤ 0.8 % at the ends | f_low, f_high at every corner (rows f_low, f_high; `dr11_bank_low`, `dr11_bank_high` at tt), then on the extracted layout | (`python3 bench/io_blocks.py` at each corner; and the CI run of commit 0cd4372)1. Extracted layout: pending |

## The second review of the plan (R2, from the issue "Cases from a second review of the plan")

Each case below was run on the block it names; the results say whether it held for the plan.

| id | case, in brief | what was done | test or run | result |
|---|---|---|---|---|
| R2-1 | the pumps had no en_cp port, so the proportional loop locked by itself during the band search and every band within about ±1.5 % read as right | both pumps take `en` (en_cp): cp_p steers its current to a dump and vp settles to vmid through Rp; cp_i parks its currents and vi holds | `bench/decks/cp_off.sp` (rows `search_cp_p_off`, `search_cp_i_off`); on transistors, the whole loop's frequency with en_cp low and hold_vi high does not depend on the reference | held for the plan; fixed. with en_cp low and UP held on, |vp - vmid| after 200 ns is below 0.01 mV and vi drifts below 0.012 mV at every corner (`python3 bench/pump.py`). The whole-loop check with the reference present: pending |
| R2-2 | centring to 0.45 to 0.75 V left 0.75 % of tuning, not 1 %, for drift from -40 to 125 °C | viwin's thresholds moved to 0.5 and 0.7 V (from a divider of vddd) | `bench/decks/viwin.sp` (rows `viwin_lo`, `viwin_hi`); the measured drift from -40 to 125 °C against the span left at either threshold, at every corner | held for the plan; thresholds fixed: lo at 0.498 / 0.497 / 0.498 V and hi at 0.702 / 0.702 / 0.701 V at tt / slow / fast (`python3 bench/pump.py`). The drift requirement: pending (the VCO's drift over temperature comes with the model) |
| R2-3 | bank and tail codes driven from the logic on vdda carry its ripple onto the switch gates, outside the jitter budget | vco_bank and vco_tailbank re-buffer every code bit with inverters on vddv | the code lines' remaining sensitivity to vdda in the sij bench and model | held for the plan; re-buffered (built in both cells). The sensitivity figure: pending (sij model) |
