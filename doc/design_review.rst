Design review table
===================

One line for each finding of the design reviews of thulc8: the review of the architecture's
first draft (DR-1 to DR-11), the second review of the plan (R2-1 to R2-3) and the review of the
first loop (R3-1 to R3-18). Each line gives the test or run that shows the finding handled, its
result with the run that made it, or what is still pending (every pending item is also in
``signoff/pending``). Rows of the sign-off configuration (``signoff/thulc8.toml``) are named in
``code``. "Blocks", "loop", "pfdcp" and "logic" are the benches of
``signoff run signoff/thulc8.toml``; a group bench at one corner is ``python3 bench/GROUP.py
--corner C`` (the same code the blocks bench runs).

Runs named below:

- *group runs of 22 Dec*: single group benches at one corner on a private netlist of the working
  tree, with the UTC time given, made while the parts were built; later changes to other cells
  may move them, and the CI run is the one that stands.

The review of the architecture's first draft
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 30 42

   * - id
     - finding
     - test or run
     - result
   * - DR-1
     - the logic clock came from vddd
     - bench/decks/dr1_clk.sp (row dr1_clk_from_vdda); cold-start bench (dr1_coldstart_clk); logic bench cold starts
     - clk 125 MHz from vdda alone (cold start 125.0 MHz at every corner, python3 bench/supply.py 06:05-06:07); logic cold starts lock with vddd off at first (python3 bench/logic.py 06:26)
   * - DR-2
     - rails and references could not settle in 2 us
     - bench/decks/coldstart.sp (rows dr2_*)
     - vref 0.37 / 0.48 / 0.66 us, vmid 0.72 / 0.73 / 0.68 us, ready 0.65 / 0.64 / 0.63 us from the sequencer's start, no glitch (python3 bench/supply.py 06:05-06:07)
   * - DR-4
     - loop constants and pump current
     - model sweep over vi in every band (rows bw_min, bw_max, peaking)
     - bw 4.38-6.51 / 4.87-7.62 / 4.13-6.10 MHz, peaking 1.12 / 0.84 / 1.35 dB (python3 -m model.run 07:06-07:37): bw_max unmet at slow, pending
   * - DR-6
     - supply paths into tuning and pump offset
     - bench/paths.py (rows dr6_vmid_path, dr6_vbv_path); pfdcp cp_offset_ps_per_v; model sij
     - vmid 0.0037 / 0.0053 / 0.0045 V/V, vbv 0.0031 / 0.0044 / 0.0031 after the vmid repair (paths.py 07:18-07:25); pump offset -73 / -127 / -30 ps/V unmet; sij 0.884 ps at slow unmet: pending
   * - DR-5, DR-10
     - search range, loss of lock, divider speed
     - logic bench cases; divider margins (dr10_divider_margin, dr10_divider2_margin)
     - logic failures 0 (06:26); div1 14 / 11 / 14 GHz, div2 6.5 / 6 / 7 GHz against reach about 9.4 GHz (python3 bench/divider.py 05:42-05:44)
   * - DR-3, DR-7, DR-8, DR-9, DR-11
     - see doc/review.md and the closing note of issue 6
     - as there
     - the lines of these findings are not yet moved into this table (pending R3-10-table)

The second review of the plan
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 30 42

   * - id
     - case
     - test or run
     - result
   * - R2-1 to R2-3
     - see doc/review.md
     - as there
     - not yet moved into this table (pending R3-10-table); R2-2 drift margin +0.135 / +0.165 / +0.226 % (model 07:06-07:37)

The review of the first loop
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 30 42

   * - id
     - finding
     - test or run
     - result
   * - R3-1 to R3-18
     - the review of the first loop
     - each repair's test or run: the closing note of issue 6 lists them
     - not yet written into this table (pending R3-10-table)
