Design review table
===================

One line for each finding of the design reviews of thulc8: the review of the architecture's
first draft (DR-1 to DR-11), the second review of the plan (R2-1 to R2-3), the review of the
first loop (R3-1 to R3-18) and, for the lines handled so far, the review of the drawn core's
landing (R4). Each line gives the test or run that shows the finding handled, its
result with the run that made it, or what is still pending (every pending item is also in
``signoff/pending``, where its reason is kept up to date). Rows of the sign-off configuration
(``signoff/thulc8.toml``) are named in ``code``.

Runs named below:

- *CI run*: ``bash .ci/run`` on a clean clone of commit 9ef1cf8 with an empty HOME, 22 Dec 2026,
  16:09 to 16:48 UTC; figures are given as tt / slow / fast (over the mismatch samples where a
  row has them). The benches are ``blocks``, ``loop``, ``pfdcp`` and ``logic`` of
  ``signoff run signoff/thulc8.toml``. The CI run of d589caa (15:08 to 15:52 UTC) printed the same
  figures.

The review of the architecture's first draft
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 20 32 42

   * - id
     - finding
     - test or run
     - result
   * - DR-1
     - the logic clock came from vddd, which the logic enables
     - ``bench/decks/dr1_clk.sp``: refbuf_a and a TSPC /2 on vdda with vddd at 0 V
       (``dr1_clk_from_vdda``); the transistor cold-start bench (``dr1_coldstart_clk``); the logic
       bench's cold starts from all rails off (``logic_bench``)
     - CI run: clk 125.0 MHz from vdda with vddd at 0 V, and 125.0 MHz in the cold start, at
       every corner; logic bench failures 0 (its cold starts begin with every rail off)
   * - DR-2
     - rails and references could not settle in the 2 us allowed
     - the transistor cold-start bench ``bench/decks/coldstart.sp`` from every rail at 0 V, with
       the sequencer's enables as sources in its order, at every corner (``dr2_vref_settle``,
       ``dr2_vmid_settle``, ``dr2_rails_settle``, ``dr2_ready``, ``dr2_ready_clean``); the lock
       model (``lock_time``) takes the sequencer's schedule, which follows this bench
     - CI run: vref within 1 % in 0.37 / 0.48 / 0.66 us, vmid within 5 mV in 0.75 / 0.77 /
       0.71 us, rails in 0.65 / 0.65 / 0.66 us, ready at 0.65 / 0.64 / 0.63 us; pgood and
       ready without a glitch; lock_us 21.8 us at every corner (row lock_time)
   * - DR-3
     - a pair with no current source on 1.0 V burns and overstresses
     - the VCO bench prints core current, swing and the peak V_GS and V_GD of the pair, bank
       switches and varactors over the bank and vi (``dr3_*``)
     - CI run: core current 5.51 / 5.21 / 5.82 mA, swing at most 0.48 / 0.46 / 0.49 V; peak
       V_GS of the pair 1.02 / 0.99 / 1.04 V, bank switches 1.28 / 1.27 / 1.27 V, varactors
       1.10 / 1.07 / 1.10 V, all within 1.65 V. Open: the start-up margin gm Rp / 2 is 1.84
       / 1.48 / 2.05 against the plan's 2.5 (pending vco-startup-margin)
   * - DR-4
     - loop constants inconsistent; the pump current followed the wrong resistor
     - the model's sweep over vi 0.3 to 0.9 V in every band that the search can choose for 245 to
       255 MHz (``bw_min``, ``bw_max``, ``peaking``), every parameter measured by the blocks bench
       at the corner
     - the model with each pump's near-lock gain and bias_cgm's current, CI run of 620ef9b (25
       Dec 05:19-05:56 UTC): bw 3.81-5.53 / 3.45-5.14 / 4.02-5.81 MHz, peaking 1.01 / 0.93 /
       1.10 dB (met); its phase step within 10.4 / 8.8 / 13.4 % of the transistor loops'
       (step_agreement, met)
   * - DR-5
     - the band search used up the integral range
     - the logic bench with real-number models: search and lock at 245, 250, 255 MHz, then
       -40 to 125 to -40 C with the fitted drift (``logic_bench``); the model's drift margin (R2-2)
     - CI run: logic bench failures 0 (lock held from -40 to 125 to -40 C); with each
       corner's fitted drift vi stays within 0.514-0.736 / 0.536-0.748 / 0.524-0.723 V
       (dr5_failures 0); drift 0.70 / 0.65 / 0.74 % against 0.83 / 0.81 / 0.97 % of span
       left
   * - DR-6
     - supply paths into the tuning and the pump offset left out
     - ``bench/paths.py``: vdda ripple onto vmid and vbv with the supply network loaded as in the
       chip (``dr6_vmid_path``, ``dr6_vbv_path``); the pfdcp bench's static phase per volt of
       vdda (``dr6_pump_offset``) and vmid's spread over mismatch (``dr6_vmid_spread``); the
       model's ``sij``; ``make sweep-supply`` (the model by tone at each corner, and a 2 MHz
       tone through the whole transistor loop against a run without it)
     - CI run: vmid path 0.0037 / 0.0053 / 0.0045 V/V and vbv path 0.0031 / 0.0044 / 0.0031
       V/V (at most 0.0071, met); vmid's spread at tt within 0.594-0.606 V over 20 samples;
       pump offset -81 / -134 / -29 ps/V against 7 (unmet, pending); sij 0.47 / 0.88 / 0.42
       ps, unmet at slow (pending); ``make sweep-supply`` (doc/supply_sweeps.md, runs of
       92d5f9b+, 1cc317d and e097831 on 23 Dec): the transistor loop's sampling edge moves 0.27 /
       0.93 ps rms at 2 MHz at tt / slow against the model's 0.41 / 0.39, and 1.05 ps at 10 MHz at
       tt against 0.36 (unmet, pending: DR-6-supply, sij-transistor-tone)
   * - DR-7
     - the sampling edge followed vddv one for one
     - outbuf and sampler bench (``bench/io_blocks.py``): edge shift per mV of vddv, static and
       at 50 MHz; the model's outbuf path in ``sij``; per volt of vdda through ldo_v with the
       supply sweeps (``make sweep-supply``, outbuf_push_tone.sp at 1, 10, 50 MHz)
     - CI run: edge shift -14.5 / -18.6 / -13.9 fs/mV of vddv static and 6.0 / 2.9 / 9.7
       fs/mV for a 50 MHz tone; the outbuf path's share of sij 4.8 / 8.8 / 3.0 fs; per volt
       of vdda, with outbuf's bias from bias_cgm (``make sweep-supply`` at cccc23d and ea538eb,
       23 Dec 19:38-21:06 UTC): 3.7-3.9 / 1.2-2.2 / 4.3-5.2 ps/V over 1-50 MHz at tt / slow /
       fast, at most 27.8 / 15.2 / 36.5 fs rms for 20 mV peak-to-peak (met against outbuf's 50
       fs share); the whole loop's sampling edge less its VCO edge 3.99 / 3.91 ps/V at 2 / 10
       MHz at tt, 1.98 at slow, within 5 % of the model
   * - DR-8
     - varactor polarity contradicted the coverage rows; loop sign undefined
     - the VCO bench prints K_p and K_i with their sign (``dr8_kp_sign``, ``dr8_ki_sign``); the
       pfdcp bench measures the VCO gain with its sign; the whole transistor loop locks
       (``loop_lock``)
     - CI run: K_p +425 / +429 / +452 MHz/V, K_i +601 / +567 / +642 MHz/V; the whole
       transistor loop locks at every corner (settled_phase_ps 22.6 / 28.6 / 21.8 ps)
   * - DR-9
     - the integral pump lost headroom at vi = 0.9 V at slow
     - the pfdcp bench at vi = 0.3, 0.6, 0.9 V at every corner, 20 mismatch samples
       (``ref_spur``, ``static_phase``, ``dr9_cp_i_match`` at slow and fast); the nominal devices'
       spur at every corner (``ref_spur_nominal``)
     - CI run: spur worst over 20 samples -51.4 / -50.4 / -47.9 dBc (at most -45, met),
       nominal -55.0 / -54.8 / -49.6 dBc; static phase within -40.7 to +12.7 ps over every
       sample (3 sigma within 250 ps, met); cp_i mismatch within -0.19 to +1.89 % over the
       samples at slow and fast (3 sigma within 3 %, met)
   * - DR-10
     - loss of lock and analog faults not handled; divider speed not budgeted
     - logic bench cases: tap absent, tap at half rate, a 1 ns reference step, vddd lost
       (``logic_bench``); each CML stage's highest frequency against the VCO's highest reachable
       one (``dr10_divider_margin``, ``dr10_divider2_margin``)
     - CI run: logic bench failures 0 (tap absent, tap at half rate, 1 ns reference step,
       vddd lost); cml_div2_in 14 / 11 / 14 GHz and cml_div2 6.5 / 6 / 7 GHz against the
       VCO's reach 9.40 / 9.35 / 9.45 GHz: margins 1.49 / 1.18 / 1.48 and 1.38 / 1.28 / 1.48
       (at least 1.1, met)
   * - DR-11
     - the bank's range left at most 0.8 % at the ends
     - ``f_low`` and ``f_high`` at every corner with the real next stages, on the four drawn
       cells extracted (``signoff/thulc8_vco.toml``, and every bench of ``signoff/thulc8.toml``);
       ``dr11_bank_low``, ``dr11_bank_high`` at tt; the table ``doc/dr11_extracted.md`` (f_low,
       f_high, K_p, K_i, the largest bank step and the start-up margin, schematic beside
       extracted, every corner, by ``make dr11``)
     - Runs of ``make dr11`` at 4e230df (22 Dec, 21:15 to 21:22 UTC), the design of this issue's
       CI run: on the extracted core f_low 7.47 / 7.33 / 7.60 GHz (at most 7.84, met), f_high
       8.91 / 8.85 / 8.96 GHz (at least 8.16, met), K_p 372 / 375 / 389 MHz/V (met); with the
       main coil cut from 0.55 to 0.45 nH, since the extracted core's wiring had moved the band
       to 6.73 to 8.04 GHz. The bank's range at tt, 7.47 to 8.91 GHz, misses the own rows' 7.3
       and 9.1 GHz after two attempts (pending, ``doc/failures.md``). On the schematics with the
       same coil: 7.96 to 10.46 GHz at tt.

