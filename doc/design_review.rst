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

- *CI of RUN_COMMIT*: ``bash .ci/run`` on a clean clone of that commit with an empty HOME,
  RUN_TIME (the figures per corner are in the README's results table).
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
DR_ROWS

The second review of the plan
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 30 42

   * - id
     - case
     - test or run
     - result
R2_ROWS

The review of the first loop
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 30 42

   * - id
     - finding
     - test or run
     - result
R3_ROWS
