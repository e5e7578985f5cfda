Design review table
===================

One line for each finding of the design reviews of thulc8: the review of the architecture's
first draft (DR-1 to DR-11), the second review of the plan (R2-1 to R2-3) and the review of the
first loop (R3-1 to R3-18). Each line gives the test or run that shows the finding handled, its
result with the run that made it, or what is still pending (every pending item is also in
``signoff/pending``, where its reason is kept up to date). Rows of the sign-off configuration
(``signoff/thulc8.toml``) are named in ``code``.

Runs named below:

- *CI run*: ``bash .ci/run`` on a clean clone of the commit that carries this table, whose
  figures are given as tt / slow / fast (the worst over samples where a row has them). The
  benches are ``blocks``, ``loop``, ``pfdcp`` and ``logic`` of ``signoff run signoff/thulc8.toml``.
- *group run, time*: one group bench at one corner on a private netlist of the working tree
  (``python3 bench/GROUP.py --corner C``, the same code that the blocks bench runs), 22 Dec 2026,
  UTC; later changes to other cells may move such figures, and the CI run is the one that stands.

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
     - CI run: DR1_CLK
   * - DR-2
     - rails and references could not settle in the 2 us allowed
     - the transistor cold-start bench ``bench/decks/coldstart.sp`` from every rail at 0 V, with
       the sequencer's enables as sources in its order, at every corner (``dr2_vref_settle``,
       ``dr2_vmid_settle``, ``dr2_rails_settle``, ``dr2_ready``, ``dr2_ready_clean``); the lock
       model (``lock_time``) takes the sequencer's schedule, which follows this bench
     - CI run: DR2
   * - DR-3
     - a pair with no current source on 1.0 V burns and overstresses
     - the VCO bench prints core current, swing and the peak V_GS and V_GD of the pair, bank
       switches and varactors over the bank and vi (``dr3_*``)
     - CI run: DR3
   * - DR-4
     - loop constants inconsistent; the pump current followed the wrong resistor
     - the model's sweep over vi 0.3 to 0.9 V in every band that the search can choose for 245 to
       255 MHz (``bw_min``, ``bw_max``, ``peaking``), every parameter measured by the blocks bench
       at the corner
     - CI run: DR4
   * - DR-5
     - the band search used up the integral range
     - the logic bench with real-number models: search and lock at 245, 250, 255 MHz, then
       -40 to 125 to -40 C with the fitted drift (``logic_bench``); the model's drift margin (R2-2)
     - CI run: DR5
   * - DR-6
     - supply paths into the tuning and the pump offset left out
     - ``bench/paths.py``: vdda ripple onto vmid and vbv with the supply network loaded as in the
       chip (``dr6_vmid_path``, ``dr6_vbv_path``); the pfdcp bench's static phase per volt of
       vdda (``dr6_pump_offset``) and vmid's spread over mismatch (``dr6_vmid_spread``); the
       model's ``sij``; ``make sweep-supply`` (with the supply sweeps, next issue)
     - CI run: DR6
   * - DR-7
     - the sampling edge followed vddv one for one
     - outbuf and sampler bench (``bench/io_blocks.py``): edge shift per mV of vddv, static and
       at 50 MHz; the model's outbuf path in ``sij``; per volt of vdda through ldo_v with the
       supply sweeps
     - CI run: DR7
   * - DR-8
     - varactor polarity contradicted the coverage rows; loop sign undefined
     - the VCO bench prints K_p and K_i with their sign (``dr8_kp_sign``, ``dr8_ki_sign``); the
       pfdcp bench measures the VCO gain with its sign; the whole transistor loop locks
       (``loop_lock``)
     - CI run: DR8
   * - DR-9
     - the integral pump lost headroom at vi = 0.9 V at slow
     - the pfdcp bench at vi = 0.3, 0.6, 0.9 V at every corner, 20 mismatch samples
       (``ref_spur``, ``static_phase``, ``dr9_cp_i_match`` at slow and fast); the nominal devices'
       spur at every corner (``ref_spur_nominal``)
     - CI run: DR9
   * - DR-10
     - loss of lock and analog faults not handled; divider speed not budgeted
     - logic bench cases: tap absent, tap at half rate, a 1 ns reference step, vddd lost
       (``logic_bench``); each CML stage's highest frequency against the VCO's highest reachable
       one (``dr10_divider_margin``, ``dr10_divider2_margin``)
     - CI run: DR10
   * - DR-11
     - the bank's range left at most 0.8 % at the ends
     - ``f_low`` and ``f_high`` at every corner with the real next stages; ``dr11_bank_low``,
       ``dr11_bank_high`` at tt; on the extracted layout with the layout (next issue)
     - CI run: DR11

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
     - CI run: R21
   * - R2-2
     - centring to 0.45 to 0.75 V left 0.75 % of tuning for the drift
     - ``bench/decks/viwin.sp`` (``viwin_lo``, ``viwin_hi``); the model's drift from -40 to
       125 C against the span left at either threshold; the logic bench's temperature sweep
     - CI run: R22
   * - R2-3
     - bank and tail codes from logic on vdda carried its ripple onto the switch gates
     - vco_bank and vco_tailbank re-buffer every code bit on vddv; the VCO's supply bench measures
       the code lines' push (df per volt of the code inputs' level), which the model's ``sij``
       sums
     - CI run: R23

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
     - CI run: R31
   * - R3-2
     - the loop run ended before it settled
     - the loop bench's settling run (behavioural VCO and dividers fitted at the corner, the rest
       transistors, at least 5/omega_z from a phase and a frequency error): ``r3_2_settle_halves``,
       ``r3_2_settle_vi_slope``, ``r3_2_settle_vp``, and ``loop_lock`` from it at every corner
     - CI run: R32
   * - R3-3
     - lock was read from the edge error alone
     - the whole transistor run counts VCO cycles between feedback edges (``r3_3_vco_count``:
       errors from 32 over every cycle of the run)
     - CI run: R33
   * - R3-4
     - ideal stimulus in the loop and the fmax decks
     - every deck drives its block through a source impedance with real edges and loads it with
       its next stage (the reference through refbuf from a 50 Ohm source with 80 ps edges; the fmax
       decks from a CML stage); the VCO decks carry their next stages as a measured equivalent
       checked against the cells (``vco_load_equiv``)
     - CI run: R34
   * - R3-5
     - the sampler never turned off
     - sampler bench: hold isolation of a 100 MHz input and the gate's off margin below V_T
       (``r3_5_sampler_hold_isolation``, ``r3_18_sampler_off_margin``)
     - CI run: R35
   * - R3-6
     - status signals crossed from 1.0 V to 1.2 V logic unshifted
     - ``lvl_up`` on tap, phase_ok, vi_lo and vi_hi; its bench at every corner, and with vddd at
       0 V (``r3_6_lvl_up_levels``, ``r3_6_lvl_up_off``)
     - CI run: R36
   * - R3-7
     - the varactors' gate-bias resistors were noisy
     - 8 to 11 MOhm gate bias; the VCO's phase noise by source (impulse sensitivity function and
       ``.noise``): the bias resistors against the tank (``r3_7_varbias_below_tank``)
     - CI run: R37
   * - R3-8
     - the tail mirror copied bias noise x100
     - an RC on the tail mirror's gate; its corner (``r3_8_tail_corner``) and the tail's share of
       the phase noise by source
     - CI run: R38
   * - R3-9
     - ldo rang at light load
     - ldo's loop margin from 0.1 to 12 mA (``r3_9_ldo_margin``); the cold-start bench: pgood
       clean (``r3_9_pgood_clean``)
     - CI run: R39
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
     - CI run: R313
   * - R3-14
     - MOhm gate bias could not settle during the cold start
     - PMOS bypass switches across each gate-bias resistor and the tail mirror's RC, closed with
       ``fast`` and opened before the search (the ``byp`` port): the cold-start bench prints the
       gates' error at the search's start (``r3_14_gates``, ``r3_14_search_start``,
       ``r3_14_schedule``); ``vco_bypass.sp`` (``r3_14_bypass_settle``, ``r3_14_bypass_vgs``,
       ``r3_14_bypass_vgd``); the lock model takes the schedule
     - CI run: R314
   * - R3-15
     - the transistor run started in lock could not be "settled" in 10 cycles
     - settling is judged on the settling run only; the whole transistor run on its count, a
       shrinking error after the +50 ps and -50 ps steps, and vi's slope against I_i e / C_int
       (``r3_15_err_max``, ``r3_15_err_shrinks``, ``r3_15_vi_slope``); vi found by bisecting the
       transistor VCO to 32 f_ref
     - CI run: R315
   * - R3-16
     - loop rows cannot host faults within the CPU budget
     - the faults aim at the blocks bench (``cp_p_rp_short`` on ``bw_min_tt``, the least bandwidth at tt), the pfdcp bench's
       nominal run of each corner (``cp_p_up_source_m1`` on ``ref_spur_nominal``) and the logic
       bench (``search_compare_reversed`` on ``logic_bench``), never the loop bench
     - CI run: R316
   * - R3-17
     - behavioural blocks starved the regulators
     - the settling run's behavioural VCO and dividers draw their measured supply currents (DC and
       charge per edge); ldo's margin from 0.1 mA to full load (``r3_9_ldo_margin``)
     - CI run: R317
   * - R3-18
     - the sampler's gate bias followed vdda
     - the gate's bias from a replica of the switch's V_T above the highest input, plus half the
       swing (``r3_18_sampler_off_margin``)
     - CI run: R318