The second review of the plan
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 20 32 42

   * - id
     - case
     - test or run
     - result
   * - R2-1
     - with no en_cp port the proportional loop locked by itself during the band search
     - ``bench/decks/cp_off.sp``: with en_cp low and UP held on, vp stays at vmid and vi holds
       (``search_cp_p_off``, ``search_cp_i_off``); the whole loop's frequency with en_cp low and
       hold_vi high against the reference
     - CI run: with en_cp low, vp moves at most 0.0044 mV and vi 0.012 mV over the run at
       every corner (met); the whole loop with en_cp low and hold_vi high, with the reference
       against its generator into a dummy (``python3 bench/loop.py --cp-off``, tree of 5970cf8,
       23 Dec 20:24-20:59 UTC): the VCO moves -0.07 / +0.80 / -0.56 ppm and vp - vmid at most
       0.020 / 0.018 / 0.021 mV (tt / slow / fast; one count of the search is 7800 ppm), met.
       The first cut's 101 / -558 / -34 ppm compared a run with hold_vi high against one with it
       low, whose vi and vmid differ (``doc/failures.md``)
   * - R2-2
     - centring to 0.45 to 0.75 V left 0.75 % of tuning for the drift
     - ``bench/decks/viwin.sp`` (``viwin_lo``, ``viwin_hi``); the model's drift from -40 to
       125 C against the span left at either threshold; the logic bench's temperature sweep
     - CI run: lo 0.498 / 0.497 / 0.498 V, hi 0.702 / 0.702 / 0.701 V (met); drift 0.70 /
       0.65 / 0.74 % against 0.83 / 0.81 / 0.97 % left at either threshold
   * - R2-3
     - bank and tail codes from logic on vdda carried its ripple onto the switch gates
     - vco_bank and vco_tailbank re-buffer every code bit on vddv; the VCO's supply bench measures
       the code lines' push (df per volt of the code inputs' level), which the model's ``sij``
       sums
     - CI run: the code lines' push on the VCO is in the VCO's supply bench; its share of
       sij 0 / 0 / 3.3 fs

