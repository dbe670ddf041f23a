# ==============================================================================
# Makefile                       LILAC netlists, benches and tests
# ==============================================================================

SHELL       := /bin/bash
CELLS       := lilac_pfd lilac_cp lilac_lf lilac_vco lilac_mmd lilac_bias lilac_outbuf
XSCHEMRC    := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
NETLISTS    := $(CELLS:%=build/xschem/%.spice)
RTL         := $(wildcard rtl/*.sv)
PYTHON      ?= python3
CROSSINGS   := build/crossings/lilac_crossings.toml

.PHONY: all netlists rtl unit test lock pending clean lock-copy dev plots logic synth dump model noise-plot crossings \
        logic-tables

# ------------------------------------------------------------------------------
# main job: the closed loop at the typical corner
# ------------------------------------------------------------------------------
all: netlists rtl
	signoff sim signoff/lilac.toml lock --corner tt

# ------------------------------------------------------------------------------
# schematics to SPICE
# ------------------------------------------------------------------------------
netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder.
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sch) | build/xschem
	mkdir -p $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	    --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	test -s $@
	grep -q '^\.subckt $* ' $@

build/xschem:
	mkdir -p $@

# ------------------------------------------------------------------------------
# corner headers for block development decks
# ------------------------------------------------------------------------------
# The runners benches/force_dev.tcl, lfbias_dev.tcl, mmd_dev.tcl and
# pfdcp_dev.tcl make these themselves, one run folder a run under build/.
dev: build/dev/tt.spice build/dev/slow.spice build/dev/fast.spice build/dev/spiceinit

build/dev/%.spice: benches/corner_header.tcl | build/dev
	tclsh $< $* $@

build/dev/spiceinit: | build/dev
	printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n' > $@

build/dev:
	mkdir -p $@

# ------------------------------------------------------------------------------
# logic
# ------------------------------------------------------------------------------
rtl: build/rtl/tb_spread.vvp build/rtl/tb_logic.vvp build/rtl/tb_cosim_smoke.vvp \
     build/rtl/lilac_cosim.vvp build/rtl/lilac_cosim_divider.vvp

build/rtl/tb_spread.vvp: tb/tb_spread.sv $(RTL) | build/rtl
	iverilog -g2012 -Wall -o $@ $^

build/rtl/tb_logic.vvp: tb/tb_logic.sv tb/lilac_loop_model.sv $(RTL) | build/rtl
	iverilog -g2012 -Wall -o $@ $^

build/rtl/tb_dump.vvp: tb/tb_dump.sv $(RTL) | build/rtl
	iverilog -g2012 -Wall -o $@ $^

build/rtl/tb_cosim_smoke.vvp: tb/tb_cosim_smoke.sv tb/lilac_cosim.sv $(RTL) | build/rtl
	iverilog -g2012 -o $@ $^

build/rtl/lilac_cosim.vvp: tb/lilac_cosim.sv $(RTL) | build/rtl
	iverilog -g2012 -o $@ $^

build/rtl/lilac_cosim_divider.vvp: tb/lilac_cosim_divider.sv tb/lilac_cosim.sv $(RTL) | build/rtl
	iverilog -g2012 -o $@ $^

# Yosys reads the logic with slang and must infer no latch
synth: | build/rtl
	TMPDIR=/tmp yosys -q -l build/rtl/synth.log -p "read_slang $(RTL); \
	    hierarchy -top lilac_logic; synth; select -assert-none t:\$$dlatch t:\$$_DLATCH_*"

# Divide sequences for the phase-domain model, one ratio a divider cycle
dump: build/divide/hershey_kiss.txt build/divide/triangular.txt

build/divide/hershey_kiss.txt: build/rtl/tb_dump.vvp
	mkdir -p build/divide
	vvp -n $< +dump=$@ +periods=4 +triangular=0

build/divide/triangular.txt: build/rtl/tb_dump.vvp
	mkdir -p build/divide
	vvp -n $< +dump=$@ +periods=4 +triangular=1

# ------------------------------------------------------------------------------
# oscillator band tables of the logic bench, outside CI
# ------------------------------------------------------------------------------
# The vco bench in its VCO_TABLE mode measures every band at 0.4, 0.9 and
# 1.4 V at one corner and writes the table that the logic bench's loop model
# reads. The tables under tests/cases/logic/ are generated here, and the
# logic bench then runs on them. That mode prints none of the vco rows, so
# signoff's verdict is ignored and the table itself must come out of this
# run.
LOGIC_TABLES  := tests/cases/logic
LOGIC_CORNERS := tt slow fast ss_passive_low ff_passive_high

# The corners run side by side, one ngspice process each. The passives
# crossings are corners of the crossings configuration only.
logic-tables: netlists rtl $(CROSSINGS)
	@set -e; \
	commit="$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- xschem spice benches || echo ', with uncommitted changes')"; \
	mkdir -p build/logic_tables $(LOGIC_TABLES); \
	pids=; \
	for corner in $(LOGIC_CORNERS); do \
	    table=$(CURDIR)/build/logic_tables/vco_$$corner.txt; \
	    log=build/logic_tables/$$corner.log; \
	    rm -f $$table; \
	    echo "vco band table at $$corner, log in $$log"; \
	    VCO_TABLE=$$table signoff sim -j 1 --samples 0 --out build/logic_tables/$$corner \
	        $(CROSSINGS) vco --corner $$corner > $$log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || true; done; \
	for corner in $(LOGIC_CORNERS); do \
	    table=$(CURDIR)/build/logic_tables/vco_$$corner.txt; \
	    test -s $$table || { echo "no band table at $$corner, see build/logic_tables/$$corner.log"; exit 1; }; \
	    { echo "# Generated by make logic-tables from the vco bench (VCO_TABLE) at $$corner on commit $$commit"; \
	      cat $$table; } > $(LOGIC_TABLES)/vco_$$corner.txt; \
	done
	$(MAKE) --no-print-directory logic

# ------------------------------------------------------------------------------
# phase-domain model at the typical corner
# ------------------------------------------------------------------------------
# The spectra need at least 32 whole profile periods between the first and
# the last bottom cusp, so the dumps run 34 periods before the stop.
MODEL_PERIODS := 34

model: build/model/hershey_kiss.txt build/model/triangular.txt
	$(PYTHON) model/run.py model/tt.txt $^

build/model/hershey_kiss.txt: build/rtl/tb_dump.vvp
	mkdir -p build/model
	vvp -n $< +dump=$@ +periods=$(MODEL_PERIODS) +triangular=0

build/model/triangular.txt: build/rtl/tb_dump.vvp
	mkdir -p build/model
	vvp -n $< +dump=$@ +periods=$(MODEL_PERIODS) +triangular=1

logic: rtl
	signoff sim signoff/lilac.toml logic_bench

build/rtl:
	mkdir -p $@

# ------------------------------------------------------------------------------
# tests
# ------------------------------------------------------------------------------
unit: rtl
	tclsh tests/test_bench_common.tcl
	tclsh tests/test_lockmeas.tcl
	tclsh tests/outbuf_meas_test.tcl
	tclsh tests/tank_terms_test.tcl
	tclsh tests/dev_run_test.tcl
	tclsh tests/test_logic_bench.tcl
	tclsh tests/test_pumpmeas.tcl
	tclsh tests/test_mmdmeas.tcl
	tclsh tests/test_mmd_sequence.tcl
	tclsh tests/test_vcomeas.tcl
	tclsh tests/test_spurmeas.tcl
	$(PYTHON) tests/test_model.py
	$(PYTHON) tests/test_noise.py
	$(PYTHON) tests/test_agreement.py
	vvp -n build/rtl/tb_spread.vvp
	vvp -n build/rtl/tb_cosim_smoke.vvp +midsweep +spread=1 +band=9 +icp=33
	vvp -n build/rtl/tb_cosim_smoke.vvp +midsweep +spread=1 +profile=1 +ref_start_ns=15

test: unit netlists
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done
	@$(MAKE) --no-print-directory pending

# ------------------------------------------------------------------------------
# corner crossings, outside CI
# ------------------------------------------------------------------------------
# The benches at the crossings that the specification's ranges allow. The
# short block benches and the oscillator's short form (range rows only) run
# slow and cold, fast and hot at low supply, and the passives against the
# transistors. The divider and the closed loop run at every crossing, and
# the output buffer on its oscillator slow and cold, fast and hot, and fast
# and cold, all at 1.71 V. The configuration under build/ adds these
# corners to the sign-off one, whose own corners stay as they are.
#
# Each corner is one signoff sim into its own folder, all corners side by
# side, so a failed bench stops nothing and every log stays. Each corner runs
# one bench at a time, and every bench runs one ngspice process at a time,
# so the five corners keep five at most.
# build/crossings/summary.txt lists every row of every corner with its
# figure and verdict as signoff printed them.
CROSSING_SUMMARY := build/crossings/summary.txt
CROSSING_JOBS    := 1
CROSSING_PLAN    := ss_cold=pump_step,window,spur,outbuf,vco,mmd,lock \
                    ff_hot=pump_step,window,spur,outbuf,vco,mmd,lock \
                    ff_cold=outbuf,vco,mmd,lock \
                    ss_passive_low=pump_step,window,spur,vco,mmd,lock \
                    ff_passive_high=pump_step,window,spur,vco,mmd,lock
# rows of the vco bench's short form
CROSSING_VCO_ROWS := range_low range_high range_ceiling

crossings: netlists rtl $(CROSSINGS)
	@status=0; pids=; \
	for entry in $(CROSSING_PLAN); do \
	    corner=$${entry%%=*}; \
	    benches=$$(echo $${entry#*=} | tr , ' '); \
	    log=build/crossings/$$corner.log; \
	    echo "crossing $$corner: $$benches, log in $$log"; \
	    VCO_SHORT=1 signoff sim -j $(CROSSING_JOBS) --samples 0 \
	        --out build/crossings/$$corner $(CROSSINGS) $$benches --corner $$corner \
	        > $$log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	printf '%s\n' '# Written by make crossings: each row at each crossing as signoff sim printed it.' \
	    '# The vco bench runs its short form, so only $(CROSSING_VCO_ROWS) are listed for it.' \
	    "# Commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- xschem spice benches || echo ', with uncommitted changes')." \
	    '' > $(CROSSING_SUMMARY).part; \
	for entry in $(CROSSING_PLAN); do \
	    corner=$${entry%%=*}; \
	    log=build/crossings/$$corner.log; \
	    grep -q '^row ' $$log || { echo "$$corner: no row printed, see $$log" \
	        >> $(CROSSING_SUMMARY).part; status=1; }; \
	    awk -v corner=$$corner -v short="$(CROSSING_VCO_ROWS)" \
	        'FNR == 1 { file++ } \
	         file < 3 && /^name/ { row = $$3; gsub(/"/, "", row) } \
	         file < 3 && /^figure/ { figure = $$3; gsub(/"/, "", figure); \
	             split(figure, part, "."); bench[row] = part[1] } \
	         file == 3 && /^row / { sub(/^row /, ""); row = $$0; sub(/,.*/, "", row); \
	             sub(/^[^,]*, /, ""); \
	             if (bench[row] == "vco" && index(" " short " ", " " row " ") == 0) next; \
	             printf "%-16s %-10s %-16s %s\n", corner, bench[row], row, $$0 }' \
	        signoff/lilac.limits.toml signoff/lilac.toml $$log >> $(CROSSING_SUMMARY).part; \
	done; \
	mv $(CROSSING_SUMMARY).part $(CROSSING_SUMMARY); \
	cat $(CROSSING_SUMMARY); \
	exit $$status

