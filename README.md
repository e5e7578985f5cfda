# thulc8

thulc8 is an 8 GHz integer-N dual-path charge-pump PLL on IHP SG13G2 (1.2 V CMOS), the sampling
clock of a data converter on a chip whose 1.2 V supply (±5 %) is shared with a large, noisy
digital block, from -40 to 125 °C. A 245 to 255 MHz reference and a fixed N of 32 give 7.84 to
8.16 GHz; the loop bandwidth is about 5 MHz. The oscillator ports an area-efficient LC VCO
(NMOS cross-coupled pair, 7-bit switched-capacitor bank, separate proportional and integral
MOS varactors, a tail coil tuned to 2·f0 by its own 5-bit bank, a tail current source). Every
block is a transistor-level xschem leaf cell of kit devices; the levels above are hand-written
SPICE; the logic (sequencer, band search, tap counter, lock detector, registers) is synthesisable
SystemVerilog. The loop calibrates itself: band search, centring of vi, tail tuning by a table.

State: every block and the whole loop are built; the VCO core (the bank, both varactor sets and
the cross-coupled pair) is drawn by Magic scripts, and every bench simulates those four cells as
extracted from their layout, the other blocks as schematics with their wire loads. The loop
locks at every corner; the loop model (bandwidth, peaking, random and supply-induced jitter,
lock time) and the logic with its real-number models run at every corner. Still to come: the
logic's flow, the datasheet and the supply sweeps; what is not met yet is in `signoff/pending`.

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

Each figure names the run that made it and whether it comes from the schematic (transistor
benches), from the loop model fed by the schematic's block figures, or from the RTL with
real-number models. The limits are the specification's, as `signoff/thulc8.limits.toml` states
them, and the project's own rows in `signoff/thulc8.toml`; what is not met or not built yet is in
`signoff/pending`, with its reason. The CI run ended SIGNOFF OPEN: every failing item is on the
pending list; it took 38.6 minutes on 8 cores and 193.7 CPU-minutes in all.

Made by `bench/results_table.py` from the CI run of commit 9ef1cf8 (`bash .ci/run` on a clean clone with an empty HOME, 22 Dec 2026, 16:09 to 16:48 UTC). Value per corner is the worst the row's bench printed there.

