# thulc8

thulc8 is an 8 GHz integer-N dual-path charge-pump PLL on IHP SG13G2 (1.2 V CMOS), the sampling
clock of a data converter on a chip whose 1.2 V supply (±5 %) is shared with a large, noisy
digital block, from -40 to 125 °C. A 245 to 255 MHz reference and a fixed N of 32 give 7.84 to
8.16 GHz; the loop's -3 dB bandwidth is 3.45 to 5.81 MHz over its bands and corners in the loop
model fed with each pump's measured near-lock gain and bias_cgm's currents (the CI run of 620ef9b,
25 Dec); on the whole transistor loop it is read at tt in one band only. The oscillator ports an area-efficient LC VCO
(NMOS cross-coupled pair, 7-bit switched-capacitor bank, separate proportional and integral
MOS varactors, a tail coil tuned to 2·f0 by its own 5-bit bank, a tail current source). Every
block is a transistor-level xschem leaf cell of kit devices; the levels above are hand-written
SPICE; the logic (sequencer, band search, tap counter, lock detector, registers) is synthesisable
SystemVerilog. The loop calibrates itself: band search, centring of vi, tail tuning by a table.

State: every part of the specification is built. Every block and the whole loop are
transistor cells; the VCO core (the bank, both varactor sets and the cross-coupled pair) is drawn
by Magic scripts, and every bench and make target simulates those four cells as extracted from
their layout, the other blocks as schematics with their wire loads. The loop locks at every
corner; the loop model (bandwidth, peaking, random and supply-induced jitter, lock time) and the
logic with its real-number models run at every corner; the logic is laid out by the stock
OpenROAD flow (`make flow`). The datasheet (`doc/datasheet.md`) and the porting note
(`doc/porting.md`) are written from the last sign-off run (`make datasheet`); the supply sweeps
(`make sweep-supply`, `doc/supply_sweeps.md`) and the crossings (`make crossings`,
`doc/crossings.md`) run outside CI. Not met: supply-induced jitter at tt and slow on the whole
transistor loop (1.05 ps at tt and 0.93 ps at slow against 0.7, `make sweep-supply`; the model,
without the pumps' supply path, reads it met), and the rows listed in `signoff/pending` with their
reasons.

## Block diagram

```
                      +---------+   up/dn   +------+  vp (Rp to vmid, Cr)      +--------------------+
 ref --+--> refbuf -->|   pfd   |---------->| cp_p |------------------------->|                    |
       |   (vddd)     | TSPC,   |           +------+                          |  VCO (vddv)        |
       |              | tri-    |---------->| cp_i |--> vi (Cint) ---------->|  pair, tail source,|
       |              | state   |   up/dn   +------+     |                    |  tail coil + bank, |
       |              +---------+   en_cp, hold_vi       +--> viwin --> lo/hi |  7-bit bank,       |
       |                 ^  fb                 lockwin --> phase_ok           |  varp, vari, coils |
       |                 |                                                    +--------------------+
       |   fb (250 MHz)  |                                                          | outp/outn
       |   +-----------------------------------------------------------------+      |
       |   | TSPC /2 x3 <-- cml2cmos <-- cml_div2 <-- cml_div2_in (vddd) <----+------+
       |   |    '--> TSPC /4 --> tap (62.5 MHz, band search)                  |      |
       |   +-----------------------------------------------------------------+      v
       |                                                               outbuf --AC--> sampler
       +--> refbuf_a (vdda) --> TSPC /2 (vdda) --> clk (125 MHz) --> logic (vdda): seq, search,
                                                                     tapcount, lockdet, regs
            tap, phase_ok, vi_lo, vi_hi (vddd levels) --> lvl_up --> logic
            logic --> bank, tail codes, enables, byp, fast, en_cp, hold_vi

 vdda (1.2 V, noisy) --> bias_cgm (tails, regulators; pump currents vref/R)
                    --> vrefs: filtered vref (buffered), vmid, vbv --> ldo_v --> vddv (1.0 V)
                                                                   --> ldo_d --> vddd (1.0 V)
```

## Results

Each figure names the run that made it and what it was simulated on: the four drawn VCO cells
extracted from their layout (capacitance only; `layout/merge_parallel.py` writes Magic's
extraction with identical parallel devices once with m) and every other block as its schematic
with wire loads ("schematics, VCO core extracted"), the loop model fed by the block figures so
measured ("model of the ..."), or the RTL with real-number models. The limits are the
specification's, as `signoff/thulc8.limits.toml` and `signoff/thulc8_vco.limits.toml` state them,
and the project's own rows in `signoff/thulc8.toml`; what is not met or not built yet is in
`signoff/pending`, with its reason. That CI run (commit 620ef9b, 25 Dec 05:19-05:56 UTC) ended SIGNOFF PASS for the drawn core and
SIGNOFF OPEN for the whole design (every failing item is on the pending list), and all four
planted faults were caught. It took 37.9 minutes on 8 cores and 198.7 CPU-minutes in all; its
benches took 191.8 (drawn core 4.0, blocks 45.9, loop 86.1, pfdcp 40.3, flow 12.1, model 2.1,
logic 1.4), the faults' reruns, the datasheet and the set-up the rest. No kept run found its
operating point only by ngspice's pseudo-transient (op_fallback_kept 0 in the loop and blocks
benches at every corner). The loop locked in bands 88 / 73 / 98 at tt / slow / fast. The
logic's flow (same run): setup slack 0.430 ns and hold slack 0.056 ns over the kit's slow and
fast Liberty, no DRC violation, LVS matched, cell area 29620 um2, 3.27 mW at typical Liberty
with the flow's default activity.