$(CROSSINGS): Makefile
	mkdir -p $(@D)
	printf '%s\n' \
	    '# Written by make crossings; development corners only.' \
	    'include = "signoff/lilac.toml"' \
	    'name    = "lilac_crossings"' '' \
	    '[[corner]]' 'name    = "ss_cold"' 'process = "ss"' 'vdd     = 1.71' \
	    'temp    = -40' 'res     = "high"' 'cap     = "high"' '' \
	    '[[corner]]' 'name    = "ff_hot"' 'process = "ff"' 'vdd     = 1.71' \
	    'temp    = 125' 'res     = "low"' 'cap     = "low"' '' \
	    '[[corner]]' 'name    = "ff_cold"' 'process = "ff"' 'vdd     = 1.71' \
	    'temp    = -40' 'res     = "low"' 'cap     = "low"' '' \
	    '[[corner]]' 'name    = "ss_passive_low"' 'process = "ss"' 'vdd     = 1.71' \
	    'temp    = 125' 'res     = "low"' 'cap     = "low"' '' \
	    '[[corner]]' 'name    = "ff_passive_high"' 'process = "ff"' 'vdd     = 1.89' \
	    'temp    = -40' 'res     = "high"' 'cap     = "high"' > $@

# ------------------------------------------------------------------------------
# plots for doc/ (gnuplot); the lock plot reads the last lock run at tt
# ------------------------------------------------------------------------------
LOCK_RUN := build/signoff/lilac.sim.lock/spec/lock/tt
MODEL_RUN := build/signoff/lilac.sim.model/spec/model/tt