| row | figure | limit | unit | tt | slow | fast | from | status |
|---|---|---|---|---|---|---|---|---|
| f_low | blocks.f_low_ghz | ≤ 7.84 | GHz | 7.172 | 7.039 | 7.305 | schematic | met |
| f_high | blocks.f_high_ghz | ≥ 8.16 | GHz | 9.149 | 9.115 | 9.155 | schematic | met |
| band_overlap | blocks.overlap_min_pct | ≥ 10 | % | 96.25 | 95.55 | 96.98 | schematic | met |
| bw_min | blocks.bw_min_mhz | ≥ 3 | MHz | 4.379 | 4.869 | 4.131 | model of the schematic | met |
| bw_max | blocks.bw_max_mhz | ≤ 7 | MHz | 6.507 | 7.613 | 6.101 | model of the schematic | unmet |
| peaking | blocks.peaking_db | ≤ 1.5 | dB | 1.123 | 0.8452 | 1.346 | model of the schematic | met |
| rj | blocks.rj_ps | ≤ 1.5 | ps | 0.3402 | 0.4378 | 0.3125 | model of the schematic | met |
| sij | blocks.sij_ps | ≤ 0.7 | ps | 0.4685 | 0.8835 | 0.4154 | model of the schematic | unmet |
| lock_time | blocks.lock_us | ≤ 30 | us | 21.78 | 21.8 | 21.8 | schematic | met |
| ref_spur | pfdcp.spur_dbc | ≤ -45 | dBc | -51.39 | -50.4 | -47.94 | schematic | met |
| static_phase | pfdcp.static_phase_ps | ≥ -250, ≤ 250 | ps | -45.78 | -57.47 | -41.25 | schematic | met |
| loop_lock | loop.settled_phase_ps | ≤ 250 | ps | 22.64 | 28.63 | 21.77 | schematic | met |
| loop_lock_tt | loop.settled_phase_ps | ≤ 250 | ps | 22.64 | – | – | schematic | met |
| step_agreement | loop.step_err_pct | ≤ 20 | % | 44.88 | 41.19 | 59.55 | schematic | unmet |
| power | loop.power_mw | ≤ 40 | mW | 17.23 | – | – | schematic | met |
| logic_bench | logic.failures | ≤ 0 |  | 0 | – | – | RTL, real-number models | met |
| flow_setup | flow.setup_slack_ns | ≥ 0 | ns | not measured | – | – | pending | pending |
| flow_hold | flow.hold_slack_ns | ≥ 0 | ns | not measured | – | – | pending | pending |
| flow_drc | flow.drc_violations | ≤ 0 |  | not measured | – | – | pending | pending |
| flow_lvs | flow.lvs_mismatches | ≤ 0 |  | not measured | – | – | pending | pending |
| dr1_clk_from_vdda | blocks.dr1_clk_mhz | ≥ 124.9, ≤ 125.1 | MHz | 125 | 125 | 125 | schematic | met |
| dr3_swing | blocks.vco_swing_v | ≤ 0.6 | V | 0.4816 | 0.4551 | 0.492 | schematic | met |
| dr3_pair_vgs | blocks.vco_pair_vgs_max_v | ≤ 1.65 | V | 1.022 | 0.9907 | 1.035 | schematic | met |
| dr3_pair_vgd | blocks.vco_pair_vgd_max_v | ≤ 1.65 | V | 0.9631 | 0.91 | 0.984 | schematic | met |
| dr3_switch_vgs | blocks.vco_sw_vgs_max_v | ≤ 1.65 | V | 1.278 | 1.271 | 1.274 | schematic | met |
| dr3_switch_vgd | blocks.vco_sw_vgd_max_v | ≤ 1.65 | V | 1.278 | 1.271 | 1.274 | schematic | met |
| dr3_varactor_vgs | blocks.vco_var_vgs_max_v | ≤ 1.65 | V | 1.096 | 1.073 | 1.104 | schematic | met |
| dr3_varactor_vgd | blocks.vco_var_vgd_max_v | ≤ 1.65 | V | 1.096 | 1.073 | 1.104 | schematic | met |
| dr8_kp_sign | blocks.vco_kp_mhz_per_v | ≥ 0 | MHz/V | 425.5 | 429 | 451.8 | schematic | met |
| dr8_ki_sign | blocks.vco_ki_mhz_per_v | ≥ 0 | MHz/V | 600.9 | 567.2 | 642.1 | schematic | met |
| dr11_bank_low | blocks.f_low_ghz | ≤ 7.3 | GHz | 7.172 | – | – | schematic | met |
| dr11_bank_high | blocks.f_high_ghz | ≥ 9.1 | GHz | 9.149 | – | – | schematic | met |
| search_cp_p_off | blocks.cp_p_off_dv_mv | ≤ 5 | mV | 0 | 0.0044 | 0.0001 | schematic | met |
| search_cp_i_off | blocks.cp_i_off_dv_mv | ≤ 1 | mV | 0.0002 | 0.0117 | 0.0001 | schematic | met |
| viwin_lo | blocks.viwin_lo_v | ≥ 0.48, ≤ 0.52 | V | 0.4978 | 0.4974 | 0.4982 | schematic | met |
| viwin_hi | blocks.viwin_hi_v | ≥ 0.68, ≤ 0.72 | V | 0.7016 | 0.7018 | 0.7013 | schematic | met |
| dr10_divider_margin | blocks.dr10_div_margin | ≥ 1.1 |  | 1.489 | 1.177 | 1.481 | schematic | met |
| dr10_divider2_margin | blocks.dr10_div2_margin | ≥ 1.1 |  | 1.382 | 1.284 | 1.481 | schematic | met |
| r3_5_sampler_hold_isolation | blocks.sampler_hold_iso_db | ≥ 30 | dB | 40.08 | 33.25 | 42.25 | schematic | met |
| r3_18_sampler_off_margin | blocks.sampler_off_margin_mv | ≥ 100 | mV | 209.5 | 218.6 | 179 | schematic | met |
| r3_6_lvl_up_levels | blocks.lvl_up_ok | ≥ 1 |  | 1 | 1 | 1 | schematic | met |
| r3_6_lvl_up_off | blocks.lvl_up_off_out_v | ≤ 0.1 | V | 0.0001605 | 0.0002456 | 0.000102 | schematic | met |
| r3_9_ldo_margin | blocks.ldo_pm_min_deg | ≥ 45 | deg | 62.07 | 66.34 | 58.65 | schematic | met |
| ldo_rejection_1mhz | blocks.ldo_psrr_1mhz_db | ≥ 30 | dB | 34.92 | 30.83 | 33.94 | schematic | met |
| ldo_rejection_10mhz | blocks.ldo_psrr_10mhz_db | ≥ 20 | dB | 27.17 | 23.43 | 28.82 | schematic | met |
| ldo_rejection_50mhz | blocks.ldo_psrr_50mhz_db | ≥ 6 | dB | 12.24 | 8.121 | 15.33 | schematic | met |
| dr2_vref_settle | blocks.cs_vref_settle_us | ≤ 2 | us | 0.3654 | 0.4768 | 0.6618 | schematic | met |
| dr2_vmid_settle | blocks.cs_vmid_settle_us | ≤ 2 | us | 0.7531 | 0.7676 | 0.711 | schematic | met |
| dr2_rails_settle | blocks.cs_rails_settle_us | ≤ 2 | us | 0.6539 | 0.6522 | 0.6616 | schematic | met |
| dr2_ready | blocks.cs_ready_seq_us | ≤ 2 | us | 0.6463 | 0.6411 | 0.6274 | schematic | met |
| r3_9_pgood_clean | blocks.cs_pgood_glitches | ≤ 0 |  | 0 | 0 | 0 | schematic | met |
| dr2_ready_clean | blocks.cs_ready_glitches | ≤ 0 |  | 0 | 0 | 0 | schematic | met |
| dr1_coldstart_clk | blocks.cs_clk_mhz | ≥ 124.9, ≤ 125.1 | MHz | 125 | 125 | 125 | schematic | met |
| r3_14_gates | blocks.cs_gate_err_mv | ≤ 5 | mV | 3.049 | 1.602 | 0.7877 | schematic | met |
| r3_14_search_start | blocks.cs_search_start_seq_us | ≤ 2 | us | 1.751 | 1.752 | 1.345 | schematic | met |
| r3_14_schedule | blocks.cs_search_margin_us | ≥ 0 | us | 0.2488 | 0.2477 | 0.6554 | schematic | met |
| dr6_vmid_path | blocks.path_vmid_max_mag | ≤ 0.0071 | V/V | 0.003707 | 0.005271 | 0.004535 | schematic | met |
| dr6_vbv_path | blocks.path_vbv_max_mag | ≤ 0.0071 | V/V | 0.003094 | 0.004409 | 0.00309 | schematic | met |
| r3_7_varbias_below_tank | blocks.vco_pn_varbias_below_tank_db | ≥ 6 | dB | 8.817 | 9.475 | 7.137 | schematic | met |
| r3_8_tail_corner | blocks.vco_tail_corner_khz | ≤ 100 | kHz | 15.71 | 15.27 | 18.53 | schematic | met |
| r3_14_bypass_settle | blocks.vco_byp_settle_ns | ≤ 500 | ns | 281.8 | 371.6 | 212 | schematic | met |
| r3_14_bypass_vgs | blocks.vco_byp_sw_vgs_max_v | ≤ 1.65 | V | 1.2 | 1.14 | 1.26 | schematic | met |
| r3_14_bypass_vgd | blocks.vco_byp_sw_vgd_max_v | ≤ 1.65 | V | 1.2 | 1.14 | 1.26 | schematic | met |
| vco_push_vddv | blocks.vco_push_vddv_mhz_per_v | ≥ -40, ≤ 40 | MHz/V | -1.995 | -1.836 | 14.53 | schematic | met |
| dr9_cp_i_match | pfdcp.cp_i_mismatch_pct | ≥ -3, ≤ 3 | % | – | -0.4279 | -0.2056 | schematic | met |
| bw_min_tt | blocks.bw_min_mhz | ≥ 3 | MHz | 4.379 | – | – | schematic | met |
| ref_spur_nominal | pfdcp.spur_dbc | ≤ -45 | dBc | -55.02 | -54.75 | -49.65 | schematic | met |
| dr6_pump_offset | pfdcp.cp_offset_ps_per_v | ≥ -7, ≤ 7 | ps/V | -81.41 | -133.9 | -28.91 | schematic | unmet |
| vco_load_equiv | blocks.vco_load_equiv_err_pct | ≤ 0.05 | % | 0.003674 | 0.0235 | 0.01948 | schematic | met |
| dr6_vmid_spread | pfdcp.vmid_v | ≥ 0.59, ≤ 0.61 | V | 0.5905 | – | – | schematic | met |
| r3_2_settle_halves | loop.settle_halves_ps | ≤ 5 | ps | 0.2753 | 0.3603 | 0.3874 | schematic | met |
| r3_2_settle_vi_slope | loop.settle_vi_slope_mv | ≤ 0.1 | mV | 0.03017 | 0.0388 | 0.01253 | schematic | met |
| r3_2_settle_vp | loop.settle_vp_ok | ≥ 1 |  | 1 | 1 | 1 | schematic | met |
| r3_3_vco_count | loop.loop_count_errors | ≤ 0 |  | 0 | 0 | 0 | schematic | met |
| r3_15_err_max | loop.loop_err_max_ps | ≤ 250 | ps | 64.42 | 73.86 | 58.46 | schematic | met |
| r3_15_err_shrinks | loop.loop_err_shrinks | ≥ 1 |  | 1 | 1 | 1 | schematic | met |
| r3_15_vi_slope | loop.loop_vi_slope_ratio | ≥ 0.7, ≤ 1.3 |  | 1.726 | 2.639 | 2.776 | schematic | unmet |

