# thulc8: the map of the project. Generated files go to build/.
SHELL := /bin/bash
CORNER ?= tt
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
# NETDIR: where the netlists go (a private folder keeps one worker's runs to one state of the tree;
# bench/sim.py reads it from THULC8_NETLIST_DIR).
NETDIR ?= build/netlist
NETLISTS := $(addprefix $(NETDIR)/,$(addsuffix .spice,$(CELLS)))
# The cells that simulate: the drawn VCO core as extracted from its layout (bench/sim.py reads
# build/extracted/CELL.merged.spice for each cell with a layout script), every other cell as its
# schematic. SCHEMATIC=1 simulates every cell's schematic, for design work.
ifeq ($(SCHEMATIC),1)
CORE := netlist
export THULC8_SCHEMATIC := 1
else
CORE := layout
endif

.PHONY: netlist
netlist: $(NETLISTS)

# Each leaf cell is netlisted from its xschem schematic as a .subckt in its symbol's port order.
$(NETDIR)/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(NETDIR) $(HOME)/.xschem
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(NETDIR)) -N $*.spice $< >/dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }

# The loop bench at one corner: the block figures its runs are fitted to, the settling run and
# the whole transistor loop started in lock with its reference steps.
.PHONY: loop
loop: $(CORE)
	THULC8_CORNER=$(CORNER) python3 bench/loop.py

# The whole transistor loop's closed-loop transfer at 7 and 12 MHz beside the model's, at one
# corner, outside CI (about 73 CPU-minutes at tt): BAND, TAIL and VI as the loop bench's bisection
# gives them (loop_band, loop_tail_code, loop_vi_bisect_v).
.PHONY: loop-tf
loop-tf: $(CORE)
	THULC8_CORNER=$(CORNER) python3 bench/loop_tf.py --band $(BAND) --tail $(TAIL) --vi $(VI)

# The behavioural loop alone (ideal blocks, the architecture's loop constants); its runner
# composes every cell, so it wants the extraction too.
.PHONY: loop-behav
loop-behav: $(CORE)
	THULC8_CORNER=$(CORNER) python3 bench/loop_behav.py

# Every leaf cell's figures at one corner, as the blocks bench prints them under signoff.
.PHONY: blocks
blocks: $(CORE)
	THULC8_CORNER=$(CORNER) python3 bench/blocks.py

# The tests: the measurement code's own tests, then the project's sign-off (every row at every
# corner; SIGNOFF PASS is the only pass): the drawn VCO core alone (thulc8_vco), then the whole
# design with the core's extracted cells in every bench (thulc8). Both run; either failing fails.
# signoff runs up to SIGNOFF_CORES benches or samples at once and counts a command bench as one
# core: each bench runs one ngspice run at a time (THULC8_JOBS=1), but the loop bench runs its
# settling run and then the whole run's twin beside its whole-loop runs (2). CI runs: five cores
# with every bench at one run (901301b) took 210.1 CPU-minutes and 59.0 minutes, the loops
# waiting for the samples; all eight cores took 219.1 and 42.3 with two or three runs a bench (d720f5b), 234.1 and 45.5 with
# the loop at two (351a8fb, whose fast loop stopped). Five cores with the loop at two (1e1184d):
# 217.6 and 48.4, still over the 200 CPU-minutes (signoff/pending: ci-cost).
# The run is named by build/signoff/run.txt, written when the sign-off ends: commit, tree, times,
# command, exit status and the checksum of thulc8's report (the datasheet reads it).
SIGNOFF_CORES ?= $(shell nproc | awk '{print ($$1 < 5) ? $$1 : 5}')
STAMP := build/signoff/run.txt
.PHONY: test
test: netlist layout
	@rm -f $(STAMP)
	python3 -m pytest -q tests
	commit=$$(git rev-parse --short HEAD); tree=$$(test -z "$$(git status --porcelain)" && echo clean || echo dirty); \
	start=$$(date -u +'%Y-%m-%d %H:%M UTC'); \
	status=0; for c in thulc8_vco thulc8; do signoff run -j $(SIGNOFF_CORES) signoff/$$c.toml || status=1; done; \
	printf 'commit: %s\ntree: %s\nstart: %s\nend: %s\ncommand: %smake test\nstatus: %s\nreport: %s\n' \
	  "$$commit" "$$tree" "$$start" "$$(date -u +'%Y-%m-%d %H:%M UTC')" "$${CI:+CI=$$CI }" "$$status" \
	  "$$(sha256sum build/signoff/thulc8/report.json | cut -d' ' -f1)" > $(STAMP); exit $$status

