# thulc8

thulc8 is an 8 GHz integer-N dual-path charge-pump PLL on IHP SG13G2 (1.2 V CMOS), the sampling
clock of a data converter on a chip whose 1.2 V supply (±5 %) is shared with a large, noisy
digital block, from -40 to 125 °C. A 245 to 255 MHz reference and a fixed N of 32 give 7.84 to
8.16 GHz; the loop bandwidth is about 5 MHz. The oscillator ports an area-efficient LC VCO
(NMOS cross-coupled pair, 7-bit switched-capacitor bank, separate proportional and integral
MOS varactors, a tail coil tuned to 2·f0 by its own 5-bit bank, a tail current source). Every
block is a transistor-level xschem leaf cell of kit devices; the levels above are hand-written
SPICE. This is the first cut: the whole loop is built and locks at the typical corner; the
logic, the loop model, the layout and the flow are still to come (see `signoff/pending`).

## Block diagram

```
                      +---------+   up/dn   +------+  vp (Rp to vmid, Cr)      +--------------------+
 ref --+--> refbuf -->|   pfd   |---------->| cp_p |------------------------->|                    |
       |   (vddd)     | TSPC,   |           +------+                          |  VCO (vddv)        |
       |              | tri-    |---------->| cp_i |--> vi (Cint) ---------->|  pair, tail source,|
       |              | state   |   up/dn   +------+     |                    |  tail coil + bank, |
       |              +---------+   en_cp, hold_vi       +--> viwin --> lo/hi |  7-bit bank,       |
       |                 ^  fb                             lockwin --> phase_ok |  varp, vari, coil  |
       |                 |                                                    +--------------------+
       |   fb (250 MHz)  |                                                          | outp/outn
       |   +-----------------------------------------------------------+            |
       |   | TSPC /2 x3 <-- cml2cmos <-- CML /2 <-- CML /2 (vddd) <-----+------------+
       |   |    '--> TSPC /4 --> tap (62.5 MHz, band search)           |            |
       |   +-----------------------------------------------------------+            v
       |                                                                    outbuf --AC--> sampler
       +--> refbuf_a (vdda) --> TSPC /2 (vdda) --> clk (125 MHz) --> logic (bank, tail, enables)

 vdda (1.2 V, noisy) --> bias_cgm (tails, regulators; pump currents vref/R)
                    --> vrefs: filtered vref (buffered), vmid, vbv --> ldo_v --> vddv (1.0 V)
                                                                   --> ldo_d --> vddd (1.0 V)
```

## Results

Each figure names the run that made it and whether it comes from the schematic (transistor
benches) or the model. The limits are the specification's, as `signoff/thulc8.limits.toml`
states them; rows not yet measured are in `signoff/pending`.

RESULTS_TABLE

Beside the table (the same runs unless named):

- The whole transistor loop locks at tt: `make loop CORNER=tt` measured a mean edge error of
  38.1 ps (fb leading) over the last 50 reference cycles, settling from a 359 ps start, at 15.0 mW from the
  1.2 V supply (plot: `docs/plots/lock_tt.png`). At slow it does not run: the first CML divider
  stops dividing the VCO's 8 GHz (its block figure is 6 GHz at slow; design review DR-10), so
  the loop bench fails there and `loop_lock` is pending. At fast it locks: 36.2 ps (`signoff sim signoff/thulc8.toml loop --corner fast`).
- Each step of putting transistor cells into the behavioural loop still locks at tt
  (`make swaps CORNER=tt`): detector 18.2 ps, + pumps 4.3 ps, + bias and references 4.1 ps,
  + reference receiver 8.6 ps. The VCO and the divider entered with the whole loop.
- The VCO (`python3 bench/vco.py`, tt / slow / fast): 7.15 to 9.13 GHz at tt over the bank and
  vi = 0.3 to 0.9 V, K_p +392 MHz/V, K_i +542 MHz/V mean, 5.56 mA core current, swing at most
  0.53 V single-ended; tuning curves in `docs/plots/vco_tuning_tt.png`.
- The loop bench holds the whole loop's operating point with a 1e9 Ohm shunt on every node
  (ngspice's rshunt), without which it does not converge; that reads vref about 1 % low.

## Set-up and commands

Two commands do all the set-up and the work:

- `make loop CORNER=tt` runs the main job: netlists every leaf cell from xschem, measures the
  VCO's curve at the corner, chooses the band and the starting vi from it, runs the behavioural
  loop, then the whole transistor loop started near lock, and prints `settled_phase_ps` and
  `power_mw` (CORNER is tt, slow or fast).
- `make test` runs the tests: `make netlist`, then `signoff run signoff/thulc8.toml`, the
  project's sign-off of every row at every corner. CI (`.ci/run`) calls it and prints
  `signoff/pending`.

Other targets: `make netlist`, `make blocks CORNER=...` (every leaf cell's figures at one corner,
as the blocks bench prints them), `make loop-behav`, `make plots` (needs matplotlib).

Tools the project needs: **signoff**, the machine's sign-off command (`signoff help`), which
judges every row; its last line is the verdict, and only **SIGNOFF PASS** is signed off (SIGNOFF
OPEN means that all that failed is on the pending list). Also ngspice (45), xschem, GNU make,
Python 3 with NumPy, and the IHP SG13G2 kit at `$PDK_ROOT/ihp-sg13g2` (PDK_ROOT defaults to
/opt/pdk).

## Repository

| folder | what |
|---|---|
| `xschem/` | the leaf cells, a schematic and a symbol each, with the reason for each device's size beside it; generated by `tools/schgen/` (each .sch says by which script) |
| `tools/schgen/` | the scripts that write the schematics, one or a few cells each, with every device and the reason for its size: edit these and run `python3 tools/schgen/run.py` |
| `spice/` | hand-written levels: `coils.sp` (pi models, Q = 10), `vco.sp`, `divider.sp`, `thulc8.sp` (the whole PLL) |
| `bench/` | `decks/` plain ngspice decks, one or more a cell; `sim.py` the runner; the group benches (`vco.py`, `divider.py`, `pump.py`, `supply.py`, `io_blocks.py`), `blocks.py`, `loop.py`, `loop_behav.py` |
| `signoff/` | `thulc8.limits.toml` (the locked specification, an equal copy), `thulc8.toml` (cells and benches), `pending` |
| `docs/` | `review.md` (the review table), `failures.md` (design failures), `plots/` |

Generated netlists and runs go to `build/` (not committed).