Beside the table (the same CI run):

- The whole transistor loop locks at every corner. The settling run (behavioural VCO and
  dividers, everything else transistors) settles from a 0.56 to 0.63 ns phase error and a 31 to 79 MHz
  frequency error to a mean edge error of 22.6 / 28.6 / 21.8 ps; plot `doc/plots/lock_tt.png`
  (drawn from this run's tt table). The whole transistor loop started in lock counts 32 VCO
  cycles in every feedback cycle at every corner, and draws 17.2 mW at tt.
- Not met: `bw_max` at slow (7.61 MHz), `sij` at slow (0.88 ps: the dividers' and detector's
  delay through ldo_d), `step_agreement` and the loop's vi slope (the detector's runt outputs give
  the pumps 1.7 to 2.8 times their DC gain near lock), and the pump offset per volt of vdda
  (`dr6_pump_offset`). Reasons and first attempts are in `signoff/pending`.
- The VCO: 7.17 to 9.15 GHz at tt over the bank and vi = 0.3 to 0.9 V with its real next stages,
  K_p +425 MHz/V, K_i +601 MHz/V mean (2.5 times steeper at low vi than at high), -112.7 dBc/Hz
  at 1 MHz; tuning curves in `doc/plots/vco_tuning_tt.png` and phase noise by source with the
  impulse sensitivity in `doc/plots/vco_pn_tt.png` (both drawn from this run's tt files).
  `doc/plots/pn_by_source_tt.png` is the loop model's output phase noise by source, drawn by
  `python3 -m model.plot` at tt on 22 Dec at about 07:25 UTC, before this run.
- The logic locks from every rail off in 21.8 us at every corner (real-number models fitted at
  the corner), and its bench's 17 cases and the Icarus reset test pass (failures = 0).

## Set-up and commands

Two commands do all the set-up and the work:

- `make loop CORNER=tt` runs the main job: netlists every leaf cell from xschem, measures the
  blocks that the loop runs are fitted to at the corner, then the two loop runs (the settling run
  with a behavioural VCO and dividers, and the whole transistor loop started in lock with a
  +50 ps and -50 ps reference step), and prints `settled_phase_ps`, the VCO count, `power_mw` and
  the model's phase-step agreement (CORNER is tt, slow or fast).
- `make test` runs the tests: it draws and extracts the VCO core (`make layout`), runs the
  measurement code's own tests (`python3 -m pytest -q tests`), then the project's sign-off of
  every row at every corner: `signoff run signoff/thulc8_vco.toml` (the drawn core alone: DRC,
  LVS, extraction, its rows and its layout fault) and `signoff run signoff/thulc8.toml` (the
  whole design with the core extracted).
  CI (`.ci/run`) installs what they use, calls it, prints `signoff/pending`, and prints its wall
  time, its CPU-minutes in all and the CPU-minutes of every bench.

Other targets: `make netlist`, `make blocks CORNER=...` (every leaf cell's figures at one corner,
then the model and the lock time, as the blocks bench prints them), `make model CORNER=...` and
`make budget CORNER=...` (the loop model; the jitter budget by source), `make pfdcp CORNER=...
SEED=N` (the detector-and-pump bench, one mismatch sample), `make coldstart CORNER=...` (the
transistor cold start), `make logic` (the logic's self-checking bench and its reset test, Icarus),
`make lint-logic` (Verilator lint, Yosys synthesis with read_slang), `make lock-time`,
`make loop-behav`, `make swaps CORNER=...` (cells put into the behavioural loop step by step),
`make plots` (tuning curves and lock transient; needs matplotlib), `make layout` (the four drawn
cells' GDS in `build/layout/`, their extraction and merged netlists in `build/extracted/`),
`make layout-png` (the layout pictures in `doc/`), `make dr11` (the VCO bench on the schematics
and on the extracted core at every corner, written to `doc/dr11_extracted.md`).

Tools the project needs: **signoff**, the machine's sign-off command (`signoff help`), which
judges every row; its last line is the verdict, and only **SIGNOFF PASS** is signed off (SIGNOFF
OPEN means that all that failed is on the pending list). Also ngspice (45), xschem, Icarus
Verilog, Magic, KLayout and Netgen (the layout, its checks and extraction), GNU make, patch,
Python 3 with NumPy and pytest, and the IHP SG13G2 kit at
`$PDK_ROOT/ihp-sg13g2` (PDK_ROOT defaults to /opt/pdk).

## Repository

| folder | what |
|---|---|
| `xschem/` | the leaf cells, a schematic and a symbol each, with the reason for each device's size beside it; each schematic is its own source, edited in xschem or as text |
| `layout/` | a Magic Tcl script for each drawn cell (`vco_bank.tcl`, `vco_varp.tcl`, `vco_vari.tcl`, `vco_pair.tcl`) with `common.tcl`; `pcells.py` (the kit's KLayout PCells for the resistors), `merge_parallel.py` (identical parallel devices of the extraction written once with m), `png.py` |
| `spice/` | hand-written levels: `coils.sp` (pi models, Q = 10), `vco.sp`, `divider.sp`, `thulc8.sp` (the whole PLL) |
| `bench/` | `decks/` plain ngspice decks, one or more a cell; `sim.py` the runner; the group benches (`vco.py`, `divider.py`, `pump.py`, `supply.py`, `coldstart.py`, `io_blocks.py`, `noise.py`, `paths.py`), `blocks.py`, `loop.py` (with `loopmeas.py`), `pfdcp.py`, `logic.py`, `lock_time.py`, `loop_behav.py`, `swaps.py`; `cpu_report.py`, `results_table.py` and the plot scripts |
| `model/` | the loop model: parameters from the block figures, open- and closed-loop responses, noise by source, supply paths, drift |
| `rtl/`, `tb/` | the logic (SystemVerilog) and its bench with real-number models of the VCO, pumps, divider and loop |
| `signoff/` | `thulc8.limits.toml` and `thulc8_vco.limits.toml` (locked, equal copies), `thulc8.toml` (cells, benches, own rows, faults), `thulc8_vco.toml` (the drawn core: its cells, the bench `vco`, the layout fault), `pending` |
| `tests/` | the measurement code's tests (pytest), `cases/` their inputs written here, `faults/` the planted faults' patches |
| `doc/` | `design_review.rst` (the review table), `failures.md` (design failures), `dr11_extracted.md` (schematic beside extracted, generated by `make dr11`), `layout_*.png`, `plots/` |

Generated netlists, layouts, extractions and runs go to `build/` (not committed).