# The loop model at one corner: every parameter measured by the block benches there (no cache),
# then bandwidth, peaking, random and supply-induced jitter and the VCO's drift margin.
.PHONY: model
model: $(CORE)
	THULC8_CORNER=$(CORNER) python3 -m model.run

# The jitter budget by source at one corner, against the architecture's budget.
.PHONY: budget
budget: $(CORE)
	THULC8_CORNER=$(CORNER) python3 -m model.run --budget

# The logic's self-checking bench with its real-number models (Icarus), and its reset test.
.PHONY: logic
logic:
	python3 bench/logic.py

# The logic's layout: the stock OpenROAD-flow-scripts flow on ihp-sg13g2 (flow/config.mk,
# flow/constraint.sdc; work folder build/flow), its slack after routing at slow and fast, the
# kit's KLayout DRC and LVS, area, cells and typical power (bench/flow.py; about 10 CPU-minutes).
.PHONY: flow
flow:
	python3 bench/flow.py

# The logic read by Verilator's lint and synthesised by Yosys (read_slang).
LOGIC_RTL := rtl/sync2.sv rtl/tapcount.sv rtl/search.sv rtl/lockdet.sv rtl/seq.sv rtl/regs.sv rtl/thulc8_logic.sv
.PHONY: lint-logic
lint-logic:
	verilator --lint-only -Wall --top-module thulc8_logic $(LOGIC_RTL)
	yosys -q -p 'read_slang $(LOGIC_RTL) --top thulc8_logic; synth -top thulc8_logic'

# The transistor cold start at one corner (DR-1, DR-2, R3-9, R3-14).
.PHONY: coldstart
coldstart: $(CORE)
	THULC8_CORNER=$(CORNER) python3 bench/coldstart.py

# The cold-start lock time of the logic with the typical parameters of a test case.
.PHONY: lock-time
lock-time:
	python3 bench/lock_time.py tests/cases/logic/typ_figs.json

# The detector-and-pump bench at one corner and one mismatch sample (SEED).
SEED ?= 1
.PHONY: pfdcp
pfdcp: $(CORE)
	THULC8_CORNER=$(CORNER) THULC8_SEED=$(SEED) python3 bench/pfdcp.py

# Plots for the docs, drawn from runs (tuning curves and lock transient at tt).
.PHONY: plots
plots: $(CORE)
	THULC8_CORNER=tt python3 bench/plot_vco.py
	THULC8_CORNER=tt python3 bench/plot_lock.py