The review of the first loop
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 20 32 42

   * - id
     - finding
     - test or run
     - result
   * - R3-1
     - at slow the first CML /2 divided only to 6 GHz
     - the first stage is its own cell, ``cml_div2_in``; ``bench/decks/cml_div1_fmax.sp`` loaded by
       the chain (``dr10_divider_margin``, ``dr10_divider2_margin``); ``loop_lock`` at slow
     - CI run: cml_div2_in divides to 14 / 11 / 14 GHz; margins 1.49 / 1.18 / 1.48 (first
       stage) and 1.38 / 1.28 / 1.48 (second); loop_lock met at slow (28.6 ps)
   * - R3-2
     - the loop run ended before it settled
     - the loop bench's settling run (behavioural VCO and dividers fitted at the corner, the rest
       transistors, at least 5/omega_z from a phase and a frequency error): ``r3_2_settle_halves``,
       ``r3_2_settle_vi_slope``, ``r3_2_settle_vp``, and ``loop_lock`` from it at every corner
     - CI run: settled_phase_ps 22.6 / 28.6 / 21.8 ps over the last 50 cycles; halves within
       0.28 / 0.36 / 0.39 ps (at most 5), vi moves 0.030 / 0.039 / 0.013 mV a cycle (at most
       0.1), vp within its ripple (met); runs of 375 / 453 / 375 cycles, at least 5/omega_z
       (omega_z = 1 / 0.26, 1 / 0.32, 1 / 0.22 us)
   * - R3-3
     - lock was read from the edge error alone
     - the whole transistor run counts VCO cycles between feedback edges (``r3_3_vco_count``:
       errors from 32 over every cycle of the run)
     - CI run: 0 count errors over 20 / 20 / 21 feedback cycles (met)
   * - R3-4
     - ideal stimulus in the loop and the fmax decks
     - every deck drives its block through a source impedance with real edges and loads it with
       its next stage (the reference through refbuf from a 50 Ohm source with 80 ps edges; the fmax
       decks from a CML stage); the VCO decks carry their next stages as a measured equivalent
       checked against the cells (``vco_load_equiv``)
     - CI run: the decks themselves; the VCO decks' equivalent of their next stages within
       0.004 / 0.024 / 0.019 % of the cells (at most 0.05, met)
   * - R3-5
     - the sampler never turned off
     - sampler bench: hold isolation of a 100 MHz input and the gate's off margin below V_T
       (``r3_5_sampler_hold_isolation``, ``r3_18_sampler_off_margin``)
     - CI run: hold isolation 40.1 / 33.3 / 42.3 dB (at least 30), off margin 210 / 219 /
       179 mV (met)
   * - R3-6
     - status signals crossed from 1.0 V to 1.2 V logic unshifted
     - ``lvl_up`` on tap, phase_ok, vi_lo and vi_hi; its bench at every corner, and with vddd at
       0 V (``r3_6_lvl_up_levels``, ``r3_6_lvl_up_off``)
     - CI run: levels right at every corner; output 0.16 / 0.25 / 0.10 mV with vddd at 0 V
       (at most 0.1 V, met)
   * - R3-7
     - the varactors' gate-bias resistors were noisy
     - 8 to 11 MOhm gate bias; the VCO's phase noise by source (impulse sensitivity function and
       ``.noise``): the bias resistors against the tank (``r3_7_varbias_below_tank``)
     - CI run: the bias resistors sit 8.8 / 9.5 / 7.1 dB below the tank at 1 MHz (at least
       6, met); VCO phase noise -112.7 / -110.4 / -114.6 dBc/Hz at 1 MHz
   * - R3-8
     - the tail mirror copied bias noise x100
     - an RC on the tail mirror's gate; its corner (``r3_8_tail_corner``) and the tail's share of
       the phase noise by source
     - CI run: tail filter corner 15.7 / 15.3 / 18.5 kHz (at most 100, met)
   * - R3-9
     - ldo rang at light load
     - ldo's loop margin from 0.1 to 12 mA (``r3_9_ldo_margin``); the cold-start bench: pgood
       clean (``r3_9_pgood_clean``)
     - CI run: ldo's margin at least 62.1 / 66.3 / 58.7 degrees from 0.1 to 12 mA (at least
       45, met); pgood clean in the cold start at every corner
   * - R3-10
     - the review table was broken and misplaced
     - this table, at ``doc/design_review.rst``, the only one (the documents in ``doc/``)
     - this file
   * - R3-11
     - schematics were written by scripts
     - the ``.sch`` files are the sources; ``tools/schgen`` and its "written by" lines removed;
       ``make netlist`` gave the same netlists byte for byte (checked on 22 Dec when removed)
     - done (commit b5e8342)
   * - R3-12
     - unreadable decks of unrolled copies
     - ``bench/decks/tspc_fmax.sp``, ``cml_div1_fmax.sp``, ``cml_div2_fmax.sp``: one ``.control``
       loop over the frequencies
     - the decks themselves
   * - R3-13
     - CI's cost
     - ``.ci/run`` prints its wall time, its CPU-minutes in all and the CPU-minutes of every bench
       (``bench/cpu_report.py`` from each run's ``bench_cpu_s``)
     - CI run: 38.6 minutes on 8 cores and 193.7 CPU-minutes in all (limits 60 and 200); by
       bench: loop 83.3, pfdcp 52.5, blocks 36.9, logic 2.1 CPU-minutes, the faults' reruns
       the rest. The blocks bench at 12 to 13 CPU-minutes a corner is over the plan's 10 for
       a fault's bench (pending blocks-cost)
   * - R3-14
     - MOhm gate bias could not settle during the cold start
     - PMOS bypass switches across each gate-bias resistor and the tail mirror's RC, closed with
       ``fast`` and opened before the search (the ``byp`` port): the cold-start bench prints the
       gates' error at the search's start (``r3_14_gates``, ``r3_14_search_start``,
       ``r3_14_schedule``); ``vco_bypass.sp`` (``r3_14_bypass_settle``, ``r3_14_bypass_vgs``,
       ``r3_14_bypass_vgd``); the lock model takes the schedule
     - CI run: gates within 3.0 / 1.6 / 0.8 mV of their level when the search starts at 1.75
       / 1.75 / 1.35 us (margin 0.25 / 0.25 / 0.66 us); bypass settles in 282 / 372 / 212
       ns, its switches within 1.26 V; lock_us 21.8 us
   * - R3-15
     - the transistor run started in lock could not be "settled" in 10 cycles
     - settling is judged on the settling run only; the whole transistor run on its count, a
       shrinking error after the +50 ps and -50 ps steps, and vi's slope against I_i e / C_int
       (``r3_15_err_max``, ``r3_15_err_shrinks``, ``r3_15_vi_slope``); vi found by bisecting the
       transistor VCO to 32 f_ref
     - CI run of 620ef9b (25 Dec 05:19-05:56 UTC): error at most 75 / 95 / 66 ps, shrinking after each
       step at every corner (met); vi's slope 1.15 / 1.05 / 1.17 times I_i e / C_int, I_i as
       bias_cgm sets it (met); step_err_pct 10.4 / 8.8 / 13.4 %, the whole run's steps read
       against its twin without them (met)
   * - R3-16
     - loop rows cannot host faults within the CPU budget
     - the faults aim at the model bench (``cp_p_rp_short`` on ``bw_min_tt``, the least bandwidth
       at tt from the VCO's tuning group and the pumps' model decks alone, ``bench/model_bw.py``),
       the pfdcp bench's nominal run of each corner (``cp_p_up_source_m1`` on
       ``ref_spur_nominal``) and the logic bench (``search_compare_reversed`` on
       ``logic_bench``), never the loop bench; the drawn core's configuration carries the layout
       fault (``varp_finger_missing``, caught by LVS)
     - CI run of 1e1184d: the faults check caught all three (cp_p_rp_short by bw_min_tt on
       the model bench, cp_p_up_source_m1 by ref_spur_nominal, search_compare_reversed by
       logic_bench), and the drawn core's configuration caught varp_finger_missing by LVS
   * - R3-17
     - behavioural blocks starved the regulators
     - the settling run's behavioural VCO and dividers draw their measured supply currents (DC and
       charge per edge); ldo's margin from 0.1 mA to full load (``r3_9_ldo_margin``)
     - CI run: the behavioural VCO and dividers draw the currents and charge per edge
       measured at the corner (vco_i_ma, div_i_ma, div_iddd_ma, div_q_fb_pc); ldo's margin
       at least 58.7 degrees from 0.1 mA; the settling run's own supplies (settle_vddv_*,
       settle_vddd_*; ``bench/loop.py`` at tt on the tree of 1807dc5, 23 Dec 14:40 UTC): ldo_v
       loaded 7.52 mA, ldo_d 4.46 to 6.65 mA, both inside the margin's 0.1 mA to full load; vddd
       carries 19.7 mV peak-to-peak (pending settle-vddd-ripple, no row judges it)
   * - R3-18
     - the sampler's gate bias followed vdda
     - the gate's bias from a replica of the switch's V_T above the highest input, plus half the
       swing (``r3_18_sampler_off_margin``)
     - CI run: off margin 210 / 219 / 179 mV at every corner (met)

