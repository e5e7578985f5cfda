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
  Fix: a 40 fC current pulse as the kick (1.29 ns, +16 MHz/V).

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

## Receivers, output buffer, sampler (refbuf, refbuf_a, outbuf, sampler)

- **outbuf tail squeezed** (tail node at 0.15 V, 2.1 mA instead of 2.5 mA). Cause: with its input
  centred at vddv = 1.0 V the pair's V_GS was 0.85 V at 1 mA. Fix: pair 10u in 4 fingers, tail
  unit 4u/0.5u (tail node 0.18 to 0.22 V; input capacitance 19 -> 23 fF a side).
- **vb rode +-17 mV at 16 GHz** when fed from 10 kOhm alone. Fix: a local 0.5 pF MIM on vb.
- **Pushing read too high in the first tone period** (6.65 fs/mV). Cause: that period holds the
  coupling's start-up. Fix: read the second period (4.92 fs/mV; a later one agrees).
- **Pushing quantised to 0.5 fs/mV.** Cause: `meas when` keeps a time to 7 digits (10 fs at
  15 to 30 ns). Fix: measure the difference directly with trig/targ.

## Benches and the loop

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