# The drawn VCO core: each cell's Magic script (layout/CELL.tcl, the kit's device generators and
# PCells wired by coordinates) writes build/layout/CELL.gds; `signoff extract` then matches each
# to its schematic and writes Magic's extracted netlist (capacitance only) to
# build/extracted/CELL.spice, and layout/merge_parallel.py writes it again with identical parallel
# devices (fingers, bank units) as one device with m: build/extracted/CELL.merged.spice, the
# netlist that signoff's runs check against the schematic and give the benches (`extracted`).
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_CELLS := $(filter-out common,$(basename $(notdir $(wildcard layout/*.tcl))))
LAYDIR ?= build/layout
EXTDIR := build/extracted
.PHONY: layout
layout: $(addprefix $(EXTDIR)/,$(addsuffix .merged.spice,$(LAYOUT_CELLS)))

$(EXTDIR)/%.merged.spice: $(LAYDIR)/%.gds $(NETDIR)/%.spice layout/merge_parallel.py | netlist
	signoff extract signoff/thulc8_vco.toml -D merged= $*
	python3 layout/merge_parallel.py $(EXTDIR)/$*.spice $@

# TMPDIR is the cell's own folder: the kit's KLayout PCells write their code there under fixed
# names (SVaricap_code_pre.py ...), and two builds sharing /tmp at once broke one of them.
$(LAYDIR)/%.gds: layout/%.tcl layout/common.tcl layout/pcells.py
	@rm -rf $(LAYDIR)/$* && mkdir -p $(LAYDIR)/$*
	cd $(LAYDIR)/$* && TMPDIR=$(abspath $(LAYDIR)/$*) THULC8_LAYOUT_DIR=$(abspath layout) THULC8_LAYOUT_OUT=$(abspath $@) \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@test -s $@ || { echo "$@ not written (see $(LAYDIR)/$*/magic.log)"; exit 1; }

# A small PNG of each drawn cell for the docs (doc/layout_CELL.png), by KLayout.
.PHONY: layout-png
layout-png: $(addprefix $(LAYDIR)/,$(addsuffix .gds,$(LAYOUT_CELLS)))
	for c in $(LAYOUT_CELLS); do KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
	  klayout -zz -r layout/png.py -rd gds=$(LAYDIR)/$$c.gds -rd png=doc/layout_$$c.png || exit 1; done

# DR-11's table (doc/dr11_extracted.md): the VCO bench on the schematics and on the extracted
# core at every corner, side by side. Outside CI: two runs of the bench at three corners. A row
# missed in either run (the schematics alone run above the band, with the coil chosen for the
# extracted core) still gives its figures: signoff sim's exit status is not the table's; the
# table's script fails on any figure missing.
.PHONY: dr11
dr11: netlist layout
	-signoff sim signoff/thulc8_vco.toml vco --schematic --out build/dr11/schematic
	-signoff sim signoff/thulc8_vco.toml vco --out build/dr11/extracted
	python3 bench/dr11_table.py build/dr11/schematic build/dr11/extracted \
	  "the runs of \`make dr11\` at $$(git rev-parse --short HEAD), $$(date -u +'%d %b %Y %H:%M UTC')" \
	  > doc/dr11_extracted.md

# the block benches at the crossings, outside ci: doc/crossings.md
.PHONY: crossings
crossings: $(CORE)
	python3 bench/crossings.py

# doc/datasheet.md and doc/porting.md from the last sign-off run and its stamp (make test, about
# 25 minutes, is not run from here).
.PHONY: datasheet
datasheet:
	@test -f $(STAMP) -a -f build/signoff/thulc8/report.json || \
	  { echo "no named sign-off run in build/signoff: run make test first"; exit 1; }
	python3 bench/datasheet.py build/signoff doc

# The supply sweeps (doc/supply_sweeps.md): 20 mV peak-to-peak on vdda at 1 to 50 MHz through the
# supply model at each corner (CORNER=c for one), and a LOOP_TONE MHz tone through the whole
# transistor loop at LOOP_CORNERS, with and without the tone. Outside CI. The table is written
# from every corner's last run in build/sweep, failures too; a corner not run or failed fails; a
# transistor tone not run again is kept from the document, marked as such.
# Cost (runs of 0305de4, 1cc317d and cccc23d, 23 Dec): the model's groups with outbuf's push decks
# about 24 CPU-minutes a corner; the 2 MHz tone 77 CPU-minutes more at tt, 70 at slow (bisection and two
# whole-loop runs of 650 ns).
SWEEP_CORNERS := $(if $(filter command line environment,$(origin CORNER)),$(CORNER),tt slow fast)
LOOP_TONE ?= 2
LOOP_CORNERS ?= tt
.PHONY: sweep-supply
sweep-supply: $(CORE)
	status=0; for c in $(SWEEP_CORNERS); do \
	  tone=$$(echo " $(LOOP_CORNERS) " | grep -q " $$c " && echo "--loop-tone $(LOOP_TONE)"); \
	  python3 bench/sweep_supply.py --corner $$c $$tone > build/sweep_$$c.log || status=1; done; \
	python3 bench/sweep_doc.py build/sweep --keep doc/supply_sweeps.md > build/supply_sweeps.md; s=$$?; \
	if [ $$s -le 1 -a -s build/supply_sweeps.md ]; then cp build/supply_sweeps.md doc/supply_sweeps.md; fi; \
	[ $$s -eq 0 ] || status=1; exit $$status

.PHONY: clean
clean:
	rm -rf build

# The behavioural loop with transistor cells put in one step at a time (detector, pumps, bias
# and references, reference receiver); each step must still lock.
.PHONY: swaps
swaps: $(CORE)
	THULC8_CORNER=$(CORNER) python3 bench/swaps.py
