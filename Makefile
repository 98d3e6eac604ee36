# dibulk lane: build and test entry points.
#   make netlists   xschem leaves -> build/xschem/*.spice (never edited by hand)
#   make test       the Tcl tests of the project's own measurements
#   make convert    the lane's main job: the staircase at typical (signoff sim, the drawn bank's extraction in the lane)
#   make check      netlists, the drawn bank, Tcl tests, then signoff run on every configuration in signoff/
#   make layout     the comparator bank drawn by layout/dibulk_comparator_bank.tcl -> build/layout/*.mag, and
#                   its LVS schematic (the comparator and the bank level without their estimated wire loads)
#   make blocks     the block benches that no locked row uses (comparator, dvth, dacstep, sequencer, trimkick)
#                   at the three corners; signoff run leaves them out, so they are run here and read from their logs
#   make crossed    each block's shortest bench once at each crossed corner of tests/crossed.toml (outside
#                   CI), and the convert bench at the ends of the supply and temperature ranges and at the
#                   slow process on 1.8 V (ff_lowv_hot, ss_rchigh, tt_lowv_cold, tt_lowv_hot, ff_cold, ff_lowv_cold:
#                   the first four hold rows of tests/crossed.toml); the table is kept in doc/crossed_corners.md
#   make plots      doc/bank_layout.png, the drawn bank (layout/plot_bank.tcl; needs xvfb-run and netpbm)
#   make schematics the leaves' schematics as PNGs for the datasheet (doc/schematics.tcl)
#   make power      power by block at tt (benches/power.tcl), the datasheet's table
#   make curves     the datasheet's curves (doc/plots.tcl; needs gnuplot)
SHELL := /bin/bash
# exported, so that xschem, magic and signoff find the kit when the shell has no PDK_ROOT
export PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: netlists test convert check blocks crossed layout plots schematics power curves clean
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem did not netlist $<"; cat build/xschem/$*.log; rm -f $@; exit 1; }

test:
	tclsh tests/all.tcl

convert: netlists layout
	signoff sim signoff/dibulk.toml convert --corner tt

# make check: netlists, the drawn bank, the Tcl tests, signoff run on every configuration; ends with
# 'N passed, N failed' (each Tcl test counts once, each signoff configuration once: passed when its verdict is
# PASS or OPEN). The configurations run side by side (the drawn bank's is short and would otherwise wait for
# the lane's), each into its own log, shown in turn when it ends. Last it prints its wall time and the CPU
# time of everything it ran (bash's times: user and system time of the finished child processes).
check:
	@mkdir -p build; passed=0; failed=0; start=$$(date +%s); \
	if $(MAKE) netlists layout; then passed=$$((passed+1)); else failed=$$((failed+1)); fi; \
	tclsh tests/all.tcl | tee build/tcltests.log; \
	line=$$(tail -n 1 build/tcltests.log); \
	if [[ "$$line" =~ ^([0-9]+)\ passed,\ ([0-9]+)\ failed$$ ]]; then \
	  passed=$$((passed+$${BASH_REMATCH[1]})); failed=$$((failed+$${BASH_REMATCH[2]})); \
	else echo "make check: the Tcl tests printed no summary"; failed=$$((failed+1)); fi; \
	pids=(); logs=(); \
	for c in $(CONFIGS); do \
	  log=build/signoff-$$(basename $$c .toml).log; \
	  signoff run $$c > $$log 2>&1 & pids+=($$!); logs+=($$log); \
	done; \
	for i in $${!pids[@]}; do \
	  if wait $${pids[$$i]}; then passed=$$((passed+1)); else failed=$$((failed+1)); fi; \
	  cat $${logs[$$i]}; \
	done; \
	times > build/check-times.txt; \
	cpu=$$(tail -n 1 build/check-times.txt | awk '{ n = 0; for (i = 1; i <= 2; i++) { split($$i, a, "m"); n += a[1] * 60 + a[2] }; printf "%.1f", n / 60 }'); \
	echo "make check: wall $$(( $$(date +%s) - start )) s, CPU $$cpu min"; \
	echo "$$passed passed, $$failed failed"; \
	[ $$failed -eq 0 ]

