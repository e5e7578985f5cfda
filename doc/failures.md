# Design failures

Each failure met while building thulc8: what failed, its cause, its fix. Grouped by block; the
newest at the end of each group.

## VCO (vco_pair, vco_tailsrc, vco_tailbank, vco_bank, vco_varp, vco_vari, coils)

- **First cut oscillated at 10.4 to 13.2 GHz.** Cause: too little tank capacitance for the
  0.55 nH main coil. Fix: larger varactors and bank unit, and a fixed MIM across the tank.
- **Tail source in triode** (x at 0.22 to 0.27 V, 4.4 mA instead of 5 mA). Cause: the V_GS of a
  32 um pair with body effect left no headroom. Fix: 96 um pair (x near 0.4 V), 4u/0.4u mirror units.
- **Low tank Rp; swing only 0.17 V at code 127.** Cause: the off bank units' 22 kOhm bias
  resistors, and varactor loss. Fix: bias resistors four times larger, and a wider pair.
- **Tail node could not reach 2·f0** (11.2 to 11.5 GHz at best with the 0.8 nH starting coil).
  Cause: about 240 fF on the tail node, mostly the pair's sources; 1 um tail switches were too
  resistive to tune it. Fix: a 0.35 nH tail coil and 2.3 um MIM / 6 um switch units.
- **Tail resonance read as about 11.7 GHz at high codes.** Cause: the peak search locked onto
  the main tank's common-mode resonance. Fix: take the global maximum over 12.5 to 24 GHz.
- **A least-squares bit-weight fit was off binary** (w1/w0 = 1.56, 0.78 % carry error). Cause:
  bank steps do not superpose: the swing and the varactors' mean capacitance fall as capacitance
  is added, so the single bits sum about 4 % short of code 127. Fix: fit
  1/f² = a + s + q·s² with the weights from the single bits and q from code 127 (carry error 0.13 %).
- **An .ic kick gave a wrong start-up time and pushing** (0.08 ns, -661 MHz/V). Cause: forcing
  outp/outn through .ic drives about 36 mA into the main coil's 2.8 Ohm in the operating point.
  Fix: a 50 fC current pulse as the kick (1.29 ns, +16 MHz/V).
- **The varactors' 26 kOhm gate-bias resistors were estimated at -104 dBc/Hz at 1 MHz (R3-7),**
  above the VCO's -108 budget, and the tail mirror copied its gate's noise x100 (R3-8). Fix:
  8 to 11 MOhm gate bias with PMOS bypass switches closed at start-up (R3-14), and an RC on the
  tail mirror's gate; the bias sits 8.9 / 9.5 / 7.1 dB below the tank (group run
  python3 bench/vco.py, 06:46-06:58 on 22 Dec).
- **The VCO benches ran with no load, then with an estimate:** the real next stages (cml_div2_in,
  outbuf and samplers) lower the band by about 0.2 %. Fix: a measured equivalent (C and G a side,
  bench/decks/vco_load.sp), corrected at the band's ends by runs with the cells themselves; the
  bank was re-centred (f_low 7.17 / 7.04 / 7.31 GHz, f_high 9.15 / 9.12 / 9.16 GHz, same runs).
- **K_i varies 2.2 to 2.6 times over vi 0.3 to 0.9 V** (plan: 1.5) after three recorded attempts
  (best 2.38): every gate biased at vbv stops tuning near vi = 0.9 V; 1.5 needs a sub-cell biased
  about 0.3 V above vbv, which no VCO port carries. Pending.
- **Two VCO figures sit near the simulator's resolution.** vco_push_vddv_mhz_per_v (a difference
  of -17.4 and +15.4 MHz/V) moves 8 % between a 5 ns and an 8 ns run, and the impulse sensitivity
  function's mean tail sensitivity moves 5 % (the tail's phase noise 0.5 dB) when the period that
  times the kicks shifts by 30 ppm (runs of bench/vco.py at tt and slow, 13:56-14:34 on 22 Dec).
  Cause: about 1 ppm of f and a few fs of crossing time. Fix: none yet (longer or differential
  runs, or larger tail kicks); both rows hold with wide margins (push -2 MHz/V against +-40).
- **The VCO's part of the blocks bench cost about 400 CPU-s a corner.** Fix: 3.15 ns runs started
  by a 500 fC kick near the final swing (frequency within 0.005 % of the 5 ns runs), codes 1 to 8
  run at vi = 0.6 V only with their weights at 0.3 and 0.9 V scaled from bit 4's (within 89 ppm
  of the full fit at slow), and one ISF run fewer: 276 / 259 CPU-s at tt / slow (same runs).
- **The start-up margin gm Rp/2 stays below the plan's 2.5** (pending vco-startup-margin: 1.70 /
  1.37 / 1.91 on the extracted core). Three attempts, each in bench/decks/vco_tank.sp at code 127
  (the tank's least Rp) with the schematic pair and tt's load equivalent, run by `python3
  bench/sim.py` at each corner (tree of 15b4de7, 19:24 UTC at tt, 20:07 at slow and fast); gm of one device, Rp differential,
  margin at tt / slow / fast:
  (1) tail current 5 -> 6.5 mA (ib 65 uA): gm 25.9 / 22.7 / 28.0 mS, Rp 151 / 138 / 157 Ohm,
  1.96 / 1.57 / 2.20. In the transient at code 0, vi 0.9 V the swing grows to 0.528 / 0.543 V at
  tt / fast (0.436 / 0.454), the core takes 6.9-7.1 mA against the 6 mW budget, and f_high falls
  0.5 % as the varactors' mean capacitance follows the swing (vco_tran.sp by hand, 20:12 UTC).
  (2) pair 96 -> 128 um: gm 24.6 / 21.8 / 26.6 mS, 1.84 / 1.49 / 2.08; its devices add about 45 fF
  across the tank (135.3 fF at 96 um, vco_cparts.sp), f_high about 3 % down (range 1.182).
  (3) both: gm 28.9 / 25.5 / 31.2 mS, 2.13 / 1.72 / 2.40. Not kept: none reaches 2.5 at slow.
  Cause: at code 127 the coil alone (Q = 10, 0.45 nH) is 200 Ohm at 7.48 GHz and 77 % of the
  tank's loss (the on units 1196 Ohm, vari 2334, varp 3408, the next stages 6190, the pair's gds
  1540, vco_cparts.sp at 8 GHz). A lossless rest would give gm Rp/2 2.21 at tt with today's
  22.2 mS; 2.5 needs 25 mS with the coil alone, 33 mS with the tank as it is, and 36 mS at slow
  (19.6 mS there, 140 Ohm). Both knobs are capped: the swing, proportional to I_tail Rp, reaches
  the 0.6 V of DR-3 at fast at about 1.4 times today's current (gm about 1.25 times), and each 32 um of pair
  width adds about 45 fF, which takes the bank's range (DR-11). At the swing cap the margin
  scales with the pair's gm/I_tail only. So 2.5 at slow is out of reach with Q = 10 coils; a larger
  L (Rp scales with it) needs less fixed capacitance first (the bank's range above).
- **The tail-resonance deck held its own copy of the pair, gates at vddv** (14.2-18.3 GHz at tt).
  On the vco_pair cell itself, extracted, the 0.35 nH coil resonated at 12.35-13.03 GHz at tt,
  below every band's 2·f0 (about 14.9-17.8 GHz), with a |Z| peak of only about 40 ohm (vco_tailres.sp
  by `python3 bench/sim.py`, tree of 15b4de7+, 23 Dec 19:12 UTC). Cause: the cross-coupled pair's
  common mode is diode-connected (gates and drains move together), so the main tank's common-mode
  capacitance reaches the tail through 1/(2 gm) and the two resonate as one. Fix: the deck on the
  cell, swept over 10-26 GHz; a scan of the coil (0.10-0.35 nH) and the tail bank's unit (2.3u, 3.0u,
  3.3u, 3.7u MIM) on it (19:13-19:20 UTC) chose 0.165 nH with 3.7u units and 11u switches: the filter
  spans 14.12-18.75 / 13.75-18.85 / 14.60-18.95 GHz (tt / slow / fast), every band's 2·f0 over
  vi 0.3-0.9 V inside with 5.4 / 6.2 / 3.9 % margin at the nearer end (vco_tail_margin_pct), the
  tables monotonic; phase noise -113.0 / -111.1 / -114.8 dBc/Hz at 1 MHz and -133.6 / -131.4 /
  -135.1 at 10 MHz (was -112.6 / -133.0 at tt with the 0.35 nH coil, 19:29 UTC), K_p 352 / 357 /
  369 MHz/V, bw_min 3.48 / 3.88 / 3.27 MHz, peaking 1.18 / 0.91 / 1.41 dB (`python3 -m model.run
  --corner C --budget --inputs`, tree of b9d2451+ (its sources; the tt run before two comment edits),
  tt 19:35-19:51, slow and fast 20:29-20:48 UTC).
  The whole loop at tt with the new table (`make loop CORNER=tt`, 19:53-20:23 UTC) locked at band 88,
  tail code 14: settled phase 22.3 ps; at slow (`make loop CORNER=slow`, 20:49-21:17 UTC) band 73,
  tail code 13: 27.6 ps; at fast (21:20-21:49 UTC) band 106, tail code 18: 22.1 ps. The logic's reset table takes tt's codes; `signoff sim signoff/thulc8.toml
  logic --corner tt` met (0 failures) and `signoff sim signoff/thulc8_vco.toml vco --corner tt` met its
  four rows (f_low 7.465, f_high 8.860 GHz, overlap 93.0 %, K_p 352 MHz/V; both 21:17-21:20 UTC).
- **The tail code moves K_p by 7 %.** With the filter in range, the gains read at tail code 0 were
  not the ones the loop runs at: K_p 327.5 MHz/V at code 0 against 350.5 at the band's table code 12
  (code 74, tt, swing 0.351 V against 0.329; 19:34 UTC), f 0.2 % apart. Cause: a tail tuned near
  2·f0 changes the pair's current waveform and the swing, which the varactors' C-V averages. Fix: the
  gains', phase-noise and pushing runs take the band's table code (the tuning runs keep code 0).
- **The model took vbv's DC gain at every frequency** (rj_vbv 217 fs at tt, the largest source
  over its budget). Cause: vbv reaches the varactor gates through their MOhm bias resistors, a pole
  near 2-4 kHz, so above it only what the bypass switches' capacitance carries gets through.
  Fix: bench/decks/vco_vbv.sp measures each set's pole and floor (tt: 4.18 kHz and 836 ppm for varp,
  2.05 kHz and 438 ppm for vari) and the model takes K_vbv(f) = K_vbv,DC (K_p T_p + K_i T_i)/(K_p + K_i),
  T = (1 - a)/(1 + j f/f_x) + a: rj_vbv 1.4 / 1.9 / 1.7 fs, rj 0.267 / 0.369 / 0.222 ps, sij 0.443 /
  0.724 / 0.368 ps (sij_vbv below 0.5 fs) at tt / slow / fast (the same model runs; poles 4.18 /
  4.26 / 5.25 kHz for varp, 2.05 / 2.16 / 2.58 kHz for vari).

## Supplies and bias (ldo, vrefs, bias_cgm)

- **ldo amplifier out of saturation on 1.14 to 1.2 V.** vout was 40 to 160 mV off and
  rejection about 0 dB at slow. Cause: a five-transistor amplifier's tail sat near vref - V_GS
  while its mirror sat near vin - V_SG, so the pair ran in triode. Fix: diode loads with x2
  mirrors driving the pass gate, wide devices for small V_GS. The same fix served the vref
  buffer in bias_cgm (a wide output device).
- **ldo rejection only 17 to 27 dB at 1 MHz with about 40 dB of loop gain.** Cause: the pass
  gate followed vss rather than vin, so ripple entered through the pass device's gm. Fix: a longer
  pull-down device (L = 1 um); a cascode, tried first, put it in triode at slow.