The review of the drawn core's landing
--------------------------------------

Only the lines handled so far; the others stand in ``signoff/pending`` under their ids (R4-1 to
R4-20). *CI run of 062f7bd*: ``bash .ci/run`` on a clean clone with an empty HOME, 23 Dec 2026,
08:16 to 08:39 UTC.

.. list-table::
   :header-rows: 1
   :widths: 6 20 32 42

   * - id
     - finding
     - test or run
     - result
   * - R4-1
     - runt detector outputs: pumps 2-2.9 times their DC gain near lock
     - ``r4_1_pfd_gain``; model takes measured gain; ``make loop-tf``
     - tapered: within 19 / 19 / 26 % (pending); transistor \|H(7 MHz)\| -5.6 dB, model -5.7
   * - R4-4
     - vrefs may have a second DC state
     - the pfdcp bench's samples at fast (the CI runs of 21fbef0 and 2bb2b32); the start in the
       chip's order with those draws (``r4_4_vrefs_state``) is not built yet
     - the bench's low state found: the runs reading vmid 0.517-0.541 V had their operating
       point only from ngspice's pseudo-transient (21fbef0: 11 of 63 runs, 10 at fast); made
       again with gmin stepping on they read 0.619-0.626 V. CI run of 2bb2b32 (09:37 UTC): every
       pfdcp figure from a clean operating point (10 runs redone), static_phase -45.8 / -57.5 /
       -40.8 ps; whether the chip can start there is not run (pending R4-4-vrefs-state)
   * - R4-5
     - the whole loop's VCO read 2.3 % low in some runs at fast
     - the loop bench at fast (``make loop CORNER=fast`` on a fresh clone, the loop bench of the
       CI run); the VCO bench's two-start row ``r4_5_vco_one_mode`` is not built yet
     - cause found: runs whose operating point ngspice found only by its pseudo-transient
       fallback, which left vddv at 0.664 V instead of 1.043 V (band 111, vi 0.626 V: 7.826
       GHz; run of 07:51 UTC at cbb5d18); such a run is now made again, changed. CI run of
       062f7bd: band 111 at fast in 3 bisection runs, none falling back; the one-mode row is
       pending (R4-5 is in ``signoff/pending`` as fast-vco-jump)
   * - R4-18
     - the README's main command failed, and the make targets never simulated the drawn core
     - ``make loop CORNER=tt`` and ``CORNER=slow`` on fresh clones with an empty HOME; the tests
       of bench/sim.py's netlist choice (``tests/test_sim.py``) and of the loop's kick in every
       band (``tests/test_loop_start.py``)
     - every simulating make target depends on ``make layout`` and simulates the four drawn
       cells as extracted (``SCHEMATIC=1`` for the schematics), and says so; the kick is outp
       and outn 2 mV either side of their rest, the same in every band (bands 0 and 127 ring up
       within 1.5 ns). The fresh clone's ``make loop CORNER=tt`` printed settled_phase_ps
       22.5847, loop_count_errors 0, power_mw 16.9538, step_err_pct 40.474, as the CI run of
       062f7bd did (the README's table)