# The drawn bank loses its estimated wire loads: every ideal capacitor line (C...) of the comparator's netlist
# and of the bank level is left out of the schematic that LVS and the bank's bench compare with the layout.
layout: build/layout/dibulk_comparator_bank.mag build/layout/dibulk_comparator_bank.spice

build/layout/dibulk_comparator_bank.mag: layout/dibulk_comparator_bank.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< > build/layout/magic.log 2>&1 \
	  || { cat build/layout/magic.log; exit 1; }
	@test -f $@ || { echo "magic wrote no $@"; cat build/layout/magic.log; exit 1; }

build/layout/dibulk_comparator_bank.spice: build/xschem/dibulk_comparator.spice spice/dibulk_comparator_bank.spice
	@mkdir -p build/layout
	sed '/^[Cc]/d' $^ > $@

blocks: netlists layout
	signoff sim signoff/dibulk.toml comparator dvth dacstep sequencer residue trimkick --corner tt,ss_cold,ff_hot \
	  --out build/blocks

CROSSED := sf,fs,ff_lowv_hot,ss_cold_rclow,ss_rchigh,ff_hot_rchigh,ff_cold,tt_lowv_cold,tt_lowv_hot,ff_lowv_cold
crossed: netlists layout
	signoff sim tests/crossed.toml comparator dacstep sequencer residue sample sleep ramp --corner $(CROSSED) \
	  --samples 0 --out build/crossed 2>&1 | tee build/crossed.log
	signoff sim tests/crossed.toml convert --corner ff_lowv_hot,ss_rchigh,tt_lowv_cold,tt_lowv_hot,ff_cold,ff_lowv_cold --samples 0 --at fs_mhz=100 \
	  --out build/crossed_convert 2>&1 | tee -a build/crossed.log

plots: layout
	xvfb-run -a magic -d XR -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  layout/plot_bank.tcl > build/layout/plot.log 2>&1 || { cat build/layout/plot.log; exit 1; }
	pnmtopng build/layout/dibulk_comparator_bank.pnm > doc/bank_layout.png

# the leaves' schematics as PNGs for the datasheet (doc/schematics.tcl, xschem's SVG through ImageMagick)
schematics:
	tclsh doc/schematics.tcl build/doc

# power by block at tt, the datasheet's table (benches/power.tcl; outside CI)
power: netlists layout
	signoff sim signoff/dibulk.toml power --corner tt --out build/power

# the datasheet's curves: the staircase and the sine at tt, theta against trim code at the three corners, drawn
# by doc/plots.tcl with gnuplot (outside CI)
curves: netlists layout
	signoff sim signoff/dibulk.toml convert sine --corner tt --at fs_mhz=100 --out build/curves
	signoff sim signoff/dibulk.toml trimcurve --corner tt,ss_cold,ff_hot --samples 0 --out build/curves
	tclsh doc/plots.tcl build/curves/spec/convert/tt build/curves/spec/sine/tt \
	  $(foreach c,tt ss_cold ff_hot,build/curves/spec/trimcurve/$(c)/command.log)

clean:
	rm -rf build spec

# the calibration engine: its logic bench and its flow, as signoff runs them, into build/engine/ (outside CI)
.PHONY: logic flow
logic:
	tclsh benches/logic.tcl
flow:
	tclsh flow/run.tcl

.PHONY: linearity calibration
# the model's DNL and INL from a slow ramp after its power-on calibration, at each corner, into doc/model.md
linearity: netlists layout
	tclsh benches/model/records.tcl linearity build/model-linearity
# the model's power-on calibration on 20 offset draws a corner, the residual thresholds, into doc/model.md
calibration: netlists layout
	tclsh benches/model/records.tcl calibration build/model-calibration