plots: doc/vco_tuning.png doc/lock_transient.png doc/spectrum_hershey_kiss.png doc/spectrum_triangular.png \
       doc/phase_noise_slow.png

build/run_vco/tune_%.log: benches/vco_tune.sp build/xschem/lilac_vco.spice build/dev/%.spice build/dev/spiceinit
	mkdir -p build/run_vco
	cp build/dev/spiceinit build/run_vco/.spiceinit
	cp build/dev/$*.spice build/run_vco/corner.spice
	cd build/run_vco && ngspice -b ../../benches/vco_tune.sp > tune_$*.log

# The tuning curves are the logic bench's band tables (make logic-tables).
doc/vco_tuning.png: benches/plot_tuning.tcl $(LOGIC_CORNERS:%=$(LOGIC_TABLES)/vco_%.txt)
	tclsh $< $@ $(foreach corner,$(LOGIC_CORNERS),$(corner)=$(LOGIC_TABLES)/vco_$(corner).txt)

doc/lock_transient.png: benches/plot_lock.tcl $(LOCK_RUN)/settle.txt $(LOCK_RUN)/loop.txt
	tclsh $< $(LOCK_RUN) $@

# The spectra read the last model bench run at tt (signoff sim ... model --corner tt).
doc/spectrum_hershey_kiss.png: benches/plot_spectrum.tcl $(MODEL_RUN)/spectra/hk_spectrum.txt
	tclsh $< $@ $(MODEL_RUN)/spectra/hk_spectrum.txt "Hershey-Kiss profile, model bench at tt"

doc/spectrum_triangular.png: benches/plot_spectrum.tcl $(MODEL_RUN)/spectra/tri_spectrum.txt
	tclsh $< $@ $(MODEL_RUN)/spectra/tri_spectrum.txt "Triangular profile, model bench at tt"

# Phase noise by source from the last model bench run at the slow corner
NOISE_RUN := build/signoff/lilac.sim.model/spec/model/slow/noise

doc/phase_noise_slow.png: benches/noise.tcl $(NOISE_RUN)/spectra.txt
	tclsh $< plot $(NOISE_RUN)/spectra.txt $@ 'LILAC phase noise by source, slow corner (estimate)'

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

noise-plot: doc/phase_noise_slow.png

lock: netlists rtl
	signoff sim signoff/lilac.toml lock --corner tt

clean:
	rm -rf build

# Copies the locked limits into the project; CI never runs it.
lock-copy:
	rsync -rl --exclude pending ../shared/lock/ .