### The drawn VCO core alone (`signoff/thulc8_vco.toml`)

DRC (the kit's KLayout deck) found no error in the four cells, LVS matched each to its schematic,
and the planted layout fault (a varactor finger left out of `layout/vco_varp.tcl`) is caught by
LVS. Areas from the same run: vco_bank 12843 um2, vco_varp 12724 um2, vco_vari 15759 um2,
vco_pair 287 um2. Pictures: `doc/layout_vco_bank.png`, `doc/layout_vco_varp.png`,
`doc/layout_vco_vari.png`, `doc/layout_vco_pair.png`. The VCO's figures on the schematics beside
the extracted core at every corner are in `doc/dr11_extracted.md` (`make dr11`).

Made by `bench/results_table.py` from the CI run of commit 620ef9b (`bash .ci/run` on a clean clone with a copy of shared/ beside it and an empty HOME, 25 Dec 05:19-05:56 UTC). Value per corner is the worst the row's bench printed there.

| row | figure | limit | unit | tt | slow | fast | from | status |
|---|---|---|---|---|---|---|---|---|
| f_low | vco.f_low_ghz | ≤ 7.84 | GHz | 7.466 | 7.331 | 7.601 | schematics, VCO core extracted | met |
| f_high | vco.f_high_ghz | ≥ 8.16 | GHz | 8.86 | 8.788 | 8.924 | schematics, VCO core extracted | met |
| band_overlap | vco.overlap_min_pct | ≥ 10 | % | 93.01 | 91.9 | 94.07 | schematics, VCO core extracted | met |
| kp | vco.kp_mhz_per_v | ≥ 300, ≤ 500 | MHz/V | 351.9 | 356.5 | 368.1 | schematics, VCO core extracted | met |

### The whole design, the VCO core extracted (`signoff/thulc8.toml`)

Made by `bench/results_table.py` from the CI run of commit 620ef9b (`bash .ci/run` on a clean clone with a copy of shared/ beside it and an empty HOME, 25 Dec 05:19-05:56 UTC). Value per corner is the worst the row's bench printed there.

| row | figure | limit | unit | tt | slow | fast | from | status |
|---|---|---|---|---|---|---|---|---|
| f_low | blocks.f_low_ghz | ≤ 7.84 | GHz | 7.466 | 7.331 | 7.601 | schematics, VCO core extracted | met |
| f_high | blocks.f_high_ghz | ≥ 8.16 | GHz | 8.86 | 8.788 | 8.924 | schematics, VCO core extracted | met |
| band_overlap | blocks.overlap_min_pct | ≥ 10 | % | 93.01 | 91.9 | 94.07 | schematics, VCO core extracted | met |
| bw_min | blocks.bw_min_mhz | ≥ 3 | MHz | 3.812 | 3.448 | 4.015 | model of the schematics, VCO core extracted | met |
| bw_max | blocks.bw_max_mhz | ≤ 7 | MHz | 5.53 | 5.137 | 5.814 | model of the schematics, VCO core extracted | met |
| peaking | blocks.peaking_db | ≤ 1.5 | dB | 1.006 | 0.9349 | 1.096 | model of the schematics, VCO core extracted | met |
| rj | blocks.rj_ps | ≤ 1.5 | ps | 0.2304 | 0.2912 | 0.2015 | model of the schematics, VCO core extracted | met |
| sij | blocks.sij_ps | ≤ 0.7 | ps | 0.3579 | 0.5498 | 0.2802 | model of the schematics, VCO core extracted | met |
| lock_time | blocks.lock_us | ≤ 30 | us | 21.78 | 21.8 | 21.77 | schematics, VCO core extracted | met |
| ref_spur | pfdcp.spur_dbc | ≤ -45 | dBc | -52.61 | -49.88 | -52.13 | schematics, VCO core extracted | met |
| static_phase | pfdcp.static_phase_ps | ≥ -250, ≤ 250 | ps | -45.43 | -78.23 | -36.5 | schematics, VCO core extracted | met |
| loop_lock | loop.settled_phase_ps | ≤ 250 | ps | 7.101 | 11.75 | 2.709 | schematics, VCO core extracted | met |
| loop_lock_tt | loop.settled_phase_ps | ≤ 250 | ps | 7.101 | – | – | schematics, VCO core extracted | met |
| step_agreement | loop.step_err_pct | ≤ 20 | % | 10.38 | 8.786 | 13.43 | schematics, VCO core extracted | met |
| power | loop.power_mw | ≤ 40 | mW | 16.93 | – | – | schematics, VCO core extracted | met |
| logic_bench | logic.failures | ≤ 0 |  | 0 | – | – | RTL, real-number models | met |
| flow_setup | flow.setup_slack_ns | ≥ 0 | ns | 0.4298 | – | – | routed logic (ORFS), slow and fast Liberty | met |
| flow_hold | flow.hold_slack_ns | ≥ 0 | ns | 0.0562 | – | – | routed logic (ORFS), slow and fast Liberty | met |
| flow_drc | flow.drc_violations | ≤ 0 |  | 0 | – | – | routed logic (ORFS), slow and fast Liberty | met |
| flow_lvs | flow.lvs_mismatches | ≤ 0 |  | 0 | – | – | routed logic (ORFS), slow and fast Liberty | met |
| dr1_clk_from_vdda | blocks.dr1_clk_mhz | ≥ 124.9, ≤ 125.1 | MHz | 125 | 125 | 125 | schematics, VCO core extracted | met |
| dr3_swing | blocks.vco_swing_v | ≤ 0.6 | V | 0.4518 | 0.4247 | 0.4642 | schematics, VCO core extracted | met |
| dr3_pair_vgs | blocks.vco_pair_vgs_max_v | ≤ 1.65 | V | 0.9783 | 0.9603 | 0.9892 | schematics, VCO core extracted | met |
| dr3_pair_vgd | blocks.vco_pair_vgd_max_v | ≤ 1.65 | V | 0.9024 | 0.8487 | 0.9285 | schematics, VCO core extracted | met |
| dr3_switch_vgs | blocks.vco_sw_vgs_max_v | ≤ 1.65 | V | 1.216 | 1.212 | 1.211 | schematics, VCO core extracted | met |
| dr3_switch_vgd | blocks.vco_sw_vgd_max_v | ≤ 1.65 | V | 1.217 | 1.212 | 1.212 | schematics, VCO core extracted | met |
| dr3_varactor_vgs | blocks.vco_var_vgs_max_v | ≤ 1.65 | V | 1.098 | 1.071 | 1.108 | schematics, VCO core extracted | met |
| dr3_varactor_vgd | blocks.vco_var_vgd_max_v | ≤ 1.65 | V | 1.098 | 1.071 | 1.108 | schematics, VCO core extracted | met |
| dr8_kp_sign | blocks.vco_kp_mhz_per_v | ≥ 0 | MHz/V | 351.9 | 356.5 | 368.1 | schematics, VCO core extracted | met |
| dr8_ki_sign | blocks.vco_ki_mhz_per_v | ≥ 0 | MHz/V | 468.4 | 442 | 502.4 | schematics, VCO core extracted | met |
| dr11_bank_low | blocks.f_low_ghz | ≤ 7.3 | GHz | 7.466 | – | – | schematics, VCO core extracted | unmet |
| dr11_bank_high | blocks.f_high_ghz | ≥ 9.1 | GHz | 8.86 | – | – | schematics, VCO core extracted | unmet |
| r4_1_pfd_gain | blocks.pfd_gain_err_pct | ≤ 10 | % | 18.82 | 18.83 | 26.25 | schematics, VCO core extracted | unmet |
| search_cp_p_off | blocks.cp_p_off_dv_mv | ≤ 5 | mV | 0 | 0.0044 | 0.0002 | schematics, VCO core extracted | met |
| search_cp_i_off | blocks.cp_i_off_dv_mv | ≤ 1 | mV | 0.0002 | 0.0116 | 0.0001 | schematics, VCO core extracted | met |
| viwin_lo | blocks.viwin_lo_v | ≥ 0.48, ≤ 0.52 | V | 0.4978 | 0.4974 | 0.4982 | schematics, VCO core extracted | met |
| viwin_hi | blocks.viwin_hi_v | ≥ 0.68, ≤ 0.72 | V | 0.7016 | 0.7018 | 0.7013 | schematics, VCO core extracted | met |
| dr10_divider_margin | blocks.dr10_div_margin | ≥ 1.1 |  | 1.433 | 1.225 | 1.527 | schematics, VCO core extracted | met |
| dr10_divider2_margin | blocks.dr10_div2_margin | ≥ 1.1 |  | 1.323 | 1.225 | 1.418 | schematics, VCO core extracted | met |
| r3_5_sampler_hold_isolation | blocks.sampler_hold_iso_db | ≥ 30 | dB | 40.08 | 33.25 | 42.25 | schematics, VCO core extracted | met |
| r3_18_sampler_off_margin | blocks.sampler_off_margin_mv | ≥ 100 | mV | 209.5 | 218.6 | 179 | schematics, VCO core extracted | met |
| r3_6_lvl_up_levels | blocks.lvl_up_ok | ≥ 1 |  | 1 | 1 | 1 | schematics, VCO core extracted | met |
| r3_6_lvl_up_off | blocks.lvl_up_off_out_v | ≤ 0.1 | V | 0.0001605 | 0.0002456 | 0.000102 | schematics, VCO core extracted | met |
| r3_9_ldo_margin | blocks.ldo_pm_min_deg | ≥ 45 | deg | 58.04 | 64.53 | 52.19 | schematics, VCO core extracted | met |
| ldo_rejection_1mhz | blocks.ldo_psrr_1mhz_db | ≥ 30 | dB | 36.48 | 35.61 | 35.58 | schematics, VCO core extracted | met |
| ldo_rejection_10mhz | blocks.ldo_psrr_10mhz_db | ≥ 20 | dB | 28.43 | 24.61 | 29.98 | schematics, VCO core extracted | met |
| ldo_rejection_50mhz | blocks.ldo_psrr_50mhz_db | ≥ 6 | dB | 12.79 | 8.683 | 15.87 | schematics, VCO core extracted | met |
| dr2_vref_settle | blocks.cs_vref_settle_us | ≤ 2 | us | 0.3658 | 0.4773 | 0.6944 | schematics, VCO core extracted | met |
| dr2_vmid_settle | blocks.cs_vmid_settle_us | ≤ 2 | us | 0.7777 | 0.7887 | 0.7307 | schematics, VCO core extracted | met |
| dr2_rails_settle | blocks.cs_rails_settle_us | ≤ 2 | us | 0.7071 | 0.7035 | 0.6947 | schematics, VCO core extracted | met |
| dr2_ready | blocks.cs_ready_seq_us | ≤ 2 | us | 0.6906 | 0.6855 | 0.6688 | schematics, VCO core extracted | met |
| r3_9_pgood_clean | blocks.cs_pgood_glitches | ≤ 0 |  | 0 | 0 | 0 | schematics, VCO core extracted | met |
| dr2_ready_clean | blocks.cs_ready_glitches | ≤ 0 |  | 0 | 0 | 0 | schematics, VCO core extracted | met |
| dr1_coldstart_clk | blocks.cs_clk_mhz | ≥ 124.9, ≤ 125.1 | MHz | 125 | 125 | 125 | schematics, VCO core extracted | met |
| r3_14_gates | blocks.cs_gate_err_mv | ≤ 5 | mV | 0.7441 | 1.833 | 0.6162 | schematics, VCO core extracted | met |
| r3_14_search_start | blocks.cs_search_start_seq_us | ≤ 2 | us | 1.282 | 1.386 | 0.7735 | schematics, VCO core extracted | met |
| r3_14_schedule | blocks.cs_search_margin_us | ≥ 0 | us | 0.7179 | 0.6144 | 1.227 | schematics, VCO core extracted | met |
| dr6_vmid_path | blocks.path_vmid_max_mag | ≤ 0.0071 | V/V | 0.003767 | 0.005592 | 0.004507 | schematics, VCO core extracted | met |
| dr6_vbv_path | blocks.path_vbv_max_mag | ≤ 0.0071 | V/V | 0.003432 | 0.003263 | 0.005161 | schematics, VCO core extracted | met |
| r3_7_varbias_below_tank | blocks.vco_pn_varbias_below_tank_db | ≥ 6 | dB | 12.38 | 13.01 | 10.09 | schematics, VCO core extracted | met |
| r3_8_tail_corner | blocks.vco_tail_corner_khz | ≤ 100 | kHz | 15.86 | 15.38 | 18.77 | schematics, VCO core extracted | met |
| r3_14_bypass_settle | blocks.vco_byp_settle_ns | ≤ 500 | ns | 283.3 | 376.6 | 212.2 | schematics, VCO core extracted | met |
| r3_14_bypass_vgs | blocks.vco_byp_sw_vgs_max_v | ≤ 1.65 | V | 1.2 | 1.14 | 1.26 | schematics, VCO core extracted | met |
| r3_14_bypass_vgd | blocks.vco_byp_sw_vgd_max_v | ≤ 1.65 | V | 1.2 | 1.14 | 1.26 | schematics, VCO core extracted | met |
| vco_push_vddv | blocks.vco_push_vddv_mhz_per_v | ≥ -40, ≤ 40 | MHz/V | -24.65 | -25.58 | -6.102 | schematics, VCO core extracted | met |
| dr9_cp_i_match | pfdcp.cp_i_mismatch_pct | ≥ -3, ≤ 3 | % | – | -0.425 | -0.2045 | schematics, VCO core extracted | met |
| bw_min_tt | model.bw_min_mhz | ≥ 3 | MHz | 3.812 | – | – | schematics, VCO core extracted | met |
| ref_spur_nominal | pfdcp.spur_dbc | ≤ -45 | dBc | -62.16 | -56.67 | -63.39 | schematics, VCO core extracted | met |
| dr6_pump_offset | pfdcp.cp_offset_ps_per_v | ≥ -7, ≤ 7 | ps/V | -17.2 | -39.34 | -8.505 | schematics, VCO core extracted | unmet |
| vco_load_equiv | blocks.vco_load_equiv_err_pct | ≤ 0.05 | % | 0.01597 | 0.03236 | 0.004792 | schematics, VCO core extracted | met |
| dr6_vmid_spread | pfdcp.vmid_v | ≥ 0.59, ≤ 0.61 | V | 0.5906 | – | – | schematics, VCO core extracted | met |
| r3_2_settle_halves | loop.settle_halves_ps | ≤ 5 | ps | 0.08481 | 0.2203 | 0.05817 | schematics, VCO core extracted | met |
| r3_2_settle_vi_slope | loop.settle_vi_slope_mv | ≤ 0.1 | mV | 0.007276 | 0.01866 | 0.005629 | schematics, VCO core extracted | met |
| r3_2_settle_vp | loop.settle_vp_ok | ≥ 1 |  | 1 | 1 | 1 | schematics, VCO core extracted | met |
| r3_3_vco_count | loop.loop_count_errors | ≤ 0 |  | 0 | 0 | 0 | schematics, VCO core extracted | met |
| r3_15_err_max | loop.loop_err_max_ps | ≤ 250 | ps | 75.46 | 95.46 | 66.03 | schematics, VCO core extracted | met |
| r3_15_err_shrinks | loop.loop_err_shrinks | ≥ 1 |  | 1 | 1 | 1 | schematics, VCO core extracted | met |
| r3_15_vi_slope | loop.loop_vi_slope_ratio | ≥ 0.7, ≤ 1.3 |  | 1.154 | 1.05 | 1.172 | schematics, VCO core extracted | met |

- bw_min, bw_max, peaking: the model with each pump's measured near-lock gain and bias_cgm's current. The whole transistor loop's |H| is read at tt in band 88 only: -5.63 dB at 7 MHz and -11.15 dB at 12 MHz, where the model reads -5.72 and -10.26 dB (`make loop-tf`, 24 Dec 20:38-21:50 UTC, on the tree of a10de11); at slow and fast it is not read. The two loops' phase steps are compared at every corner by step_agreement.
- sij: met on the model without the pumps' supply path; unmet on the transistor loop (1.05 ps at tt, 0.93 ps at slow; `make sweep-supply`, runs of 1cc317d and e097831, doc/supply_sweeps.md).

## Set-up and commands

Two commands do all the set-up and the work:

- `make loop CORNER=tt` runs the main job: netlists every leaf cell from xschem, draws and
  extracts the VCO core (`make layout`), measures the blocks that the loop runs are fitted to at
  the corner, then the two loop runs (the settling run with a behavioural VCO and dividers, and
  the whole transistor loop started in lock with a +50 ps and -50 ps reference step, beside
  its twin without the steps), and prints
  `settled_phase_ps`, the VCO count (`loop_count_errors`), `power_mw`, the model's phase-step
  agreement (`step_err_pct`) and its own wall time (`loop_wall_s`); CORNER is tt, slow or fast.
  It simulates what CI signs off: the four drawn VCO cells as extracted from their layout and
  every other cell as its schematic, and the bench's first line says so (`SCHEMATIC=1` runs
  every cell's schematic instead, for design work). On a fresh clone of 757cd0d with an empty HOME, on this
  project's 8-core machine (two ngspice runs at once most of the time), it took 7.6 minutes at tt
  and 9.5 at slow, set-up included (23 Dec 08:45-08:54 UTC), and printed at tt settled_phase_ps
  22.5847, loop_count_errors 0, power_mw 16.9538 and step_err_pct 40.474 (a 2-core machine was
  not tried; the results table is from a later CI run).
- `make test` runs the tests: it draws and extracts the VCO core (`make layout`), runs the
  measurement code's own tests (`python3 -m pytest -q tests`), then the project's sign-off of
  every row at every corner: `signoff run signoff/thulc8_vco.toml` (the drawn core alone: DRC,
  LVS, extraction, its rows and its layout fault) and `signoff run signoff/thulc8.toml` (the
  whole design with the core extracted).
  CI (`.ci/run`) installs what they use, calls it, prints `signoff/pending`, and prints its wall
  time, its CPU-minutes in all and the CPU-minutes of every bench.

Every target that simulates depends on `make layout` and runs on the extracted core as above
(`SCHEMATIC=1` for the schematics). Other targets: `make netlist`, `make blocks CORNER=...` (every leaf cell's figures at one corner,
then the model and the lock time, as the blocks bench prints them), `make model CORNER=...` and
`make budget CORNER=...` (the loop model; the jitter budget by source), `make pfdcp CORNER=...
SEED=N` (the detector-and-pump bench, one mismatch sample), `make coldstart CORNER=...` (the
transistor cold start), `make logic` (the logic's self-checking bench and its reset test, Icarus),
`make lint-logic` (Verilator lint, Yosys synthesis with read_slang), `make flow` (the logic
through the stock OpenROAD flow on ihp-sg13g2, its slack at slow and fast after routing, the kit's
KLayout DRC and LVS, area and power: `bench/flow.py`), `make lock-time`,
`make loop-tf CORNER=... BAND=... TAIL=... VI=...` (the whole transistor loop's closed-loop
transfer at 7 and 12 MHz beside the model's, with a phase-modulated reference; about 73
CPU-minutes at tt), `make loop-behav`, `make swaps CORNER=...` (cells put into the behavioural loop step by step, and the VCO and the
divider each alone),
`make plots` (tuning curves and lock transient; needs matplotlib), `make layout` (the four drawn
cells' GDS in `build/layout/`, their extraction and merged netlists in `build/extracted/`),
`make layout-png` (the layout pictures in `doc/`), `make dr11` (the VCO bench on the schematics
and on the extracted core at every corner, written to `doc/dr11_extracted.md`), `make datasheet`
(doc/datasheet.md and doc/porting.md from the last `make test` run, named by the stamp
`build/signoff/run.txt` that `make test` writes; it fails when there is none; CI runs it after the
sign-off), `make sweep-supply` (20 mV peak-to-peak on vdda at 1 to 50 MHz through the supply model
at each corner, outbuf's push by vddv and by its bias current from bias_cgm, and a 2 MHz tone
through the whole transistor loop at tt against a run without it: `doc/supply_sweeps.md`; about 24
CPU-minutes a corner and 77 more for the tone) and `make crossings` (each block's shortest bench at ss and cold, ff and hot at
1.14 V, and each process with the other's passives: `doc/crossings.md`; about 20 CPU-minutes).

Tools the project needs: **signoff**, the machine's sign-off command (`signoff help`), which
judges every row; its last line is the verdict, and only **SIGNOFF PASS** is signed off (SIGNOFF
OPEN means that all that failed is on the pending list). Also ngspice (45), xschem, Icarus
Verilog, Magic, KLayout and Netgen (the layout, its checks and extraction), Yosys, OpenROAD and
OpenROAD-flow-scripts at `$FLOW_HOME` (the logic's flow; the kit's KLayout DRC and LVS run under
`$PYTHON_EXE`, a Python with the klayout module), GNU make, patch, Python 3 with NumPy and pytest,
and the IHP SG13G2 kit at
`$PDK_ROOT/ihp-sg13g2` (PDK_ROOT defaults to /opt/pdk).

## Repository

| folder | what |
|---|---|
| `xschem/` | the leaf cells, a schematic and a symbol each, with the reason for each device's size beside it; each schematic is its own source, edited in xschem or as text |
| `layout/` | a Magic Tcl script for each drawn cell (`vco_bank.tcl`, `vco_varp.tcl`, `vco_vari.tcl`, `vco_pair.tcl`) with `common.tcl`; `pcells.py` (the kit's KLayout PCells for the resistors), `merge_parallel.py` (identical parallel devices of the extraction written once with m), `png.py` |
| `spice/` | hand-written levels: `coils.sp` (pi models, Q = 10), `vco.sp`, `divider.sp`, `thulc8.sp` (the whole PLL) |
| `bench/` | `decks/` plain ngspice decks, one or more a cell; `sim.py` the runner; the group benches (`vco.py`, `divider.py`, `pump.py`, `supply.py`, `coldstart.py`, `io_blocks.py`, `noise.py`, `paths.py`), `blocks.py`, `model_bw.py` (the R_p fault's small bench), `loop.py` (with `loopmeas.py`), `loop_tf.py`, `pfdcp.py`, `logic.py`, `lock_time.py`, `loop_behav.py`, `swaps.py`; `flow.py` (the logic's flow, DRC and LVS), `sweep_supply.py` with `tonemeas.py` and `sweep_doc.py`, `crossings.py`, `datasheet.py` with `regmap.py`; `cpu_report.py`, `results_table.py` and the plot scripts |
| `model/` | the loop model: parameters from the block figures, open- and closed-loop responses, noise by source, supply paths, drift |
| `rtl/`, `tb/` | the logic (SystemVerilog) and its bench with real-number models of the VCO, pumps, divider and loop |
| `signoff/` | `thulc8.limits.toml` and `thulc8_vco.limits.toml` (locked, equal copies), `thulc8.toml` (cells, benches, own rows, faults), `thulc8_vco.toml` (the drawn core: its cells, the bench `vco`, the layout fault), `pending` |
| `tests/` | the measurement code's tests (pytest), `cases/` their inputs written here, `fixtures/` files from elsewhere (a sign-off run's output), `faults/` the planted faults' patches |
| `doc/` | `datasheet.md` and `porting.md` (generated by `make datasheet`), `design_review.rst` (the review table), `failures.md` (design failures), `supply_sweeps.md` (generated by `make sweep-supply`), `crossings.md` (generated by `make crossings`), `dr11_extracted.md` (schematic beside extracted, generated by `make dr11`), `layout_*.png`, `plots/` |
| `flow/` | the logic's OpenROAD flow: `config.mk`, `constraint.sdc` and its Tcl hooks |

Generated netlists, layouts, extractions and runs go to `build/` (not committed).