- **ldo oscillated at light load** (13 MHz, 190 mV peak-to-peak at 2 mA, tt). Cause: the gate pole
  is dominant and the output pole falls below the bandwidth as the load drops. Tried: gate-to-vin
  capacitance (worse), feed-forward from vout (50 MHz rejection fell to 3 dB), a 2 mA bleeder.
  Fix: an adaptive amplifier tail with smaller mirror devices; margin 29° at 1 mA. Below about
  0.3 mA it is still open (pending; the loop's loads are 5 to 12 mA).
- **MOS-gate filter capacitors leaked:** vref read 0.886 V. Cause: about 0.1 uA of gate tunnelling
  through the 1 MOhm filter resistor. Fix: MIM capacitors on every high-resistance node.
- **vmid follower wired wrong** (vmid sat at vddd). Cause: the feedback device's drain on an
  internal node. Fix: in the schematic.
- **bias_cgm sank about 5 uA on ip/ii when disabled.** Cause: pulling the amplifier output high
  pushed current back through its input pair into its load. Fix: an enable switch on the common
  source of the current-setting device and its copy.
- **vbv slow to start** (1.5 MOhm charging its decap). Fix: a 200 kOhm path switched by `fast`
  and a 1 pF decap; still 12 mV off at 2 us (the cold-start bench will judge it).

- **The first vref buffer left vref 17 mV low with 25 dB rejection.** Cause: 0.5 um inputs with
  high output conductance and unequal V_DS; the diode side's drain follows vdda. Fix: 2 um inputs
  at W/L = 2, a W/L = 40 mirror with its output device 15 % wider, and the output RC. Wider inputs
  (8u/2u) went into triode at slow (their V_GS below the mirror's).
- **vref never settled within 1 % with fast pulsed** (vmid 5.8 us). Cause: the fast switch tied
  vref's 40 pF of filter capacitance to the shared fast divider. Fix: a fast divider of vref's own.
- **The MOS decap's gate leak (up to 0.8 uA at fast) drops 7.8 mV across the output resistor**
  and cut ready's margin to 1 mV. Fix: ready reads the buffer's output before the resistor.
- **vmid 5 mV low** was the follower's offset, not leakage. Fix: its output device 10 % wider.
- **ldo's phase margin was 9 degrees at 0.1 mA (R3-9):** before the VCO starts, ldo_v runs
  nearly unloaded and could ring and toggle pgood in the cold start. Fix: a small fixed amplifier
  tail (2.5 uA) so that at light load the crossover stays below the output pole, an adaptive tail
  that follows the load, and Cc into one amplifier branch with Cr on the other; the margin is at least
  62.1 / 66.3 / 58.7 degrees from 0.1 to 12 mA at tt / slow / fast (group run python3 bench/supply.py, 06:05-06:07 on 22 Dec).
- **The supply network's operating point in the noise and path decks converged or not with the
  loads.** Direct Newton went to NaN and source stepping alone failed on some cells, so ngspice
  fell back to its transient operating point, whose default 10 us left vrefs' filters unsettled
  (a wrong vref). Fix so far: gmin stepping before source stepping, a 400 us transient fallback,
  and a check that the operating point is the chip's (paths.check_op).
- **vmid followed vdda through the pumps' dummies (DR-6).** Cause: the dummy branches returned
  their current into vmid's buffer output. Fix: the dummies return to a buffer of their own;
  vmid's path is 0.0037 / 0.0053 / 0.0045 V/V and vbv's 0.0031 / 0.0044 / 0.0031 V/V
  (group run python3 bench/paths.py, 07:18-07:25 on 22 Dec).
- **The supply decks' operating point cost 15 CPU-s or more each time** (direct Newton to NaN,
  gmin stepping failing, source stepping failing at some loads; eleven operating points a
  corner), and where every method failed the 400 us transient fallback left vi unsettled (0.554 V
  against its DC 0.577 V at tt). Cause: high-impedance nodes with no good start: the pumps'
  cascode and matching loops, vrefs, and the divider's TSPC nodes that float at DC; seeding the
  key nodes alone (102, then 119 nets) held at one corner at most. Fix: a nodeset of every net of
  the network and its loads (280 nets) from a tt operating point, bench/decks/path_supply_nodeset.sp,
  written by `python3 bench/paths.py --figs FILE --nodeset`; direct Newton converges at tt, slow
  and fast with sinks of 0 to 3 mA, and the two decks fell from 166 to 4.4 CPU-s at tt, their
  figures within 0.08 % (runs of 13:45-14:43 on 22 Dec).
- **vbv sat 40 mV below the bias the varactors were sized for (vbv-level).** vrefs gave vbv
  0.354 / 0.335 / 0.349 V above vmid (tt / slow / fast) while the VCO bench, on which the varactors
  were sized, held vbv at 1.0 V over vp = 0.6 V: the threshold of their 2u/0.3u fingers at 2 uA,
  1 uA per um of width (0.386 / 0.369 / 0.380 V at V_SB = 0.6 V, DC sweeps by hand, 23 Dec 19:10-19:15
  UTC). Cause: the 0.3u replica ran at 0.1 uA, a third of that density. Fix: 0.3 uA (Rv2 1950 ->
  580 kohm, Rv1 300 -> 100 kohm): 0.392 / 0.380 / 0.385 V above vmid (`python3 bench/sim.py
  bench/decks/vrefs.sp`, tree of 8fabe37, 19:40 UTC). Smaller resistors pass more of vdda, so Cvf 10 -> 30 pF and
  Cvb 1 -> 3 pF: vbv's path 0.0034 / 0.0033 / 0.0052 V/V (`python3 bench/paths.py --figs` with the
  blocks figures of CI run 2bb2b32, 19:39-19:42 UTC; 0.0064 at fast with 2 pF). Tried and not
  kept: Rv1 at 300 kohm left nvf 90 mV high after fast and vbv 7 mV high when byp opened; Cvb 4 pF
  charged too slowly at ss, -40 C (vbv 130 mV low when fast ended). The start-up path: Rv3 100 ->
  50 kohm and 16 replicas (15 match the density; one more offsets the 3 mV their current lifts vmid
  by while fast): the cold start's gate error 0.78 / 1.52 / 0.62 mV (was 3.85 / 2.53 / 1.07; `python3
  bench/supply.py`, tree of 9dc58e4, 20:42-20:47 UTC). The VCO bench on vmid and vbv as vrefs
  gives them at the corner (520a460, bench/vco.py bias()): at tt K_p 365.1
  MHz/V (373.3 at the ideal 1.0 V), K_i 3.30 times over vi (3.02), mid band 82 (81) (`signoff sim
  signoff/thulc8_vco.toml vco --corner tt`, tree of 8fabe37 with 520a460's bench/vco.py, 20:03-20:08
  UTC); the model's peaking
  1.207 dB at tt and 1.459 at fast (1.169 / 1.403 on the ideal 1.0 V), but at slow no figure: the
  loop is unstable at band 93, vi 0.9 V (the model's phase margin -inf: its low-offset gain not
  that of a type-2 loop, the integral gain gone or reversed) (`python3 -m
  model.run --corner C`, tt 20:25-20:38 UTC, fast 20:45-20:59, slow 20:59-21:11, the tree of
  520a460 or, at tt, of 8fabe37 with an ldo variant not kept; the loop part reads no ldo figure).
  Likely cause (K_i at slow on the chip's vbv not read alone): at slow vmid follows vdda to 0.572 V,
  so vbv is 0.953 V while vi's range stays 0.3-0.9 V: the integral varactors' gates sit only 53 mV
  above vi at 0.9 V, where the gates already stop tuning at 1.0 V (vco-ki). The bench on the
  chip's vbv is not kept (reverted: it would stop the blocks bench at slow); vbv-level stays
  pending with it.
- **Both regulators took 1.08 mW at tt against the plan's 1 mW (regulator-power).** Cause: the
  load sense, 1/220 of the pass, drew 78 uA from vin at 12 mA only to set the adaptive tail. Fix:
  the sense at 1/880 with the tail 5x its diode (was 1.5x): 373.4 / 335.9 / 419.7 uA a regulator at
  12 mA (was 451.3 / 403.7 / 507.9), both 0.90 mW at tt; rejection at 1 / 10 / 50 MHz 34.4 / 27.0 /
  12.0 dB at tt and 31.0 / 23.4 / 7.9 at slow (was 34.9 / 27.2 / 12.2 and 30.8 / 23.4 / 8.1), margin
  62.4 / 66.5 / 59.1 degrees, settle 0.15 / 0.16 / 0.13 us, pgood trips at 94.7 / 93.9 / 93.8 %, no
  pgood glitch in the cold start (`python3 bench/supply.py`, tree of 9dc58e4, 20:42-20:47 UTC).
  Not kept: the tail 6x (445 uA: the copy grew with it) and 4x (303 uA, but 10 MHz rejection at
  slow 22.6 dB, and ldo_d's 10 MHz rejection carries the largest sij path, the divider's 320 fs at
  tt).
- **vddd carried 15-28 mV peak-to-peak in the settling run's settled window (settle-vddd-ripple).**
  What it is: the detector's, receiver's and divider's charge drawn at each reference and
  feedback edge, on ldo_d's 15 pF, which its loop does not follow within a 4 ns cycle.
  bench/decks/vddd_ripple.sp (the settling run's transistors on vddd, the divider's edge and
  charge, fb locked) reads 19.0 mV peak-to-peak, a 250 MHz tone of 7.08 mV, 4.79 mA (the settling
  run: 19.5 mV, 4.46-6.51 mA), and the rail at the reference's edge the same in each of the last 8
  cycles within 0.054 mV (`python3 bench/sim.py bench/decks/vddd_ripple.sp --corner tt`, tree of
  c0ce971, 23 Dec 21:29-21:32 UTC). What it does: a ripple that repeats each cycle moves every
  edge alike (a static offset, no jitter); the cycle-to-cycle part, 0.054 mV times the divider's and
  detector's delay push (1446 + 746 ps/V, CI run of 2bb2b32) is at most 0.12 ps. Attempt: 15 pF more
  decap on vddd: 12.2 mV, tone 4.64 mV, 0.015 mV at the edges (the same deck with cdec=15p, 21:32-21:35
  UTC): not kept, as the jitter part is already small. Not shown: the reference spur through the
  VCO's own paths from vddd (vmid's buffer, the first divider's input, R4-16), not measured; slow
  and fast not run.
- **refs_ready rang at about 4 ns while vref rose through its threshold, and the threshold was not
  the divider's (crossings-ready-chatter).** In the cold start at slow_cold ready crossed vdd/2 31
  times between 1.552 and 1.612 us (the cold-start deck at slow_cold with vrefs' inner nodes
  written, tree of 89d25a2, 23 Dec 22:47 UTC; 20 in the crossings run of c0ce971 and 36 with the
  deck at xmu 0.45: the count follows the time steps, the ringing does not). Neither the supply nor
  the reference drove it: vdda moved 0.03 mV and the reference is held low from 1.4 us. Cause: vref
  crawls through the threshold (about 0.07 mV/ns), so the comparator's output rc sits at the first
  inverter's trip point: rc moved only 0.556-0.600 V, rcb 0.54-0.65 V and ready 0.07-0.87 V. Near
  mid-rail both hysteresis switches (Mth1 on ready, Mth2 on rcb, |V_GS| 0.35-0.45 V) are nearly off,
  so nth floats. Ready's edge, coupled through Mth1's gate, lifts it: nth swung 0.932-0.963 V, and
  the taps n99 and n98 moved by up to 9 mV in phase with ready, against 9.4 mV of hysteresis. A
  rising ready so raised the threshold and turned the comparator back: a loop through three
  inverting stages, ringing at the comparator's speed.

  Fix 1, Cth (5880c35): 0.5 pF MIM on nth. The sweep at slow_cold (netlist copies with Cth added,
  the same deck, 22:48-22:51 UTC) gave 16 extra crossings at 20 fF, 2 at 50 fF and none at 0.1, 0.2,
  0.5 and 1 pF. ready then crossed once at every corner: `python3 bench/crossings.py --stage
  coldstart --corner slow_cold`, tree of 5880c35, 23:11 UTC, and `THULC8_CORNER=C python3
  bench/coldstart.py` at tt, slow, fast and slow_cold, 23:07-23:11 UTC. Nothing else moved by more
  than 0.13 ns or 0.03 % at the seven corners.

  Found while reading it: the comparator's output rc cannot fall below the pair's source, vrb less
  V_GS (0.45-0.62 V). That is near the inverter's trip point, so the inverter decided, not the pair.
  ready rose with vrb 40 / 50 / 44 mV under the not-ready tap at tt / slow / fast (32 at ss_bcs, 55
  at ff_wcs, 4.4 at slow_cold). At fast_hot_low it was high for any vrb above 0.86 V. This comes
  from a DC sweep of vrf both ways by hand, 23:18 UTC. In the cold start at tt ready so rose with
  vref 3.6 % under its final value, and at fast_hot_low with vrb 10 % under the not-ready tap. Fix 2
  (7ea55b5): a second stage, Mc2 (as Mr3) with Mc2s (as Mb, the pair's balance current), in place of
  the inverter. It trips at the pair's balance: ready rises within 0.9 mV of the tap and falls
  within 1.9 mV of the ready tap, over the same sweeps at all seven corners (23:19-23:25 UTC). In
  its first form, with Cth to vss, ready followed vdda at 0.50-0.55 us in the ramp (2 crossings at
  six corners): nth is undriven until the taps pass the switches' threshold. Cth now goes to vdda,
  so nth rises with it and ready starts low. Cth is still needed with the second stage: without it
  the comparator rang in a 2 mV/us ramp of vrf at slow_cold (37 rises). With it there is one rise
  and one fall at slow_cold, tt, fast_hot_low and ss_bcs (by hand, 23:26 UTC).

  Fix 3 (bc4eb16): the threshold at 2 % under the vref tap, Rb1 4 kohm and Rb2 74 kohm, so that
  vref, vmid and the vmid tap stay to six digits. Once the pair decided, 1 % had no margin. The vref
  buffer's offset and mismatch left vrb over the rise threshold by mean 9.5 / 11.7 / 16.5 / 7.3 mV
  (sd 4.3-4.4) at fast / tt / slow / slow_cold over 20 mismatch draws, and by -0.13 and -2.47 mV in
  the worst draws at fast and slow_cold: there ready never rises. At 2 % the means are 20.3 / 22.0 /
  26.3 / 17.2 mV and the least 10.3 / 12.1 / 17.6 / 6.8 mV. These come from an operating point and a
  DC sweep of vrf per draw, the kit's mismatch sections, seeds 1-20, by hand, 23:32-23:35 UTC. Cold
  starts with mismatch draws (by hand, 23:38-23:46 UTC): ready crosses once in every run that ran: 8
  of 9 draws at slow_cold and 5 of 7 at fast. The others stopped at a reference edge (time step too
  small at xbias.enb or vddd; with xmu 0.4 a different draw at fast stops): the deck's step control,
  not ready. One slow_cold draw could not be read at first. Its logic table printed two of the
  simulator's points as one time (7 digits), and the reader refused a time that does not rise.
  bench/coldstart.py now keeps the last row of a repeated time, with a test; that draw then reads
  ready once.

  The result, tree of bc4eb16. vrefs.sp and vrefs_settle.sp keep vref 0.998254 / 0.955515 / 1.04053
  V and vbv - vmid 0.392193 / 0.380361 / 0.384645 V at tt / slow / fast, and every loop and load
  figure within 0.1 %, the currents within 0.2 uA. Rejection of vref, vmid and vbv is 0.01-0.04 dB
  less, settling 0.1 ns shorter, and ready 0.392 / 0.494 / 0.306 us against 0.324 / 0.396 / 0.244,
  as it now waits for vref. vrefs_ready_min_v, under the 20 mV ripple, is unchanged
  (`THULC8_CORNER=C python3 bench/supply.py`, 23:46-23:48 UTC, against the same decks at 89d25a2,
  22:51-22:55 UTC). The noise on vref, vmid and vbv, 1 kHz to 100 MHz, is the same to four digits (a
  `.noise` deck by hand at tt, slow, fast and slow_cold, 23:37 UTC). The cold start at all seven
  corners keeps every row's figure as before (gates 0.8154 / 1.5552 / 0.6159 / 39.6416 mV at tt /
  slow / fast / slow_cold), with ready crossing once. It now rises 1.5 to 197 ns before the deck's
  rail enable at 1.5 us (`python3 bench/crossings.py --stage coldstart --corner C` at the four
  crossings and `THULC8_CORNER=slow_cold python3 bench/coldstart.py`, 23:48-23:51 UTC). vmid's and
  vbv's paths from vdda in the chip's supply network, worst of 1 to 50 MHz, read 0.00397 / 0.00561 /
  0.00458 and 0.00345 / 0.00326 / 0.00519 V/V against 0.00397 / 0.00562 / 0.00454 and 0.00343 /
  0.00325 / 0.00517 before (`python3 bench/paths.py --figs` with the blocks figures of CI run
  2bb2b32, both trees, 23:53 UTC).

  The cold-start deck needed more damping. With Cth it stopped at tt at xmu 0.49 (time step too
  small at xbias.enb at a reference edge, 1.38 us). The tree before Cth stops the same way at
  fast_hot_low (1.36 us; run at 23:03 UTC). At xmu 0.45 it runs at all seven corners. Against 0.49
  the gate errors move 0.04 mV at most, the times 1 ns and the rails' peak 3.4 mV (ff_wcs). Gear
  also runs at all seven, within 0.09 mV of the gates at xmu 0.45 (22:59-23:02 UTC); trap is kept.

- **ldo_d's output noise, the vddd part of the dividers' jitter budget (rj-budget).** The model's
  vddd part, ldo_d's output noise times the dividers' and detector's delay push (1471 + 746 ps/V at
  tt), was 129.7 / 207.9 fs at tt / slow (`python3 -m model.run --corner C --budget --inputs`, tree
  of 89d25a2, 23 Dec 23:07-23:27 UTC). What makes it (`.noise` on vddd in noise_supply.sp's network
  and loads, the rails at 9.0 / 4.8 mA, each device's part read by hand, the same tree, 22:58-23:05
  UTC): 48.6 / 62.8 uV rms over 10 kHz-3 MHz, 202 nV/rtHz at 10 kHz at tt, flicker to about 3 MHz;
  ldo_d's own devices 67 / 71 % (at tt its diode loads M3/M4 27 %, their copies M5/M6 18 %, the
  input pair 17 %, the pull-down mirror 4 %, the pass device and the load sense under 1 %), vref
  through vrefs' buffer (Mv1-Mv4) 25 / 24 %. The regulator alone on an ideal vref at 8 mA: 39.1 /
  52.3 uV, 150 nV/rtHz at 10 kHz at tt. Attempt, kept (the same change as the 1 MHz rejection's
  attempt 3, in the crossings' section): the mirrors at twice the length and four times the area,
  the input pair 1.5 times wider. The regulator alone 25.5 / 34.0 uV (87 nV/rtHz at 10 kHz), vddd in
  the network 38.8 / 49.1 uV (41.4 / 52.1 with the mirrors alone), ldo_d's own share 48 / 53 % (the
  pair now the largest, 19 % at tt), vrefs' buffer 40 / 38 % (the same decks by hand, 23:05 to 24
  Dec 00:25 UTC). The model's vddd part 107.4 / 171.2 fs, the dividers' group 181.8 / 273.9 fs
  (195.8 / 298.3), rj 0.256 / 0.351 ps (0.267 / 0.370), and sij 0.385 / 0.684 ps (0.472 / 0.764;
  vddd's path at 10 MHz, slow's worst tone, 0.0800 against 0.0895 V/V) (`python3 -m model.run
  --corner C --budget --inputs`, tree of 9856e39, 24 Dec 00:03-00:23 UTC); at fast 80.3 to 65.7 fs
  and sij 0.391 to 0.307 ps (the same command on both trees, 00:25-00:45 UTC). The noise fit is now
  3.3 / 2.3 / 4.6 dB from vddd's spectrum at its worst (0.7 / 0.7 / 1.1 before), and the spectrum's
  integral to 100 MHz rose (145.5 / 179.7 uV against 133.9 / 169.0): more noise between 3 and 100
  MHz, above the loop's band. Still over the budget's 100 fs with the dividers' own 147 / 214 fs.
  Left in the regulator: its input pair (40u lost the 10 MHz rejection at fast_hot_low, 19.9 dB);
  vref's buffer in vrefs, 40 % of vddd's noise, is not this block's.

## Receivers, output buffer, sampler (refbuf, refbuf_a, outbuf, sampler)

- **outbuf tail squeezed** (tail node at 0.15 V, 2.1 mA instead of 2.5 mA). Cause: with its input
  centred at vddv = 1.0 V the pair's V_GS was 0.85 V at 1 mA. Fix: pair 10u in 4 fingers, tail
  unit 4u/0.5u (tail node 0.18 to 0.22 V; input capacitance 19 -> 23 fF a side).
- **vb rode +-17 mV at 16 GHz** when fed from 10 kOhm alone. Fix: a local 0.5 pF MIM on vb.
- **Pushing read too high in the first tone period** (6.65 fs/mV). Cause: that period holds the
  coupling's start-up. Fix: read the second period (4.92 fs/mV; a later one agrees).
- **Pushing quantised to 0.5 fs/mV.** Cause: `meas when` keeps a time to 7 digits (10 fs at
  15 to 30 ns). Fix: measure the difference directly with trig/targ.
- **The sampler never turned off (R3-5, R3-18):** its gate swung 0.5 V peak-to-peak about vref,
  so with the input at 0.3 V its V_GS stayed about 0.4 V, and vref follows vdda. Fix: the gate's
  bias comes from a replica of the switch's threshold above the highest input, plus half the
  swing; hold isolation 40.1 / 33.3 / 42.2 dB, off margin 209 / 219 / 179 mV (group run
  python3 bench/io_blocks.py on 22 Dec).
- **Status lines crossed from 1.0 V to 1.2 V logic unshifted (R3-6).** Fix: lvl_up cells on tap,
  phase_ok, vi_lo and vi_hi, defined while vddd is off.

## Divider (cml_div2, cml2cmos, tspc_div2)

- **The TSPC bench stopped with "timestep too small".** Cause: PULSE clocks at many frequencies
  put breakpoints almost on top of each other. Fix: clocks as squared sines from a B-source.
- **A meas on a stage that did not divide aborted the run.** Fix: edges counted with vector
  operations in .control, which cannot miss.
- **The CML dividers sat at their balanced point and never started.** Cause: a perfectly
  symmetric circuit. Fix: .ic in the fmax decks, .nodeset in the chain (an .ic failed the chain's
  operating point once cml2cmos was DC-coupled).
- **The first cml_div2 (4 um pairs, 400 Ohm, 0.5 um diode) did not divide.** Cause: at V_GS <= 0.6 V
  a 4 um device carries about 0.1 mA; the loop gain was below 1. Fix: 10 um input pairs, 8 um
  clock devices, a larger diode.
- **#2, driven by #1's small swing, stopped dividing.** Cause: with a small clock swing the track
  and hold devices overlap in a latch with no tail. Fix: lower clock bias, 8 um hold pair,
  about 216 fF coupling capacitors, about 1.2 kOhm loads to raise #1's swing.
- **cml2cmos missed edges at slow.** A self-biased inverter had a gain of about 1 at 2 GHz; a
  mirror-loaded pair was too slow with ss PMOS at 125 C. Fix: a resistor-loaded preamplifier, an
  8 um PMOS mirror, an NMOS-heavy first inverter.
- **The first divider's speed was overstated:** 14 GHz unloaded, 8 GHz at tt (6 GHz at slow) when
  loaded by #2's input as in the chain. Cause: about 1.2 kOhm into 60 fF. Fix: the bench loads #1
  with a cml_div2.
- **Reworking #1 for speed broke #2** (DR-10 still open). 760 Ohm loads with weaker regeneration
  pairs and ib_d1 at 100 uA let #1 alone divide 4 to 11 GHz at slow, but #2, at 50 uA with a small
  clock, then never regenerated from the chain's balanced start (the clock passed straight
  through); 1 kOhm loads kept the chain working but #1 reached only 8 GHz and #2 self-oscillated
  at 2 to 4 GHz with a small clock. A search that kicked the latches with .ic had passed designs
  that fail from the balanced start. Cause: one schematic for both instances; #1 wants low load
  resistance, weak hold and high bias, #2 high gain and strong hold, and a 2x bias ratio does not
  separate them. Not fixed: the cell was kept as it was (8 / 6 / 9 GHz at tt / slow / fast); the
  fix is #1's own sizing (a second cell or a per-instance parameter), pending.
- **At slow the first CML /2 divided only to 6 GHz against the VCO's 9.36 GHz (R3-1).** Cause:
  one schematic served both stages. Fix: the first stage is its own cell, cml_div2_in; it reaches
  14 / 11 / 14 GHz and cml_div2 6.5 / 6 / 7 GHz at tt / slow / fast (group run
  python3 bench/divider.py, 05:42-05:44 on 22 Dec).
- **The fmax decks were unrolled copies (R3-12):** 529 lines for 27 frequencies. Fix: one
  `.control` loop over the frequencies.
- **The dividers' share of the jitter budget is over (rj-budget): div 146.7 fs and vddd 129.7 fs,
  the group 195.8 fs against 100, at tt; 213.9 and 207.9 fs (298.3) at slow** (`python3 -m model.run
  --corner C --budget --inputs`, tree of 89d25a2, 23 Dec 22:47-23:01 UTC). Cause, from the same
  tree: the fb edge's noise is 637 / 893 fs an edge at tt / slow, and bench/noise.py's cases read
  node by node (its functions run by hand on the edges deck, 23:09 UTC) put 519 / 706 fs of it in
  cml2cmos: its preamp output qn 426 fs at tt (3.0 V/ns: the preamp's gain of about 3 on cml_div2's
  3.7 V/ns edge) and its mirror output a 280 fs; cml_div2 201, each TSPC 159-188, cml_div2_in 70 fs.
  The delay push, -1471 / -1717 ps/V of a 693 / 837 ps delay, is the CMOS stages': each TSPC -306 to
  -391 ps/V and cml2cmos -366 at tt, the two CML stages -49 together; inside cml2cmos (at the second
  attempt's sizes, tt and slow) the mirror stage takes -155 to -182 ps/V, its tail current following
  qn's high level and so vddd, the output inverters -40 to -110 each, the preamp none. Tried by hand
  first: lower loads with more preamp current made it worse (794 fs at tt): qn is slewed by its
  input, so less gain gives a slower qn.
  Attempt 1 (not kept): the preamp's loads 1.5 to 3 kOhm and its tail 670 to 590 Ohm (gain about 5),
  the TSPC's output inverter 2u/1u to 4u/2u with MN4, MN5 and MP4 at 2u. Slow: div 147.3, vddd
  189.2, the group 239.8 fs (23:44-23:58 UTC); tt stopped in the supply group's cold start (time
  step too small at xbias.enb at 1.132 us, the trapezoidal rule's failure noted under the crossings,
  reached through the logic clock's TSPC on vdda), so no budget at tt; the chain there: delay 635.7
  ps, push -1278 ps/V. With MP4 at 3u instead the edges deck found no operating point at slow (its
  pseudo-transient ran 13 minutes before it was stopped).
  Attempt 2 (kept, 294f8ca): the same with MP4 2.5u. tt: div 106.3, vddd 117.0, the group 158.1 fs;
  slow: 148.1, 193.3 and 243.5 fs; rj 0.242 / 0.327 ps (slow was 0.370, over the 0.35 goal), sij
  0.439 / 0.716 ps (was 0.472 / 0.764); edge noise 470 / 619 fs, delay 645 / 775 ps, push -1311 /
  -1531 ps/V (model.run as above, tree of 89d25a2+, 24 Dec 00:03-00:18 UTC). Rows held: cml_div2_in
  13 / 11 / 14 GHz and cml_div2 6 / 5.5 / 6.5 GHz at tt / slow / fast as before, so DR-10's margins
  as before (dr10_div_margin 1.433 / 1.225 and dr10_div2_margin 1.323 / 1.225 at tt / slow on this
  run's VCO reach); at the crossings cml_div2_in 11 GHz at ss_bcs, cml_div2 6.0 GHz at ss_bcs and
  fast_hot_low, the chain at slow_cold from a direct operating point (fb 250.36 MHz, tap 62.23 MHz,
  delay 805.8 ps); the chain's current 4.23 / 3.62 / 4.81 mA (was 4.33 / 3.72 / 4.92); TSPC fmax 4 /
  3.5 / 5 GHz (`python3 bench/divider.py --corner fast` and `python3 bench/crossings.py --stage S
  --corner C`, 00:22-00:24 UTC); the cold start and the edges deck's direct operating point at tt,
  slow and fast (by hand, 00:00-00:03 UTC). At fast the group reads 127.9 fs (div 103.4, vddd 75.4)
  against 150.3 on 89d25a2, rj 0.206 ps (0.221), sij 0.363 ps (0.391), DR-10's margins 1.527 / 1.418
  as on 89d25a2 (the same command at fast on both trees, 00:47-01:02 UTC). The detector-and-pump
  bench, whose feedback passes a TSPC stage, at tt, sample 1: spur -58.24 dBc (-58.15), static phase
  -7.8 ps (-25.2) (`THULC8_CORNER=tt THULC8_SEED=1 python3 bench/pfdcp.py` on both trees, 00:46
  UTC); slow and fast not run.
  Attempt 3 (not kept): on top, a faster conversion edge: cml2cmos's mirror-stage tail 300 to 200
  Ohm, its mirror 8u to 12u, its output inverter 2u/4u to 3u/6u. tt: div 105.3, vddd 115.6, the
  group 156.3 fs; slow: 146.0, 190.8 and 240.2 fs; push -1290 / -1503 ps/V, current 4.32 / 3.70 mA
  (tree of 294f8ca+, 00:28-00:46 UTC). Not kept: 1.8 / 3.3 fs off the group for 0.09 mA, and
  cml2cmos's duty rose from 60 / 61 to 63 / 66 % at tt / slow (58 before the second attempt),
  narrowing the low clock half that the first TSPC's precharge needs. A wider preamp pair (M3, M4 6u
  or 8u) steepened qn (318 to 269 / 244 fs at tt) but bench/noise.py's trace then passed through the
  mirror stage's tail node s, whose held current of about 34 uA reads 1210 fs: the edge 1299 / 1415
  fs (by hand, not a model run).
  Why 100 fs is out of reach by these cells: the vddd part is ldo_d's noise times the divider's and
  the detector's pushes added; the detector's alone (-746 / -906 ps/V) leaves 42 / 72 fs at tt /
  slow with a divider that pushed nothing. 100 fs at slow then needs the chain's own part under 69
  fs, an edge of about 290 fs against 619, while cml2cmos alone is about 410 fs there and cml_div2's
  latch 317 fs; and the divider's push would have to fall from -1311 to about -500 ps/V at tt (vddd
  71 fs with div 70), while its three TSPC stages alone push about -950: the fb edge would have to
  leave the TSPC chain (a flop that retimes fb on cml2cmos's 2 GHz edge, a cell this divider does
  not have; by the stage figures above about -650 ps/V, vddd about 80 fs at tt, still above 71). The
  budget wants a quieter ldo_d or a smaller detector push as well.

## Detector, pumps, windows (pfd, cp_p, cp_i, viwin, lockwin)

- **PFD reset of a NAND and three inverters took 490 ps.** Cause: 40 to 60 ps a gate at 1.0 V.
  Fix: one NOR of the active-low nodes.
- **The shortest reset (132 ps) gave 2.3 times the gain near lock; a smaller sizing gave runt
  outputs that never crossed 0.5 V.** Cause: the later output had not finished its swing when
  the reset came. Fix: two inverters after the NOR, so the reset is about 250 ps (pending: the
  plan's 60 to 80 ps).
- **cp_p DN 7 to 11 % low.** Cause: first the NMOS cascode's gate too low (the sink at 78 mV
  V_DS), then a 12 um DN switch that left the cascode in triode. Fix: a 0.4/2 um cascode diode
  and 30 um switches.
- **The cp_i matching amplifier left r 230 mV from vi at vi = 0.9 V.** Cause: each input pair's
  output range was clamped by its tail, and the two ranges did not overlap. Fix: fold each pair
  by mirrors onto an output of mirror devices only; L = 2 um for the 14 mV offset that a gain of
  15 left.
- **The cp_i loop overshot 35 to 40 % with Rz = 23 kOhm and rang with 200 kOhm.** Cause: a
  two-integrator loop with its zero too high. Fix: Rz = 100 kOhm (still underdamped).
- **lockwin's phase_ok was always 0.** Cause: the clear pulse was a 0.42 V runt. Fix: a five-stage
  clear pulse. Its delay stages (L = 0.5 um into 10 fF) took 200 to 600 ps: small devices.
  Sampling on the rising edge of ref lost DN pulses set just before it: sample and clear on the
  falling edge. An RC delay with three inverters had the wrong parity, and at slow a short set
  pulse did not flip the latch: two inverters, 2 kOhm RC, a 3 um latch pull-up.
- **viwin's hi threshold at 0.771 V at slow.** Cause: the pair's output could not fall below its
  tail node at 0.7 V common mode. Fix: a PMOS common-source second stage.
- **The loop's bandwidth was about 12 MHz against 7 on the transistors while the model read 3.3
  to 5.8 MHz.** The detector's 4/2 um drivers and the pumps' 2/1 um enable gates left UP, DN,
  UPB and DNB runts into about 200 fF of switch gates a pin, so a later edge widened and raised a
  pulse together: 2.0 to 2.6 times the DC current per ps of lead at tt (bench/decks/pfd.sp, 24 Dec
  19:10 UTC), and the model took the DC currents. Fix: the model takes the measured near-lock
  gain (bw_max then failed at every corner, 8.8-13.0 / 9.3-13.7 / 7.3-10.9 MHz), and the
  detector's stages are tapered so that each settles within the reset (three attempts, below).
- **The detector's near-lock gain against the pumps' DC currents, row r4_1_pfd_gain (10 %): three
  attempts.** Drivers of 16/8 um alone gave full swing but 1.25 to 1.5 times the gain at tt: the
  first inverter (2.4/1.2 um) now drove them and did not settle within the pulse, so its output's
  width grew faster than the lead (widths read stage by stage, 19:25 UTC). First inverter 8/4 and
  12/6 um with the input pair at 5 um: 0.85 to 1.3 over the steps. Kept: 12/6, 10/5 and 20/10 um with 8/16 um enable
  gates in cp_p and 4/8 um in cp_i (single fingers: the same sizes in four fingers read 1.15 / 1.19
  at slow). Near-lock gain 1.09 / 1.10 / 1.00 (cp_p) and 0.98 / 1.04 / 0.88 (cp_i), worst step
  18.8 / 18.8 / 26.3 % (bench/blocks.py at tt, bench/pump.py at slow and fast, 20:04-20:32 UTC):
  unmet. What is left is no longer the detector: its output widths follow the lead within 7 %
  at fast, but cp_p's charge per pulse grows faster than the width for pulses of 200 to 260 ps
  (its steps at +-50 ps read 1.15 to 1.22 times its current), the pump's own settling.
- **The pump offset moves -73 / -127 / -30 ps per volt of vdda (DR-6, against 7):** read within
  12 ns of the step, before cp_i's matching loop acts (pfdcp bench, 20 samples, 06:20-06:54 on
  22 Dec). Not fixed (pending). With the tapered detector the nominal run reads -20.8 / -39.3 /
  -8.5 ps/V (bench/pfdcp.py, 24 Dec 19:40 UTC).
- **At fast the pfdcp bench's deck has more than one operating point.** With one mismatch draw
  (seed 7) source stepping landed on vref 0.853 V and vmid 0.529 V, with xrefs.vrf 0.20 V below
  xrefs.nr, which no DC path explains but the rhigh resistors' body terminals; the run's
  qi_settle_fc read 1.25 fC. Nodesets that let direct Newton converge reach vref 1.038 V, vmid
  0.621 V there (bench/pfdcp.py runs 14:20-14:39 on 22 Dec); with KLU, seed 3 fell to the low
  state again. Cause: not found. Fix pending: a run whose vrefs inner nodes disagree should fail,
  and the cause in vrefs found.
- **The pfdcp bench cost about 50 CPU-s a mismatch sample** (two operating points a run by source
  stepping; five pump runs of 12 ns at trtol=1, the VCO run). Fix: nodesets for bias_cgm, cp_p
  and the idle logic (direct Newton in 76 iterations, the same point within 1 uV), and the vdda
  step run only on the nominal run, whose row (dr6_pump_offset) has no samples. Looser time steps
  were measured and refused: trtol=2 moved cp_offset from -81 to -68 ps/V.

## Benches and the loop

- **The whole loop's vi, read at one point a cycle, aliased the tank's ripple** (r3_15_vi_slope
  1.37 / 0.81 / 1.03 in the local CI run of 5e834b1). Cause: vi carries 1.4 mV peak-to-peak at
  8 GHz from the integral varactors, and a point half a period after the reference edge lands on
  another phase of it when fb moves; at tt the cycle after each step moved vi about twice the
  steady cycles. Fix: vp and vi read as their means over 8 VCO cycles there (bench/loopmeas.py
  cycles(window)). The same records then read 1.15 / 0.87 / 1.44 (recomputed from the run's
  whole.txt, 25 Dec 02:50 UTC): met at tt, unmet at fast.
- **r3_15_vi_slope took cp_i's current on its deck's ideal 75 uA as I_i** (1.16 / 0.86 / 1.44 in
  the CI run of 67d2bc8, 25 Dec 03:34-04:12 UTC, unmet at fast). Cause: on the chip bias_cgm sets
  the pump's current, 75.3 / 61.7 / 92.4 uA. Fix: the row's I_i is cp_i's DC current times
  bias_ii_ua / 75 uA (model.params.i_i_dc), as the model's pumps already are; that run's records
  then read 1.15 / 1.05 / 1.17 (bench/loop.py's whole_measure on them, 25 Dec 04:36 UTC; the CI
  run of 620ef9b the same). On the
  pfdcp deck, with bias_cgm and vrefs as transistors, cp_i's charge per ps of lead is 1.10 / 1.11
  / 1.09 times that current (same CI run).
- **step_agreement: the model's pumps were fed from the decks' ideal 75 uA** (third attempt).
  From the records of the local CI run of 5e834b1 (25 Dec 02:20-03:40 UTC, no new simulation):
  the whole loop's effective integral gain, vi's change a cycle over e, is 1.15 / 0.87 / 1.44 of
  I_i / C_int from cp_i's DC current, the pfdcp deck's (real bias_cgm and vrefs) 1.10 / 0.91 /
  1.34, the detector deck's (ideal 75 uA) 0.98 / 1.04 / 0.88; bias_cgm gives the pumps 75.3 /
  61.7 / 92.4 uA. Fix: the model scales each pump by bias_cgm's current over 75 uA. On those
  records the step error would read 20.4 / 18.1 / 27.4 % (was 20.4 / 26.2 / 33.9), and the
  model's bandwidth 3.81-5.53 / 3.45-5.14 / 4.02-5.81 MHz, sij 0.358 / 0.550 / 0.280 ps. Left:
  (1) vmid moves 5.3 / 4.4 / 5.8 mV peak-to-peak in the whole loop with cp_p's return current
  through R_p (about 650 Ohm with a 20 ns pole, fitted), and vp with it: a second path the model
  leaves out (with it the same records would read 14.2 / 25.0 / 22.1 %); (2) at slow the whole
  loop's VCO reads K_p 292 MHz/V against the model's 347 (fitted to its cycles against vp);
  (3) the detector deck's near-lock gain at fast differs from the pfdcp deck's beyond the bias.
- **step_agreement, fourth attempt: the whole loop's steps were read against a straight line
  through the cycles before them.** The CI run of 67d2bc8 (25 Dec 03:34-04:12 UTC) read 20.4 /
  18.1 / 27.3 %, the settling run's step alone 10.4 / 8.8 / 13.4. Cause: the whole loop is not
  quite at rest when its first step comes (its VCO 0.4 to 0.7 MHz above 32 f_ref over cycles
  1-7 at tt and fast, inside the bisection's 0.01 %), and its error settles within a few cycles
  rather than drifting on; the line through cycles 2-7 carried -0.58 / +0.11 / -0.66 ps a cycle
  through cycle 27 and missed the loop's rest there by up to 12.7 ps at fast. The model's two
  pump gains scaled freely (0.8 to 1.6) did no better than 17.7 / 11.8 / 23.7 %. Fix: a twin of
  the whole run, the same deck with the reference edges not moved, is the steps' baseline. The
  twins of that run's three decks (by hand, 25 Dec 04:36-04:56 UTC) matched their runs to 0.00
  ps before the first step, and the whole loop's steps then read 4.0 / 6.0 / 10.4 % against the
  model, step_err_pct 10.4 / 8.8 / 13.4 with the settling run's; the CI run of 620ef9b (25 Dec
  05:19-05:56 UTC) read the same. The twin costs about 6 CPU-minutes a corner here (loop bench
  86.1 CPU-minutes against 68.3); it runs beside the step run in the settling run's worker, so
  the loop bench's wall time held (975-997 s a corner).
- **With the tapered detector the whole loop's second reference step read as growing
  (r3_15_err_shrinks 0, ratio 1.14 at tt; signoff sim loop, 24 Dec 20:06-20:38 UTC).** Cause: the
  loop started at zero error while its static phase is about -22 ps, so it drifted -1.9 ps a
  cycle toward it and the baseline carried on overshot; and the steps, 7 cycles apart, start the
  second inside the first's response (the model reads 0.87 of its start six cycles on). A start at
  the detector deck's zero of cp_i's charge (ideal bias, -6.5 ps) left the drift as it was, and 12
  cycles apart alone read 1.03. Fix: both, with the static phase from pfdcp's decks at the loop's
  vi: drift -0.58 ps a cycle, ratio 0.857 (22:00-22:36 UTC).
- **The runner refused the whole loop for a singular-matrix warning.** Cause: ngspice warns so
  during gmin stepping in the operating point and then converges by source stepping. Fix: the
  runner fails on errors, aborted runs and too-small time steps, not on that recoverable warning.
- **The whole transistor loop is slow:** about 6 ms a Newton iteration (about 530 PSP devices;
  KLU changes it by less than 20 %), 3.5 iterations a step, so a microsecond at 2.5 ps steps
  would take hours. Fix: a 4 ps step in the loop (31 a VCO cycle), and an aligned start: a short
  free-running pre-run of the same deck (pumps off, no reference) gives the loop's true frequency
  and feedback timing, vi is corrected through K_i, and the reference starts on a predicted
  feedback edge, so that the run needs only a few cycles to settle before the 50-cycle window.
- **A bench module named io.py** would shadow Python's own io module. Fix: bench/io_blocks.py.
- **vref read 0.74 to 0.83 V instead of 1.0 V in the whole loop.** First taken for leakage: sense
  sources in the loop's operating point read 87 nA into vref (outbuf's vb 50 nA, ldo_d 21, ldo_v 8,
  bias_cgm 7) through its 2 MOhm filter, and vref was given a buffer inside vrefs. That was right
  to have (vref now holds within 1 % for 300 nA), but the vrefs bench then measured only picoamps
  from the same consumers at DC, and the whole loop still read vref low: the operating point
  itself had failed (gmin and source stepping both), and ngspice's fallback pseudo-transient had
  left the 22 us filter unsettled; the 87 nA were that state's, not leakage. Fix: a shunt on every
  node (ngspice's rshunt) in the whole loop's decks: 1e10 Ohm converged at tt (vref 0.997 V, vddv
  1.007 V) and fast, but not at slow; 1e9 Ohm converges at every corner, and reads vref about 1 %
  low (0.946 V at slow against the vrefs bench's 0.956 V), so the benches use 1e9.
- **At slow the whole loop does not run:** in the free-running pre-run the feedback gives three
  edges and stops. Cause: the first CML divider cannot divide the VCO's 8 GHz at slow (DR-10; its
  bench figure is 6 GHz). Not fixed in this issue (pending, with the divider's own sizing).
- **The loop's operating point failed with an .ic on outp/outn as the tank's kick** (timestep too
  small at vmid). Cause: the forced tank nodes drive tens of mA through the main coil in the
  operating point. Fix: the kick is an .ic on one switched-off bank unit's outp-side node, behind
  its MIM and bias resistor.
- **A check of the locked VCO's frequency aborted the loop bench in CI.** It counted 1600 VCO
  cycles from 200 ns before the end of the run; at 8.000 GHz the 1601st crossing lies at or past
  the end, so the measure failed and the run with it. Cause: an off-by-one in the window. Not
  redone in this issue (reverted; pending as loop-fvco-check): the window must end cycles before
  the run does.
- **The loop run ended before it settled (R3-2):** 1/omega_z of about 0.4 us against a 240 ns run.
  Fix: two runs, a settling run with a behavioural VCO and dividers (drawing their measured supply
  currents, R3-17) over at least 5/omega_z, and the whole transistor loop started in lock, judged
  on its VCO count (R3-3), a shrinking error and vi's slope (R3-15).
- **A test input of the raw-file reader was never committed:** `*.raw` in .gitignore also hid
  tests/cases/noise/raw_ok.raw, so the CI run of c8c86cc failed in pytest after 11 s. Fix: the
  case files rewritten by hand as raw_ok.txt and raw_cut.txt (hand-written text in the raw format,
  not simulator output, so no *.raw file is committed).
- **CI printed 0.0 CPU-minutes in all** (CI run of d589caa). Cause: `.ci/run` read `times` inside
  a process substitution, a subshell, which has no children's times. Fix: `times` runs in the
  script's own shell into a file. The same run showed that only the blocks and logic benches
  printed bench_cpu_s; the group benches' command line (sim.print_figures) now prints it last.
- **The whole CI went over its 200 CPU-minutes** (about 205 to 212 estimated for d589caa: loop 77,
  blocks 41, its fault 33, pfdcp about 50). Cause: a fault reruns its row's bench at each of the
  row's corners, and the blocks bench costs 13 to 14 CPU-minutes a corner under CI's load. Fix:
  the R_p fault aims at a row of the least bandwidth at tt alone (bw_min_tt), and the loop bench
  measures only the pump and divider decks its runs take.

- **With the extracted core the loop bench stopped at fast** (CI run of 98f585b): after the first
  free run in the VCO bench's band (96) it moved to band 109, where the whole loop's VCO ran at
  7.81 GHz at vi 0.60 V and the bisection needed vi 1.06 V, outside 0.3 to 0.9 V. Cause: the
  whole loop's ratio to the bench's curve read in one band did not hold 13 codes away. Fix: the
  bisection moves to the band that its last run points to (at most three bands), as the logic's
  search would step.
- **The make targets simulated the schematic core** (review R4-18): outside signoff bench/sim.py
  read build/netlist only, so `make loop`, `make blocks` and the rest ran the schematic VCO core
  (7.96 to 10.46 GHz at tt), where 8 GHz lies in band 127, while every README figure came from the
  extracted core; a fresh clone's `make loop CORNER=tt` stopped after 10.6 minutes. Fix: outside
  signoff bench/sim.py composes the cells as signoff does, each drawn cell (one with a layout
  script) from build/extracted/CELL.merged.spice and the rest from their schematics, fails with a
  message naming `make layout` when an extraction is missing, and says which netlist it used;
  the make targets depend on `make layout` (SCHEMATIC=1 for the schematics).
- **The loop bench's kick moved the VCO it started, and some bands had none** (review R4-18).
  The first cut's kick, an .ic on a switched-off bank unit's outp-side node 0.3 V below its rest,
  relaxes through the unit's bias resistor over tens of ns: in band 93 at tt the free-running
  whole loop read 7.99937 GHz over 7-13 ns and 8.00021 GHz over 34-40 ns, 105 ppm apart, as
  much as the bisection's 0.01 % (40 ns runs of the deck of `signoff sim signoff/thulc8.toml loop
  --corner tt`, 23 Dec 07:21-07:31 UTC); bands 120 to 127 have no switched-off bit of weight 8 or
  more, so the schematic core's band 127 stopped. Tried, not kept: an .ic on the proportional
  varactors' outp-side gate, a node of every band: its MOhm bias holds the offset for
  microseconds, and the VCO read 0.25 % (gate at 0.65 V) and 0.33 % (0.45 V) high. Fix: outp
  2 mV above and outn 2 mV below their rest, which a `op` run of the same deck reads once a
  bench run: the coil's halves start with 1.8 mA more and less, the centre tap gets none of it,
  and no node is left off its rest. Band 93 at tt then read 8.00085 GHz over 10-16 ns, 8.00082
  over 16-22 ns, and the tank was at 90 % of its swing within 1.5 ns; bands 0 and 127 rang up
  within 1.5 ns (24 and 16 ns runs by hand, 08:02-08:04 UTC). With 10 mV (8.8 mA) the same band read
  8.00080 GHz from 7 to 40 ns within 4 ppm, but the operating point failed more often: of the
  whole deck's runs at fast with vi 0.6257 and 0.6259 V (band 111), 10 mV failed or fell back in
  both, 2 mV in one, and an .ic of outp and outn at their rest in neither (op-only runs by hand,
  07:59-08:02 UTC). The first cut's note that an .ic on outp and outn failed the operating point
  was of a larger offset.
- **The whole loop's VCO read 2.2 to 2.3 % low in some runs at fast** (pending fast-vco-jump,
  review R4-5). Seen again in `make loop CORNER=fast` at cbb5d18 (23 Dec 07:47-07:53 UTC), band
  111: vi 0.600 V read 7.9875 GHz and 0.632 V 8.0030 GHz, but 0.626 V, between them, 7.826 GHz,
  and the bisection crept on for six runs. Cause: that run's operating point failed by gmin and
  source stepping, and ngspice's pseudo-transient fallback ended with ldo_v's output at 0.664 V
  instead of 1.043 V; on that rail the tank rang up over 16 ns and ran 2.2 % slow, with no
  feedback edge. Not a second mode of the VCO: a state of the simulator's start. Fix: a
  whole-loop run whose operating point came from the pseudo-transient is made again like one
  whose operating point failed, each try changed (gmin stepping off, then vi 0.2 mV higher, then
  both; at most four runs): convergence there turns on the smallest change. In op-only runs of
  those decks (07:59-08:02 UTC) gmin stepping off let source stepping converge in 3.5 to 4.4 s
  where it had failed, and in one deck it did the reverse.
- **Samples of the pfdcp bench mixed two operating points** (pending pfdcp-fast-op, review
  R4-4). In the CI run of 21fbef0, 11 of the 63 pfdcp runs' operating points came only from
  ngspice's pseudo-transient, 10 of them at fast: sample 10's 03 and 06b read vmid 0.541 V
  while its 06a read 0.626 V, and sample 12's 06a read 0.517 V, the "second state" of the
  earlier CI runs; the net charge of such a run was 1.3 to 1.7 fC off. Cause: as in the whole
  loop, the deck's gmin-stepping-off start fails and the fallback ends off the rest. The loop
  bench's check lived in the loop bench alone, a fix at the wrong depth. Fix: bench/sim.py tells
  such a run (pseudo_transient), counts it, and every bench prints op_fallback_kept and
  op_fallback_redone and names the kept runs; sim.run_clean retries over a bench's list of
  changes (the loop's); the pfdcp bench makes a fallen-back run again with gmin stepping on.
  At fast, samples 1 to 12 (09:33 UTC): the 8 redone runs converged by gmin stepping, sample
  12's vmid read 0.619 V, spurs moved by up to 0.7 dB and static phases by up to 2.1 ps, the
  worst spur (sample 3, -49.26 dBc) is unchanged. The blocks bench's fallen-back decks are
  listed, not redone (pending op-fallback-kept).
- **The pfdcp bench's tt sample 17 gave no value** (CI run of 5f816ed, and the local one of
  5e834b1, after the detector's taper): its vi = 0.6 V run with the AC analysis found its
  operating point only by ngspice's pseudo-transient, with gmin stepping off and on, so ref_spur,
  static_phase and dr6_vmid_spread had 19 of 20 samples and signoff said FAIL. Cause: the AC
  analysis's operating point has no .ic on the divider's and detector's dynamic nodes, and gmin
  stepping's Newton stopped at its 100 iterations; the same deck without the AC, or with gmin
  stepping on and itl1=1000, converged directly (vmid 0.60281 V both; 01:40-01:48 UTC). Fix:
  itl1=1000 in bench/decks/pfdcp.sp. Samples 1 to 17 at tt all gave values (`signoff sim
  signoff/thulc8.toml pfdcp --corner tt --samples 17`, 01:48-01:56 UTC), and with samples 18 to
  20 (bench/pfdcp.py, THULC8_SEED) vmid's 3 sigma reads 0.5906 to 0.6095 V.
- **Two layout builds at once broke one of them.** Two fresh clones' `make layout` together: one
  Magic run of vco_vari failed reading /tmp/SVaricap_code_pre.py. Cause: the kit's KLayout PCell
  library writes each PCell's preprocessed code to the temporary folder under a fixed name and
  deletes it after loading. Fix: each cell's Magic run has its own build folder as TMPDIR.
- **The supply model and the whole transistor loop disagree at a 2 MHz tone on vdda** (tt,
  `python3 bench/sweep_supply.py --corner tt --loop-tone 2`, 23 Dec 12:32-13:18 UTC, two runs of
  650 ns from the same start, with and without 10 mV peak on vdda; read by coherent detection of
  the edge shifts). The VCO output moves 42 ps per V of vdda at 152 degrees (33 to 53 ps/V as the
  trend read beside the tone goes from order 0 to 3) against the model's 58 ps/V at -24 degrees:
  about the size, nearly the opposite sign. Cause, as far as the same runs show it: the feedback
  edge itself moves 69 ps/V at 166 degrees (earlier as vdda rises), of which the divider's own
  delay, the feedback edge less the output's, is only 30 ps/V at -175 degrees, which the model
  has (its div path, 34 ps/V); the rest is the size of the pump offset per volt of vdda that the
  pfdcp bench reads (-82 ps/V at tt, pending dr6_pump_offset), a path the model leaves out
  (pending sij-pump-offset); vp carries 0.10 V per V of vdda at the tone. Fix: not made; the
  model needs the pump-offset path from a blocks-bench figure, and the pumps their supply
  rejection. At 10 MHz (same start, `--loop-tone 2 10 --reuse-floor --periods 2`, 13:35-13:51
  UTC, two periods read) the transistors are 2.9 times the model: the VCO output 145 ps/V at 26
  degrees against 50 ps/V at -33, and the sampling edge 1.05 ps rms for 20 mV peak-to-peak, over
  the specification's 0.7 ps, where the model reads 0.36 ps. vp carries 0.23 V per V of vdda at
  10 MHz (0.10 at 2 MHz), where the model's only path into vp is vmid's, 43 dB or more below
  vdda; what moves vp (the pumps' currents or a coupling into R_p and C_r) is not isolated yet.
  The sampling edge less the VCO output's moves 4 ps/V at both tones in the loop, against 0.2 to
  0.4 ps/V from outbuf's push on vddv alone; the push deck feeds outbuf an ideal 50 uA where the
  chip feeds it from bias_cgm on vdda (not isolated either). At slow, 2 MHz (`python3
  bench/sweep_supply.py --corner slow --loop-tone 2` at e097831, 13:33-14:21 UTC): the VCO output
  133 ps/V at 149 degrees (118 to 151 over the trend orders) against the model's 55 ps/V at -10,
  the feedback edge 162 ps/V (pfdcp: -134 ps/V at slow), the sampling edge 0.93 ps rms, over 0.7.
- **Two noise decks of the blocks bench found their operating point only by ngspice's
  pseudo-transient** (noise_edges at tt, noise_cp at fast; CI run of 046cc7b; pending
  op-fallback-kept). Causes: noise_edges' divider nets have no DC path without a clock; noise_cp's
  `optran 0 0 1` line overrode its options, so it ran with no direct iteration and no gmin
  stepping whatever they said, and the runner's redo with gmin stepping toggled (an `.options`
  edit) changed nothing; each of its four noise lines finds the operating point again, and at
  fast source stepping failed in one of them. Fix: noise_cp runs `optran 1 1 1` (direct, gmin,
  source, then the transient); sim.gmin_toggled toggles an optran line's gmin field. noise_edges
  has 1 Gohm shunts on the divider's nets (paths.shunt_lines) and runs twice: the first run finds
  fb's second rising edge and refbuf's delay, the second moves tref so that refbuf's output meets
  that edge and saves 1.6 ns before it to 1.4 ns after it (the fallback's window, timed by hand
  to its divider state, missed xt3's input edge with the shunts). Both decks now start from a
  direct operating point at tt, slow and fast (23 Dec 19:15-19:46 UTC, the tree of 15b4de7+, the
  decks run alone by hand on the 2bb2b32 blocks bench's figures; old against new). noise_edges:
  div 655.5 / 895.7 / 583.3 fs -> 658.9 / 892.1 / 596.5 fs (+0.5 / -0.4 / +2.3 %), pfd 427.9 /
  627.8 / 291.9 -> 429.8 / 621.4 / 293.7 fs (+0.4 / -1.0 / +0.6 %), refbuf unchanged (57.38 /
  84.05 / 42.17 fs); the old slow and fast figures are the CI run's to the last digit. noise_cp:
  cp_p unchanged at every corner; cp_i's white level 2.517 / 2.576 / 2.133 -> 2.649 / 2.574 /
  2.223 e-24 A2/Hz (+5.3 / -0.1 / +4.2 %), its corner 49.4 / 57.8 / 51.7 -> 47.1 / 57.9 / 49.6
  kHz (every corner's start now by gmin stepping, which at tt and slow had been by source
  stepping: cp_i's figures move with the start's method, cp_p's do not). The edges deck costs
  about 80 CPU-s more a corner (two runs, to 12 ns and a 3 ns window). The whole noise group
  (`python3 bench/noise.py --figs FILE --corner C`, FILE the same figures, tree of 5970cf8,
  20:32-20:36 UTC) printed op_fallback_kept 0 and op_fallback_redone 0 at tt and fast, 2.0
  CPU-minutes each, with the same figures.
- **The VCO and the divider were never swapped alone into the behavioural loop** (pending
  swap-vco-divider): bench/swaps.py left them out for the cost of their 8 GHz time step. Fix:
  two single-block swaps in bench/swaps.py on loop_behav.sp, every other block ideal, 0.6 us at
  4 ps steps: the transistor VCO (band 93, tail 14, vi0, vddv, vbv and vmid at the whole loop's
  tt levels, the VCO bench's load, an ideal /32) settles to 23.9 ps, the transistor divider fed
  by the phase integrator's 8 GHz outputs to -129.2 ps, still closing at 0.5 mV of vi a cycle
  (both within the swaps' 250 ps; `THULC8_CORNER=tt python3 bench/swaps.py divider vco`, tree of
  789a788+, 23 Dec 21:14-21:40 UTC). Cost at tt: 25.3 CPU-minutes for the two (the divider about
  6.5, the VCO about 19); slow and fast not run.
- **The model's outbuf path left out outbuf's bias** (pending model-outbuf-push). The model took
  outbuf's static push on vddv at every tone, 0.31 to 0.68 ps per V of vdda at tt, where the whole
  loop's sampling edge less its VCO edge moves 3.99 / 3.91 ps/V at 2 / 10 MHz at tt and 1.98 at
  slow (the runs above). Cause: outbuf's tail mirrors bias_cgm's ib_ob, which is fed from vdda and
  carries 25.3 to 26.6 uA per V of vdda at tt (30.7 to 25.8 at slow: the output mirror's
  conductance), and the sampling edge moves 0.155 ps per uA of it at 1 and 10 MHz (0.117 at 50
  MHz): 4.0 ps/V, in phase with vdda; the push deck fed an ideal 50 uA. Fix: outbuf_bias_ac.sp
  measures outbuf's current from bias_cgm and its transfer from vdda at the model's tones;
  outbuf_push_tone.sp, fed that current, runs a tone on vddv and one on the current at 1, 10 and
  50 MHz (the io group, bench/io_blocks.py); the model takes P_v v_vddv + Q_b Y_b A, magnitude and
  phase interpolated in log f. The two steps against bias_cgm itself in the push deck (tt, 10 MHz,
  by hand at c795ff5+, 23 Dec 19:13-19:28 UTC): 4.076 ps/V at -7.3 degrees against 4.077 at -6.7,
  at 1.1 against 4.8 CPU-minutes a tone, so the group keeps the two steps; 62 steps a VCO cycle
  instead of 125 moves the push 1.3 % (vddv) and 0.6 % (bias) at 50 MHz. The model's outbuf path
  against the loop (`python3 bench/sweep_supply.py --corner tt` and `--corner slow` at cccc23d,
  19:38-20:03 and 20:12-20:32 UTC): tt 3.79 ps/V at 6 degrees (2 MHz, interpolated) and 3.93 at
  -13 (10 MHz), slow 2.06 at 8 (2 MHz); sij 482 / 800 fs at tt / slow (470 / 790 in the CI run of
  046cc7b), the outbuf path's share 27 / 13 fs at the worst tone, where the earlier sweeps had 3 /
  9. The static push with the corner's current from bias_cgm differs from the ideal 50 uA's: at
  slow 2.96 fs/mV of vddv at 1 MHz against 5.13.
- **The transistor supply tone at fast took twice the time planned.** `python3
  bench/sweep_supply.py --corner fast --loop-tone 2` at c795ff5 (23 Dec 19:10-22:03 UTC, one
  ngspice at a time): band 111, tail code 18, vi 0.6257 V; each whole-loop run of 650 ns took
  about 70 CPU-minutes (140 for the two), where tt's took about 35. Read with the model of the
  fast figures of 18cf113 (`--reread --figures-of`): sampling edge 21.1 ps/V at 3 degrees, 149 fs
  rms (within 0.7 ps), against the model's 50.2 ps/V at -29; VCO output 16.9 ps/V at 0 degrees
  against 47.0 at -32; sampling less VCO 4.27 ps/V at 14 degrees against the model's outbuf
  path 4.37 at 11. Cause of the cost: not examined.
- **The cold-start deck stopped again once the three blocks' changes met (time step too small at
  xbias.enb at a reference edge, 1.28 us at tt and 1.38 us at fast; slow ran), on the tree that
  merges the ready comparator, the regulator's amplifier and the divider's TSPC output stage
  (`THULC8_CORNER=C python3 bench/coldstart.py`, tree of e899e77, 24 Dec 01:10 UTC); each branch
  alone had run at those corners. Cause, as far as read: the simulator's step control at the
  reference's edges coupled onto vdda, as in the earlier stops (not examined further): the same deck ran with gear at
  tt, slow, fast, slow_cold, ss_bcs and ff_wcs (gates within 0.06 mV of trap) but stopped at
  fast_hot_low (1.06 us). Fix (the deck): steps of at most 0.5 ns (was 1 ns), trap at xmu 0.45 kept.
  It runs at all seven corners: gates 0.74 / 1.83 / 0.62 mV at tt / slow / fast, 38.35 / 1.56 /
  5.18 / 6.60 mV at slow_cold / fast_hot_low / ss_bcs / ff_wcs, ready and pgood with no glitch,
  40-49 CPU-s a run against 30-36 (the deck by hand through bench/coldstart.py's reader, tree of
  e899e77, 01:20-01:33 UTC). A shunt of 10 TOhm on every node (rshunt) also ran at tt and fast; not
  kept, as it adds to the circuit.
- **The whole loop stopped at slow and fast in the CI run of 7fac98b (24 Dec 01:34-02:10 UTC).**
  At slow the bisection in band 73 ran 7 times, every run low (vi 0.594 to 0.753 V, 7.956 to
  7.998 GHz): its step used K_i at 0.6 V and K_i falls toward 0.9 V, so each step covered about half
  the gap. Fix (bench/loop.py): while the runs stay on one side, twice the secant's step, to reach a
  bracket (on that run's seven points, with a test, the new rule meets 0.01 % within five runs).
  At fast R2-1's run (vi held at vmid, no .ic on vi) found no operating point, not even by the
  pseudo-transient ("trouble with node ref" at the initial time point), in band 98. Fix: a nodeset
  of vi at 0.6 V in the held runs; the same deck with it found its operating point directly at fast
  and at tt (the CI run's decks by hand with a 20 ps transient, 02:20-02:32 UTC). In the CI run
  of 2357f31 (24 Dec 02:33-03:11 UTC) the loop locked at all three corners, each bisection within
  0.01 % after 4 runs (slow: band 73), and R2-1's runs at fast found their operating point.

## Layout (the drawn VCO core: vco_pair, vco_bank, vco_varp, vco_vari)

- **The pair's first draft coupled 21.9 fF between outp and outn and 32 fF from each to tail.**
  Cause: adjacent finger rows put outn 0.24 um from outp (Metal2 bands and Metal1 gate bars),
  and the output straps were 0.6 um apart. Fix: row pitch 3.05 → 3.65 um, bands 0.45 um apart,
  straps 3.6 um wide and 1.2 um apart: 12.4 fF between the outputs, 25.7 fF to tail.
- **A varactor set's MIM bottom plates floated.** Cause: the kit's cap_cmim generator joins the
  bottom plates of an array only within a column. Fix: Metal5 tabs across the columns.
- **Generator transistors broke pSD.i/pSD.j** (vco_varp's bypass, vco_bank's switch with its
  guard ring). Cause: with one gate contact left off, the generator puts the implant too close
  to the gate. Fix: both gate contacts kept, the wiring taken round them.
- **Hand-painted contacts failed Cnt.c, Cnt.g2 and M1.c1.** Cause: Magic's IHP contact layers
  (psc, nsc) are the cut itself. Fix: taps drawn as diffusion with the contacts 0.12 um inside.
- **TopMetal1 bars 0.9 um from MIM top plates failed TM1.b** (1.64 um). Fix: the bars moved out
  and joined through the generator's tabs.
- **The long bias rhigh of vco_vari failed LVS on its length** (3720 um in the schematic, 3767.8
  drawn with its bends). Cause: the kit's PCell takes l as one segment's length and adds the
  bends. Fix: the schematics give what is drawn, l=38.08u b=95 (vco_vari) and l=52.03u b=51
  (vco_varp); the model's value stays within 0.01 %.
- **The bank's vertical outp/outn straps coupled 697 fF across the tank.** Cause: about 64
  TopMetal1 straps 145 um long side by side, 1.75 um apart. Fix: horizontal straps over the
  units' two MIM rows, 7 um apart (15 fF), under a half-turn symmetry of the whole array.
- **Units with their own switch nodes broke LVS and the benches' probes.** Cause: the schematic's
  m = 2^k puts a bit's units on shared nodes np_k and nn_k, and symmetric unnamed nets also lose
  the names the benches probe (xbank.npK). Fix: the bits grouped and each bit's units joined.
- **The extracted core cost the VCO bench 2 to 5.5 times its CPU time.** Cause: Magic writes a
  device a finger or a unit (vco_pair: 104 transistors for 2), and ngspice evaluates each; the
  bank's 254 bias resistors each left a floating body net with capacitors to its neighbours (5735
  capacitors on 293 nets), and the bench went from 176 to 971 CPU-s at tt. Fix: (1)
  layout/merge_parallel.py writes identical parallel devices once with m, exactly (the pair alone
  extracted: the same six digits of f_low, f_high, overlap and K_p, 373 → 173 CPU-s); folding
  fingers into one device of ng fingers was tried first and refused: it moved f_high by 4 %
  (8.875 → 9.238 GHz), because the kit's model gives ng > 1 other edge terms. (2) One bias
  resistor pair a bit instead of one a unit (the bit's units share np_k/nn_k): 533 capacitors on
  53 nets, 178 CPU-s at tt.
- **The band fell below f_high on the extracted core:** 6.73 to 8.04 GHz at tt against 7.17 to
  9.15 on the schematics (8.16 GHz at least). Cause: the drawn core adds about 20 % to the tank's
  capacitance: per side about 58 fF of the pair's wiring, 80 fF of the bank's, and the varactors'
  MIM bottom plates (gate nodes) 33 and 43 fF to the substrate, which reach outp through the
  4 and 6 pF coupling MIMs. Fix: the main coil 0.45 nH instead of 0.55 nH (spice/coils.sp): 7.47
  to 8.91 / 7.33 to 8.85 / 7.60 to 8.96 GHz at tt / slow / fast, K_p 372 / 375 / 389 MHz/V
  (`signoff sim signoff/thulc8_vco.toml vco`, 22 Dec 20:26 UTC).
- **The one-pair-a-bit bank made the small bits' steps uneven.** Cause: bits 0 to 4's switch-node
  lines run out to their resistor pair on 0.52 um tracks, which doubles their wiring (np0 3.9 →
  7.8 fF a unit), so an off unit of those bits switches a smaller step. On the extracted core the
  largest step is 0.27 % and one carry goes the wrong way by 0.09 to 0.10 % (vco_lsb_min_pct,
  same run), well within the overlap of 92 to 94 %. Not mended in this issue: each low bit's own line with its resistor pair
  at its group's end would remove the crossing.
- **Larger bank units did not restore the range to 7.3-9.1 GHz** (own rows dr11_bank_low and
  dr11_bank_high, second attempt). Tried: each unit's MIMs 2.5 um instead of 2.16 um and its
  switch 6.2 um instead of 4.6 um (1.34 times the switched capacitance; drc, lvs and pex passed).
  Seen: 6.92 to 8.46 GHz at tt with the 0.45 nH coil, a range of 1.223 against the 1.247 that 7.3
  to 9.1 GHz needs, because the code-0 capacitance grew with the unit (+76 fF across the tank:
  the wider switch's junction and the larger plates' wiring); the start-up margin fell from 1.70
  to 1.52 at tt (`signoff sim signoff/thulc8_vco.toml vco --corner tt`, 22 Dec 21:05 UTC). Not
  kept: the layout and schematic went back to the 2.16 um unit, and both rows stay pending.
- **CI goes over its 200 CPU-minutes with the extracted core.** The stopped CI run of 98f585b
  had spent about 230 CPU-minutes before its faults: blocks 52 (36 on the schematic core),
  pfdcp 71 (52), the loop about 90 (80), the drawn core's own bench 13; the CI runs of 2eac9b7
  and d720f5b took 214.9 and 219.1 in all. Causes: (1) each VCO simulation costs 25 to 40 % more
  with the extracted cells, and four benches measure the VCO; (2) the loop's first free run, in the
  VCO bench's band, was lost at most corners: the whole loop's VCO runs 1.33 to 1.40 % above
  the bench's curve (vbv-level, the tail code), so the band was chosen again; (3) a fault reruns its row's bench, and the R_p fault's
  row stood on the blocks bench (13 to 17 CPU-minutes at tt); (4) signoff counts a command bench
  as one core while the blocks, loop and VCO benches ran two or three ngspice runs each, so up to
  14 runs went at once on 8 cores in d720f5b's run (measured from its run folders' times).
  Fixes: (1) the VCO transients at 4 ps
  steps instead of 2 ps, with trap's frequency warping taken out (bench/vco.py trap_unwarp: an
  LC tank read at f with steps h is at tan(pi f h)/(pi h); 2.4 against 4.1 CPU-s a run; code
  64, vi 0.6 V, tt: 8.1452 / 8.1459 / 8.1468 GHz unwarped at 2 / 3 / 4 ps against 8.1446 from
  the h^2 extrapolation), and the pushing deck at 4 ps; (2) the loop's first band from a prior
  ratio, kept while viwin would not re-centre; (3) the R_p fault's row on a model bench of its
  own (bench/model_bw.py: the VCO's tuning group and the pumps' model decks, 2.8 CPU-minutes at
  tt alone); (4) every command bench but the loop runs one ngspice run at a time. Tried
  and not kept: signoff on five cores with every bench at one run, after copies of the pfdcp
  bench's vi = 0.3 V deck took 7.43 / 7.59 / 7.69 CPU-s a run with 1 / 2 / 4 at once and 9.69 /
  9.77 / 9.67 with 6 / 8 / 10 (23 Dec 01:40 UTC): the CI run of 901301b took 210.1 CPU-minutes
  and 59.0 minutes (the loops waited for the samples), so all cores again. (5) the VCO's tuning
  transients read 4 cycles in 1.75-2.5 ns instead of 8 in 1.75-3.15 ns (7 ppm apart at code 64,
  tt; 2.35 against 3.05 CPU-s a run). Tried and not kept: the phase-noise ISF deck at 4 ps (at
  tt, on the schematics: pn at 1 MHz -111.48 against -111.27 dBc/Hz at 2 ps, but the tail ISF's
  mean 0.035 against 0.042 per pC and the flicker corner 541 against 586 kHz). With all eight
  cores and the loop at two runs (CI run of 351a8fb) it took 234.1 CPU-minutes, the pfdcp samples
  72.2 against 64.1 on five cores: CI is back on five cores with the loop at two runs. The CI
  run of 062f7bd, on the next session's machine, took 98.7 CPU-minutes and 22.6 minutes (blocks
  19.4, loop 38.0, pfdcp 30.4), its block, pfdcp and model figures the same to the last digit as
  1e1184d's: the pfdcp bench's vi = 0.3 V deck took 4.5 CPU-s alone there against 7.43 (08:44
  UTC), and its vi = 0.6 V deck 5.0 CPU-s alone, 5.35 with five at once and 5.5 with eight
  (07:16 UTC). So most of the drop is the machine's; the loop bench's new start (one bisection run at tt instead
  of two, no run at fast in a state its bisection misreads) is the rest. On a machine like the
  earlier one the same CI would come to 163 to 197 CPU-minutes (98.7 times 1.65 to 2), within
  the limit but close to it (an estimate, not a run). The CI run of 2bb2b32, which redoes the
  pfdcp runs that fell back (10 of 63), took 108.0 CPU-minutes and 24.6 minutes (pfdcp 35.0).
- **The loop bench stopped at fast with a per-corner first guess** (CI run of 351a8fb). Tried:
  the whole loop's ratio to the bench's curve guessed 1.006 at fast (read in band 107) instead of
  1.014. Seen: bands 103, 84, then 108, where the free-running VCO read 7.818 GHz at vi 0.591 V
  between 7.998 and 8.004 GHz at vi 0.587 and 0.598 V, so the bisection ended after its 7 runs.
  Cause: not found; the same 2.3 % drop was read in band 109 (98f585b) and band 113 (d720f5b),
  all at fast (pending, fast-vco-jump). Fix: 1.014 at every corner again, which converged at fast
  in two CI runs (bands 113, 84, 107).
- **A shorter VCO run in the pfdcp bench moved K_p by up to 8 %** (tried for CI cost, not kept).
  Tried: bench/decks/pfdcp_vco.sp with a 500 fC kick and the first vp triangle at 2 ns instead of
  3.5, and vi ramped four times as fast between the windows the fit reads (13.3 → 9.4 ns, 47.3
  against 50.8 CPU-s for the nominal run at tt). Seen: f within 0.01 % at each vi, but K_p
  295 / 315 / 298 against 312 / 319 / 323 MHz/V and K_i at 0.9 V 32 against 48 MHz/V
  (`signoff sim signoff/thulc8.toml pfdcp --corner tt --samples 0`, 23 Dec 00:27 UTC). Cause: not
  found (the varactor gates' charge follows the run's history, the bench's notes say so of the
  start). The deck went back to its 13.3 ns schedule.
- **With the extracted core the loop's error did not shrink after the second step at slow**
  (own row r3_15_err_shrinks, CI runs of 98f585b and 2eac9b7): loop_err_shrinks 0 with
  loop_err_shrink_ratio 1.048; the error stays within 75.7 ps and the VCO count is right in
  every cycle. Read from 2eac9b7's slow record (whole_edges.csv): after the second step the
  error does go back towards its level before the steps (-2.9 ps at cycle 15, -11.3 ps at cycle
  21, against -20 to -26 ps in cycles 3 to 7), but the row's baseline, the straight line through
  cycles 2 to 7 carried on, falls 1.68 ps a cycle because cycle 2 (-13.7 ps) is still in the
  start; carried to cycle 21 it reads the return as growth. The row was met at every corner in
  the CI run of d720f5b (bands 93 / 76 / 107) and left the pending list; the baseline's
  sensitivity to the start is not mended.
- **The bank's range, third attempt: less fixed capacitance in the bank** (own rows
  dr11_bank_low and dr11_bank_high). Analysis first: the tank's differential capacitance at
  8 GHz part by part, each cell alone at its DC bias (bench/decks/vco_cparts.sp, `python3
  bench/sim.py bench/decks/vco_cparts.sp --corner tt`, extracted core and with THULC8_SCHEMATIC=1,
  tree of 15b4de7+, 23 Dec 19:16 UTC), in fF across the tank, extracted (schematic):

  | part | code 0, vi 0.9 V | code 127, vi 0.3 V |
  |---|---|---|
  | pair | 172.4 (135.3) | 172.4 |
  | bank: units, their wiring, CF, straps | 307.8 (187.6) | 535.0 (490.1) |
  | varp at vmid (MIM bottom plates in it) | 52.0 (34.4) | 52.0 |
  | vari | 55.0 (32.5) | 117.4 (101.1) |
  | main coil's winding (spice/coils.sp) | 73.5 | 73.5 |
  | next stages (vco_load.sp) | 42.2 | 42.2 |
  | wiring in spice/vco.sp | 5.0 | 5.0 |
  | sum | 707.9 | 997.5 |
  | from the transient's f and 0.45 nH | 706.7 (8.925 GHz) | 1007.0 (7.476 GHz) |

  So 300 fF switch (the bank 227, 302 on the schematic; vari 62; the large signal 10), and
  7.3-9.1 GHz needs Cmax/Cmin 1.554 against 1.425. The drawn core adds 160 fF at code 0: the
  bank's wiring 120 (in each off unit, per side, 1.26 fF from the switch node np to vss, 0.35 to
  its gate line and 1.57 to nn, which counts twice: 4.7 fF beside the switch's own 4.0 fF behind
  each 7.6 fF MIM; the straps 26; CF, a fixed 4u MIM across the tank left from centring the
  schematic's band, 24), the pair's wiring 37, the varactors' MIM bottom plates 40. A unit model
  (C_m in series with C_x, plus the fixed part) gives attempt 2's ratio as measured (1.496).
  Tried: CF taken out (schematic and layout), and the odd columns of units mirrored so that
  neighbours face np to np and nn to nn (np to nn 1.57 -> 1.31 fF a unit): the bank 274.4 / 509.6 fF
  at codes 0 / 127 (cparts, 19:40 UTC). Seen with the 0.45 nH coil: f 7.580-9.146 / 7.440-9.097 /
  7.712-9.172 GHz at tt / slow / fast, a range of 1.207 at tt (1.193 before), overlap 92.7 %,
  K_p 380 / 388 / 395 MHz/V, largest step 0.291 % at tt, gm Rp/2 1.72 / 1.38 / 1.93 (`signoff run
  -j 1 signoff/thulc8_vco.toml`, the tree of 15b4de7 with the change, 19:47-19:56 UTC: DRC, LVS,
  extraction and the faults passed, SIGNOFF PASS). f_high passes 9.1 GHz only because the whole
  band moved up 1.4 %: f_low moved away from 7.3 GHz, and at fast to 7.71 GHz against the 7.84 GHz
  row, where the whole loop runs 1.3-1.4 % above the bench's curve; a coil that keeps f_low at
  7.48 GHz (about 0.461 nH) would read about 7.48-9.02 GHz at tt, meeting neither. Not kept: the
  layout and schematic went back (CF and the unmirrored array).
  Why 7.3-9.1 GHz is out of reach with this unit: after this attempt 1.554 needs either 120 fF
  less fixed capacitance at both ends (the pair, the coil's winding and the next stages are 288 of
  the 400 fF outside the bank, and set gm and the load), or each off unit's switch-node wiring cut
  from about 4.0 to 1.6 fF a side. The unit alone, extracted with its Metal2 erased (Magic, the
  switch's own contacts and Metal1 only), still carries 0.56 fF to the substrate, 0.07 to the
  gate and 0.66 to nn: 2.0 fF a side, above 1.6 with this 4.6 um switch, before its MIM's bottom
  plate (0.38 fF). Larger MIMs on the same
  switch (1.34 times) reach 1.566 in the unit model, but the on units' loss grows 1.8 times: gm
  Rp/2 about 1.4 at tt and about 1.2 dB less Rp at 8 GHz, where vco_pn_10mhz holds by 0.73 dB at
  slow (estimated from vco_cparts.sp's losses, not run).
## Logic flow (flow/, bench/flow.py)

- **The detailed router took 346 s, 17 passes, to clear its last marker** (first run of the flow,
  23 Dec 12:33 UTC, CORE_UTILIZATION 45, PLACE_DENSITY 0.60: 7.2 CPU-minutes in all, of a CI
  budget of 200). Cause: a dense core; one Metal3 spacing marker stayed through the stubborn-tile
  passes (about 25 s each). Fix: 40 % and 0.55 (238 s, 5 passes; the flow 5.0 CPU-minutes, DRC 240 s,
  the whole bench 10.5 CPU-minutes); 35 % routed in 186 s, but its DRC run took 382 s (beside
  another flow run) against 250 s at 45 %.
- **The clock tree had sg13g2_buf_16 at every leaf** (same run): typical power 3.71 mW, 1.49 of it
  the clock. Cause: the tree builder's stock buffer choice. Fix: CTS_BUF_LIST of buf_2, buf_4 and
  buf_8 (3.31 mW on the same floorplan at 35 %).
- **The kit's decks do not say a failure by their exit status alike** (found while writing the
  bench, on sg13g2_inv_1): run_drc.py exits 1 when it finds markers, run_lvs.py exits 0 when the
  netlists do not match. Fix: the bench counts the DRC report's markers and the LVS database's
  unmatched entries, and holds each against the tool's exit status and log (a disagreement fails).
## The crossings (`make crossings`: ss cold, ff hot at 1.14 V, each process with the other's passives)

Figures from the run of `make crossings` at a965a88 (23 Dec, 13:18-13:28 UTC, the table in the
blocks at the crossings); runs by hand with one deck changed name their time. Each stands on the
pending list unless its note gives a fix.

- **cml_div2 stopped dividing below 3.8 GHz in at ss_bcs and 3.9 GHz at fast_hot_low** (its fmax
  deck's 0.1 V-a-side clock; at 2.5 GHz in it ran at 2.10 GHz of its own, ss_bcs). The VCO reaches
  7.72 / 7.61 GHz there, 3.86 / 3.81 GHz into it. The deck's clock was what cml_div2_in gave at
  ss_bcs (0.20 V peak-to-peak a side at 8 GHz in from the VCO's 0.35 V; 0.37 V at fast_hot_low,
  where the deck was pessimistic). Cause: the tail-less latches' track and hold sides shared the
  clock's overlap current about equally (8u clock devices, 10u pairs on both sides); with the low
  gain of 125 °C and bcs resistors the hold side no longer won it, and the two latches ran as a ring
  at 2.1-2.2 GHz that a 0.1 V clock locks only near twice that. Not kept (the fmax deck's list run
  from 1.5 GHz without its stop, by hand, 19:20-19:45 UTC): hold pairs 14u (divides 2-5 GHz at
  ss_bcs, but 4.5 GHz at slow), track pairs 7u (from 3.0 GHz at ss_bcs), a 3u diode (less current:
  from 3.0 GHz and to 5 GHz), longer or shorter loads, hold clock devices 10u against 8u (to 5.0 GHz
  at slow). Fix: the hold side the stronger at the same current: clock devices 7.5u (track) and 8.5u
  (hold), track pairs 8u against the hold pairs' 10u (0892540). The fmax deck (list from 2.5 GHz,
  every point up to fmax must divide) now gives 6.0 / 6.0 GHz at ss_bcs / fast_hot_low (`python3
  bench/crossings.py --stage div2 --corner C`, tree of 15b4de7+ as committed in 0892540, 19:52-19:56
  UTC): DR-10 margins 1.29 / 1.31 over a965a88's VCO reach; by hand from 1.5 GHz it divides from 2.5
  / 2.0 GHz there and from 1.5 GHz at tt, slow, fast, slow_cold and ff_wcs. Cost: fmax 6.0 / 5.5 /
  6.5 GHz at tt / slow / fast (was 6.5 / 6.0 / 7.0); dr10_div2_margin 1.312 / 1.214 / 1.409
  (`THULC8_CORNER=C python3 bench/blocks.py`, 0892540, 20:30-21:12 UTC; 1.421 / 1.324 / 1.517 in the
  CI run of 046cc7b). The deck now drives through 560 Ohm at 0.71 V, cml_div2_in's new load.
- **cml_div2_in divided to 9 GHz, not 10, at ss_bcs**: DR-10's margin 0.970 against 1.1 over the
  VCO's 9.27 GHz reach (11 GHz and 1.21 at slow, whose resistors are wcs; CI run of 2bb2b32). Cause:
  its 1u x 1.6u loads are 441 Ohm with bcs resistors (525 at slow), and at ss, 125 °C the hold
  pair's gm R fell near 1: above 9 GHz the latch kept the frequency but lost its swing (op - on 0.09
  V peak-to-peak at 9.5 GHz against 0.32 V at 9 GHz; the deck asks 0.2). Fix: loads 1u x 1.9u (558
  Ohm at tt, 512 at bcs; 0892540): 11 GHz at ss_bcs (margin 1.19), 11 at slow (as before), 13 at tt
  (was 14), 14 at fast: dr10_div_margin 1.421 / 1.214 / 1.517 (the blocks runs above; 1.53 / 1.214 /
  1.517 before), 13 at fast_hot_low (was 12; `python3 bench/crossings.py --stage div1`, same runs as
  cml_div2's); its current falls (2.41 to 2.28 mA at tt: a lower output common mode, 0.71 to 0.68 V)
  and its output swing rises (0.20 to 0.32 V peak-to-peak a side at 8 GHz at ss_bcs), which cml_div2
  sees. 1.8u reached only 10.5 GHz at ss_bcs; 2.0u lost slow's 11 GHz.
- **No operating point for div_chain and pfd at ss, 1.14 V, -40 °C**: for the chain gmin stepping,
  source stepping and the pseudo-transient all failed (node ib1); the detector's deck found one only
  by the pseudo-transient, and the runner's redo with gmin stepping toggled none (node ref). 1 TOhm
  on every node (`.options rshunt=1e12`) was enough (runs by hand, 12:47-13:06 UTC). The chain: its
  1 Gohm shunts (div_chain.sp, since) are enough: it runs there without a fallback, fb 250.36 MHz,
  tap 62.21 MHz, delay 876.0 ps (`python3 bench/crossings.py --stage chain --corner slow_cold`, tree
  of 15b4de7+, 19:58 UTC), and with the old cells too (tap 62.19 MHz, 874.0 ps; 21:15 UTC). Its
  delay at tt / slow / fast is 692.6 / 837.4 / 574.1 ps against 689.5 / 831.6 / 571.5 with the old
  cells (same runner, the old cells' netlists, 20:05 UTC), its current 4.33 / 3.72 / 4.92 mA against
  4.50 / 3.83 / 5.11; the model's sij at slow reads 0.803 ps (blocks at slow, 0892540, 20:44-20:57
  UTC; 0.788 in the CI run of 046cc7b), its delay pushing -1717 ps/V against -1696. The detector:
  node rs, between the reset gate's two pmos (Mr1p, Mr2p), floats while ub and db are high at the
  start (the deck's .ic holds them there): both are off and only their leakage places it, too little
  at ss, -40 °C; gmin stepping then failed in the run at vddd = 1.05 V. Fix: 1 Gohm (noiseless) from
  xpfd.rs to ground in pfd.sp: no fallback at slow_cold (reset 271.59 ps, the fallback's run read
  271.56) nor at any other corner or crossing; at tt / slow / fast the reset moves 209.776 / 261.755
  / 175.573 to 209.799 / 261.774 / 175.589 ps, the 20 ps gain 20.688 to 20.695 ps at tt, the current
  0.03 %: every figure under 0.05 % (the deck alone through bench/sim.py's run at each corner,
  20:11-20:26 UTC). 1 Gohm on all 18 of the detector's inner nets gave the same. Every run's
  operating point still needs ngspice's dynamic gmin stepping, at tt too (not Newton alone); the
  other decks holding pfd are not changed.
- **The cold start at ff, 1.14 V, 125 °C stops at 1.064 us** (time step too small at xbias.enb,
  64 ns after en_bias rises; with rshunt=1e12 at 0.952 us, xbias.ng). Cause: the simulator, not
  the circuit. 1.064 us is a rising edge of the reference (0.9 us + 41 periods), and nothing moves
  near enb there: enb sits at its rail (30-120 uV, Mi1n on), ng, pg and vref run smoothly to the
  last point (deck cut at 1.07 us with bias_cgm's nodes written, tree of 15b4de7, 20:26 UTC). The
  same deck runs through with trap slightly damped (xmu=0.49), with gear, or with vrefs' vbv path
  changed (c585401, a cell that does not touch bias_cgm's enable): a step-control failure of the
  trapezoidal rule, not a snap or an oscillation. Fix (the deck): `.options method=trap xmu=0.49`;
  the cold start now runs at fast_hot_low with every row met (r3_14_gates 1.55 mV, rails settled
  1.79 us after the sequencer's start, ready clean), and at tt, slow, fast and the other three
  crossings its figures move 0.1 mV and 3 ns at most against undamped trap (`python3
  bench/coldstart.py` at each corner, tree of c585401+, 20:35-20:43 UTC); with 15b4de7's vrefs it
  runs through too (3.6 us, by hand, 20:34 UTC).
- **r3_14_gates read 82.9 / 6.3 / 22.7 mV at slow_cold / ss_bcs / ff_wcs** (against 5 mV). Cause:
  not the bypass switches (the gates follow vbv within 2 mV all through the bypass) but vbv: at
  -40 C vmid arrives about 0.1 us after the tank's step to vddv, the replicas clamp the lifted
  gates to the low vmid, and Rv3's 2.3 uA then slews vbv and the gates' ~38 pF at 60 mV/us: vbv
  was 85 mV short when byp opened (slow_cold; `python3 bench/coldstart.py` at slow_cold, tree of
  15b4de7, 23 Dec 19:12 UTC). Tried: Rv3's current x4 with Mrep2 x4 (m=95, Mrep's density):
  4.9 mV at slow_cold, but 8.6 / 10.8 mV at slow / ss_bcs: the larger current lifts vmid 3-9 mV
  through its buffer while fast, and vmid drops back when fast ends, under the held gates (not
  kept). Fix (vrefs): Rv3 x3 (31 kOhm), Mrep2 83 replicas at 0.82 of Mrep's density, so vbv - vmid
  sits under its final value by about that drop, Msw6 30u; Msw4 stays 4u (12u coupled vdda onto
  vbv: path_vbv 0.0071 V/V at slow). r3_14_gates -0.3 / +2.3 / -2.1 mV at tt / slow / fast and
  -1.9 / +3.6 / -4.2 mV at slow_cold / ss_bcs / ff_wcs, every other cold-start row met at the six
  (the same bench at each corner, tree of 15b4de7+, 20:00-20:08 UTC); ff_wcs keeps 0.8 mV, mostly
  vddv's 4 mV sag after fast ends, which moves the held gates; fast_hot_low does not run
  (crossings-coldstart-ffhot). vmid now leaves its 5 mV band while fast at the hot corners
  (cs_vmid_settle_us 1.45 us at slow, 1.75 at ss_bcs, against 2). path_vbv_max_mag 0.00359 /
  0.00512 / 0.00323 (`python3 bench/paths.py` with rail loads written by hand, same tree; the CI
  run of 046cc7b read 0.00345 / 0.00508 / 0.00328). dr2_ready_clean at slow_cold (not this row)
  reads 34 crossings against 42. The whole blocks bench with this vrefs and the damped cold-start
  deck (`python3 bench/blocks.py` at tt and slow, tree of 5880ba2, 20:51-21:40 UTC): every row as
  in the CI run of 046cc7b (misses only sij at slow, 0.788 ps, and the stretch rows), path_vbv
  0.00355 / 0.00515 V/V, the gates' bias noise 12.1 / 12.8 dB under the tank; fast not run.
- **The start-up mend above did not survive vbv's re-centring** (crossings-gates, third attempt).
  It was made on the vrefs of 15b4de7; the re-centred vrefs (8fabe37: the replica at 0.3 uA, Rv3
  50 kOhm with 16 start-up replicas, Cvf 30 pF) changes the density it matched. Tried on the merged
  tree (e500df8, `THULC8_CORNER=C python3 bench/coldstart.py` in copies with Mrep2 changed, 23 Dec
  21:46-22:06 UTC): Rv3 31 kOhm, Msw6 30u and Mrep2 at 16 / 18 / 20 / 22 / 28 / 36 replicas. r3_14_gates
  at tt / slow / fast: 12.4 / 16.0 / 9.7, 8.9 / 12.0 / 6.6, 5.8 / 8.4 / 3.7, 3.1 / 5.1 / 1.2,
  4.1 / 3.2 / 5.3 and 11.3 / - / 11.8 mV; at slow_cold 1.5, 3.5, 5.3, 6.9, 10.9 and 15.1 mV: the count
  that meets slow_cold (16) misses tt by 7 mV, and none holds 5 mV at tt, slow, fast and slow_cold
  at once. Not kept: vrefs keeps 8fabe37's start-up path (0.79 / 1.52 / 0.62 mV at tt / slow / fast,
  39.7 mV at slow_cold, same runs). Analysis: a start-up current through replicas sets vbv - vmid
  while fast by the replicas' density, and the error that matters is the gates' step when vmid
  drops back at the end of fast; the density that cancels it moves with process and temperature by
  more than the 5 mV window allows. A start-up that settles vbv itself (a buffer on vbv while fast,
  closed on the replica's own value) is the next step, a new circuit, not a resize.
- **Rows met at tt, slow and fast (CI run of 2bb2b32) and missed at a crossing**: r3_14_gates 82.9 / 6.3 / 22.7 mV
  (slow_cold / ss_bcs / ff_wcs, against 5 mV; mended above, then lost to vbv's re-centring); refs_ready crosses vdd/2 42 times in the cold
  start at slow_cold (dr2_ready_clean); ldo rejection at 1 MHz 28.2 dB at slow_cold (30);
  VCO pushing by vddv -82.0 MHz/V at slow_cold (±40); sampler hold isolation 15.9 dB at
  fast_hot_low (30). Without a row: lockwin_ok 0 and K_i 60.6 MHz/V at vi 0.75-0.9 V (11 times
  less than at 0.3-0.45 V) at slow_cold. Causes not examined.
- **The sampler's hold isolation is 15.9 dB at fast_hot_low** (against 30; off margin 164.6 mV at
  the 0.2 V input, 36.8 dB at 0.3 V: about 0.19 dB a mV at 125 C; ss_bcs at the same temperature
  reads 233.7 mV and 34.7 dB). Cause: sub-threshold conduction at 125 C, and at ff about 70 mV
  less off margin than at ss: 22 mV of it is the replica's current, whose mirror M5 (0.8u beside
  M4's 4u) gives 21 % more at ff (I5 RH 0.127 V against 0.105), the rest the gate's smaller and
  less symmetric swing (0.474 V, its low 0.230 V under vb against 0.261 at ss_bcs). Three
  attempts, none kept (the sampler deck alone by hand at fast_hot_low and tt, and `python3
  bench/crossings.py --stage io` at tt, slow, fast and fast_hot_low, tree of 49bcd30+, 20:13-21:05
  UTC): (1) MR as seven copies of the switch (the replica at 1/7 of its density, vb lower by
  n kT/q ln 7): 31.0 dB at fast_hot_low and 56.3 / 48.2 / 60.0 dB at tt / slow / fast, but the
  switch's on-resistance at the top input 1421 / 2123 / 1210 ohm against 650 / 873 / 598 and its
  bandwidth 0.53 GHz against 1.10 at tt: the track pays for the hold, which no row judges, so not
  kept; (2) more swing: R1 and R2 2.9u long with MR four copies gave 0.494 V and 25.4 dB, the tail
  1.3 times (M3 m=65) with six copies 0.499 V and 29.2 dB (1487 ohm): the pair's steering, not R,
  limits the swing; (3) M5 a unit of M4 (4u) with MP5 five units and RH 23.1u: I5 RH 0.105 V at
  fast_hot_low as at ss_bcs, 18.8 dB there and tt / slow / fast unchanged (40.1 / 33.7 / 43.3 dB,
  40 uA more from vddv); with MR five copies on top 31.6 dB, but 1221 ohm at tt. Analysis: with a
  0.47 V gate swing at fast_hot_low, 30 dB needs about 240 mV of off margin at the lowest input,
  which the replica can only buy with the top input's overdrive (about 50 mV at every corner,
  on-resistance x1.9 at tt); meeting it without that needs a larger gate swing than outbuf's pair
  gives on vddv. Pending crossings-sampler-hot.
- **The divider chain deck's operating point came from ngspice's pseudo-transient at tt** (kept
  in the blocks and loop benches' figures). Its redo with gmin stepping toggled fell back too
  (`python3 bench/blocks.py` at tt, 23 Dec 12:34 UTC). Cause: the TSPC stages' dynamic nodes have
  no DC path. Fix: `.options rshunt=1e9` in div_chain.sp: a direct operating point at tt, slow and
  fast; the fallback's start had read the chain's delay 3 ps short at tt (686.5 against 689.5 ps;
  slow and fast unchanged, 831.6 and 571.5 ps). The same shunts in noise_edges.sp give it a direct
  operating point too, but its saved window is timed to the fallback's divider state and its edge
  search then fails (xdiv.xt3): not changed, pending op-fallback-kept.
- **With en_cp low and hold_vi high the whole loop's VCO moved with the reference present** (R2-1,
  first attempt). The bisection's accepted run made again with the reference running from 2 ns:
  101 ppm above the run without it, vp up to 2.27 mV off vmid over 10-16 ns (`python3
  bench/loop.py` at tt, the tree of 1807dc5, 23 Dec 14:40 UTC). 2.27 mV at K_p 375 MHz/V is
  0.85 MHz, the shift seen, so vp's move explains it; whether the pumps leak while disabled or the
  reference's edges through refbuf and the detector move vddd and so vmid is not separated yet.
  Not mended; pending R2-1-loop.
- **The VCO's pushing by vddv at slow_cold is its varactors' AM-FM, not the simulator's
  resolution** (pending crossings-vco-push-cold). `python3 bench/crossings.py --stage vco --corner
  slow_cold` (tree of 15b4de7, 23 Dec 19:24 UTC) reads -82.0 MHz/V (core -50.7, code re-buffers
  -31.4) and the extras' separate vddv pair -80.1, so two decks agree. By hand (vco_tran.sp through
  bench/vco.py's _tran, code 72, vi = vp = 0.6 V, vddv 0.95 / 1.0 / 1.05 V, slow_cold's load, 19:28 UTC): f
  7.9944 / 7.9898 / 7.9864 GHz (-80.1 MHz/V), the core current 4.72 / 4.93 / 5.13 mA and the swing
  0.262 / 0.279 / 0.294 V; at tt (code 81, 19:31 UTC) -17.2 MHz/V for nearly the same current and swing steps
  (5.17 / 5.35 / 5.52 mA). Cause: the tail current follows vddv (the mirror's output conductance,
  x 0.29-0.38 V), the swing follows it, and at ss, -40 C the varactors' raised threshold puts their
  C-V knee at the bench's fixed vbv = 1.0 V, where their mean capacitance follows the swing four
  times as steeply as at tt. Tried: (1) vrefs' own levels at slow_cold (vbv 1.013 V, vmid 0.570 V:
  bench/decks/vrefs.sp by `python3 bench/sim.py`, 19:32 UTC) as vbv and vp: -63.1 MHz/V (19:36 UTC), not met;
  (2) vbv 1.1 V: +0.3 MHz/V (19:36 UTC). Fix: none in the VCO; a vbv that follows the
  varactors' threshold at the cold corner (vrefs' replica, pending vbv-level) would meet it.
- **K_i flattens at slow_cold for the same reason; lockwin's window is wider than 600 ps there**
  (pending crossings-cold-norow). K_i at code 72, vi 0.3 / 0.45 / 0.6 / 0.75 / 0.9 V (by hand as
  above, slow_cold, 19:34-19:35 UTC), per 0.15 V step: 672 / 669 / 373 / 60 MHz/V (ratio 11.1) at
  vbv 1.0 V, vp 0.6 V; 641 / 691 / 397 / 74 (9.3) at vrefs' levels; 367 / 752 / 575 / 226 (3.3,
  tt's 3.0) at vbv 1.1 V. Cause: the integral varactors' C-V step sits about 0.1 V lower in vi at
  ss, -40 C, and vrefs' vbv rises only 13 mV absolute there (vbv - vmid 0.443 V against 0.354 at
  tt, but vmid falls 30 mV). lockwin (bench/decks/lockwin.sp by `python3 bench/sim.py`,
  slow_cold, 19:34 UTC): phase_ok stays high for every UP pulse to 600 ps and for the 600 ps DN
  (tt: 400 ps passes, 500 ps does not), so lockwin_ok reads 0 because the window has grown past
  600 ps: its delay is mostly the gates' and latch's, slow at ss, -40 C on 1.0 V. Not mended: the
  K_i part waits on vbv-level (vrefs), the window on lockwin's own delay (not this block's cells).
- **ldo's rejection at 1 MHz is 28.4 dB at slow_cold (crossings-ldo-1mhz)**, 30 at every corner
  of the check. It falls as the amplifier's current rises (tail copy 6u to 14u: 29.1 to 26.7 dB,
  `python3 bench/sim.py bench/decks/ldo.sp --corner slow_cold` by hand, 23 Dec 20:15-20:25 UTC),
  which was first read as the amplifier's gain not limiting it (the cause below shows that it
  does); a longer pull-down (M7, M8) makes the pass gate
  follow vin more. Attempt 1: M7, M8 at L = 2u (16u wide): 29.9 dB, 30.2 with the tail at 4x; but
  10 MHz rejection at slow 21.9 dB (23.4), which is ldo_d's share of the sij's largest path, and
  L = 3u reaches 30.8 dB at a 34.7 degree margin at fast: not kept. Attempt 2: a smaller tail
  alone (6u): 29.1 dB, 50 MHz rejection at slow 4.9 dB (6): not kept. With the kept ldo (9dc58e4)
  the crossing reads 28.36 dB (`python3 bench/crossings.py --stage supply --corner slow_cold`,
  tree of c0ce971, 21:27 UTC). Cause (the ldo decks at 12 mA on copies of the netlist by hand,
  slow_cold unless named, tree of 89d25a2, 22:48-23:05 UTC): the rejection is flat from 1 kHz to 3
  MHz (28.37 dB), so the 1 MHz figure is the DC rejection, with 42.4 dB of loop gain (38.2 at 1
  MHz). With fb held at its operating point the amplifier moves g by A = 16.5 per volt of fb and g
  follows vin by k = 0.49, and the rejection is A / (1 - k + gds/gm of the pass) = 16.5 / 0.63 (28.3
  dB). Split by device, k is the load sense's path (+0.49); the amplifier's two sides (M3 with M5,
  M4 with M6) give -1.65 and +1.65 and cancel to within their systematic offset: k is 0.78 / 0.79 /
  0.67 / 1.69 at tt / slow / fast / fast_hot_low, where vout - vref is 7.0 / 4.8 / 9.8 / 14.7 mV,
  against -0.2 mV at slow_cold. Tried on the way, not kept: 0.34 to 1.18 pF from vin to g (no change
  at 1 MHz: 6 uS a pF there against the node's 63 uS); M5 alone at 0.6u (43.9 dB, but 20.4 at slow:
  its copy no longer matched, vout - vref 17 to 26 mV); the input pair longer (0.6u: 26.8 dB, 15.0
  at fast_hot_low); a feed-forward of vin into g, 1/40 of M6 with its gate on d2 through about 1
  Mohm and 2 pF (a DC-balanced copy whose gate holds still at 1 MHz): 34.4 dB with ideal parts, but
  with the kit's resistor the operating point at slow_cold only by the pseudo-transient, and 45.0 /
  46.5 / 57.5 dB at tt / slow / fast but 24.9 at fast_hot_low, where k is already past 1.
  Attempt 3, kept: the amplifier's gain at the pass gate, not k. The mirrors at twice the length
  (M3-M6 0.6u at 40u, M7/M8 1.3u; M7/M8 at 2u with them: 40.1 degrees at fast, n7's pole), Cr and Cc
  retuned: 30.79 dB; then the input pair 1.5 times wider (30u): A = 24.1, k 0.50, 31.71 dB (`python3
  bench/crossings.py --stage supply --corner slow_cold`, tree of 32d5170, 23:34 UTC), but the
  model's sij at slow rose from 0.764 to 0.806 ps, as vddd's path at 10 MHz (its worst tone) rose
  from 0.0895 to 0.0946 V/V and at 50 MHz from 0.553 to 0.622 (`python3 -m model.run --corner slow
  --budget --inputs`, trees of 89d25a2 and 32d5170, 23:07-23:55 UTC): at ldo_d's 3.8 mA the 10 and
  50 MHz rejection had fallen (20.5 and 3.2 dB at 4 mA, slow, against 21.1 and 4.3). So M7/M8 at
  1.6u (the 50 MHz rejection rose with their length: 4.05 dB at 4 mA), Cr 1.73 pF (10 MHz) and Cc
  1.35 pF (the margin): 32.19 dB at slow_cold, 30.68 / 14.72 at 10 / 50 MHz, margin 57.0 degrees
  (the same command, tree of 9856e39, 24 Dec 00:02 UTC). At tt / slow / fast (`python3
  bench/supply.py`, tree of 9856e39, 00:01-00:02 UTC, against the same runs on 89d25a2, 23 Dec
  23:32-23:34): rejection at 1 MHz 36.48 / 35.61 / 35.58 dB (34.37 / 30.97 / 33.52), at 10 MHz 28.43
  / 24.61 / 29.98 (26.96 / 23.37 / 28.52), at 50 MHz 12.79 / 8.68 / 15.87 (11.97 / 7.90 / 15.01),
  and at 8 mA every one higher too (slow: 36.88 / 24.21 / 7.60 against 33.66 / 23.14 / 6.80); least
  margin 58.0 / 64.5 / 52.2 degrees, now at 12 mA (62.4 / 66.5 / 59.1, at 8 / 0.1 / 0.1 mA); settle
  0.19 / 0.20 / 0.17 us (0.15 / 0.16 / 0.13); pgood trips at 94.7 / 93.8 / 93.6 %; 372.4 / 335.9 /
  417.1 uA a regulator (373.4 / 335.9 / 419.7), both 0.89 mW at tt; the cold start's figures within
  0.12 us and 0.35 mV of before (the gates' error 0.86 / 1.86 / 0.62 mV), no pgood glitch. The other
  crossings (`python3 bench/crossings.py --stage supply --corner C`, tree of 9856e39, 00:24 UTC;
  before, 23 Dec 23:34): 1 / 10 / 50 MHz 34.81 / 21.98 / 8.49 dB at fast_hot_low (31.25 / 20.68 /
  7.23), 35.49 / 23.82 / 8.57 at ss_bcs, 35.61 / 30.64 / 15.98 at ff_wcs, margin at least 56.7
  degrees. Worse, with no row: the 1 to 12 mA load step's droop 31 / 40 / 26 mV deeper (vout 0.872 /
  0.773 / 0.953 V). Met.
- **refs_ready chattered in the cold start at slow_cold (crossings-ready-chatter)**: 20 crossings
  (42 before vrefs' vbv change), all between 1.549 and 1.588 us with a 4 ns period, while vdda
  moves 0.03 mV and vref (0.94 V) rises slowly through the ready threshold (`python3
  bench/crossings.py --stage coldstart --corner slow_cold`, tree of c0ce971, 21:28 UTC). Not
  supply ripple, and not the reference: it is held low from 1.4 us. The period is the loop's own.
  Cause (Supplies and bias): near mid-rail both hysteresis switches are nearly off, so nth floats,
  and ready's edge through Mth1's gate lifts it and turns the comparator back. Fix: Cth, 0.5 pF MIM
  on nth (5880c35), which alone gave one crossing (tree of 5880c35, 23:11 UTC). Then a second
  comparator stage, since the inverter, not the pair, had set the threshold 4-10 % low (7ea55b5).
  The threshold is now 2 % under the tap, for margin over mismatch (bc4eb16). ready crosses once
  (cs_ready_glitches 0; `python3 bench/crossings.py --stage coldstart --corner slow_cold`, tree of
  bc4eb16, 23:49 UTC). It also crosses once at tt, slow, fast and the other three crossings. The
  deck is damped to xmu 0.45, with which it runs at all seven. Met. The same run reads the gates'
  error 39.6 mV there (crossings-gates).
- **R2-1's whole-loop figure compared two different states, and read the simulator's time steps**
  (R2-1-loop, separated). Four 16 ns runs of the bisection's deck at tt (band 93, tail 14, vi
  0.590297 V; tree of 15b4de7+, 23 Dec 19:58-20:21 UTC, 120 CPU-s each): A, hold_vi high and no
  reference, ran 8.000794 GHz, 89.6 ppm above C, hold_vi low and no reference (8.000077 GHz, the
  bisection's free run), and the run with the reference (B, 8.000885 GHz) 11.4 ppm above A. So
  90 ppm of the 101 came from hold_vi alone: it ties vi to vmid, and with vi's .ic 2.1 mV below
  vmid the tie drew about 7 uA from vmid in the operating point (vmid 1.33 mV and vbv 1.19 mV
  lower than in C from t = 0, before any reference edge), and vi then climbed 1.2 mV towards vmid
  over the run. The other 11 ppm were the time steps: A again with the generator running into a
  50 Ohm dummy (the same breakpoints as B, nothing at the pin) read 0.07 ppm from B, vp - vmid
  within 0.020 mV of B's, vmid 9 uV lower. vp's 2.3 mV off vmid is in every run, with the
  reference or not (2.26 in A, 2.33 in C): the tank's start coupling into vp, not a pump. Neither
  the pumps' switch gates nor the detector's load on vddd moves the VCO measurably (vddd's mean
  76 uV lower with the reference). Fix (bench): the cp_off run is two runs in the band search's
  state, hold_vi high with no .ic on vi (the tie sets it), with the reference and with the
  generator into the dummy (loop.sp's refon), compared with each other; the VCO moved -0.072 ppm
  and vp - vmid 0.020 mV with the reference (`THULC8_CORNER=tt python3 bench/loop.py --cp-off`,
  tree of 5970cf8, 20:24-20:32 UTC, 8.0 CPU-minutes); at slow +0.80 ppm and 0.018 mV (band 76,
  20:36-20:46 UTC, 10.4 CPU-minutes), at fast -0.56 ppm and 0.021 mV (band 111, 20:46-20:59 UTC,
  12.8 CPU-minutes); one count of the search is 7800 ppm. vp's own move from vmid without the
  reference, 2.33 / 2.20 / 2.96 mV, is the first cut's 2.27 / 2.52 / 2.99 mV: the tank's.
- **K_p 282.7 MHz/V at slow_cold (crossings-kp-cold)**, against 300-500, in the crossings run at
  e7f832b (doc/crossings.md, 24 Dec 02:06-02:30 UTC); every other stage ran, and ready, the 1 MHz
  rejection and the divider rows now hold at all four crossings. Cause: the proportional varactors'
  C-V knee, as for the cold pushing: at ss, -40 C, code 64, vi 0.6 V, K_p is 269.8 MHz/V at vbv 1.0
  V and 344.2 at 1.1 (tt: 336.2 and 365.2; bench/vco.py's transient by hand at vp 0.55 and 0.65 V
  with the loop deck's load, 02:38-02:40 UTC). Not mended: it waits on a vbv that follows the
  varactors' threshold cold (vbv-level).
