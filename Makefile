PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build
BLOCKS := ota tswitch subnet comp dff cds_sf bias colload
NETLISTS := $(BLOCKS:%=$(BUILD)/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3

# sequencer timings: frame cycles, integration cycles, recorded time in ns
SEQUENCES := frame psrr swing
SEQ_frame := 360 200 200000
SEQ_psrr := 625 480 600000
SEQ_swing := 1100 900 120000
# the frame build recorded for nine frames, for the ripple bench at T_int of 20 us
SEQ_review := 360 200 340000
VVPS := $(BUILD)/seq_frame.vvp
LINES := $(SEQUENCES:%=$(BUILD)/lines_%.inc)

.PHONY: all views netlist rtl loops sim blocks crossings test pytest signoff pending clean layout plot model seq seqflow

all: views sim

views: netlist rtl loops layout

netlist: $(NETLISTS)

rtl: $(VVPS) $(LINES)

# bias with each loop opened at a gate, for the stability bench
LOOP_BREAKS := XMN6.g=vbn_brk XMN9.g=vbl_brk XMV2.g=vim_brk XMT5.g=vt_brk XMK4.g=kn_brk XMF2.g=vref_brk
loops: $(BUILD)/loops/bias_loops.spice

$(BUILD)/loops/bias_loops.spice: $(BUILD)/xschem/bias.spice scripts/break_loops.py Makefile
	@mkdir -p $(dir $@)
	$(PYTHON) scripts/break_loops.py $< $@ bias_loops $(LOOP_BREAKS)

$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(dir $@)) -N $(notdir $@) $< >$@.log 2>&1
	@grep -q '^\.subckt $*' $@ || { cat $@.log; echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

$(BUILD)/seq_%.vvp: rtl/sequencer.sv bench/sequencer_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -P sequencer_cosim.FRAME=$(word 1,$(SEQ_$*)) \
	  -P sequencer_cosim.INTEGRATE=$(word 2,$(SEQ_$*)) bench/sequencer_cosim.sv rtl/sequencer.sv

# the same frame recorded for benches that run without co-simulation
$(BUILD)/lines_%.inc: rtl/sequencer.sv bench/sequencer_record.sv scripts/record_lines.py
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $(BUILD)/record_$*.vvp -P sequencer_record.FRAME=$(word 1,$(SEQ_$*)) \
	  -P sequencer_record.INTEGRATE=$(word 2,$(SEQ_$*)) -P sequencer_record.STOP_NS=$(word 3,$(SEQ_$*)) \
	  bench/sequencer_record.sv rtl/sequencer.sv
	vvp -n $(BUILD)/record_$*.vvp > $(BUILD)/lines_$*.events
	$(PYTHON) scripts/record_lines.py $(BUILD)/lines_$*.events $@

# the sequencer's testbench and reset test in Icarus, and its stock flow
seq:
	$(PYTHON) scripts/seq_bench.py $(BUILD)/seq

seqflow:
	bash flow/seqflow.sh

sim: views
	@signoff sim signoff/okestarpixel.toml frame --corner tt --out $(BUILD)/sim >$(BUILD)/sim.log 2>&1 || { cat $(BUILD)/sim.log; exit 1; }
	@$(PYTHON) scripts/figures.py $(BUILD)/sim/spec/frame/tt/post.log
	@cat $(BUILD)/sim/spec/table.md

# block testbenches at the three corners, outside CI
blocks: views
	@for bench in comp_dff readout; do for corner in tt ss_cold ff_hot; do \
	  signoff sim signoff/okestarpixel.toml $$bench --corner $$corner --out $(BUILD)/signoff/blocks_$${bench}_$$corner || exit 1; \
	done; done

# each block's shortest bench and the whole frame at the crossings, outside CI
CROSSINGS := ff_lowv_hot tt_lowv_hot ss_highv_cold ss_low_passives ff_high_passives tt_cold tt_hot sf fs
CROSSING_BENCHES := range stab kick comp_dff readout frame
crossings: views
	@mkdir -p $(BUILD)/crossings
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do echo "$$bench $$corner"; done; done | \
	  xargs -P 4 -L 1 sh -c 'signoff sim bench/crossings/crossings.toml $$0 --corner $$1 --schematic --out $(BUILD)/crossings/$$0_$$1 \
	    >$(BUILD)/crossings/$$0_$$1.log 2>&1; echo "$$0 $$1 exit $$?"'
	@grep -h "^[a-z_]* [a-z_]*:" $(BUILD)/crossings/*.log

test: views pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: views
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config | tee $(BUILD)/$$(basename $$config .toml).signoff.log; \
	  tail -n 1 $(BUILD)/$$(basename $$config .toml).signoff.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; exit $$status

pending:
	@echo "open items (signoff/pending):"; cat signoff/pending

clean:
	rm -rf $(BUILD)

# the drawn pixel and its schematic for LVS, without the estimated wire loads
layout: $(BUILD)/layout/pixel.gds $(BUILD)/layout/pixel.spice

$(BUILD)/layout/pixel.gds: layout/pixel.tcl
	@mkdir -p $(dir $@)
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/pixel.tcl $(BUILD)/layout >$(BUILD)/layout/magic.log 2>&1 || { tail -20 $(BUILD)/layout/magic.log; exit 1; }
	@! grep -A3 '^Error' $(BUILD)/layout/magic.log || { rm -f $@; exit 1; }
	@test -s $@ || { tail -20 $(BUILD)/layout/magic.log; echo "magic wrote no layout"; exit 1; }

$(BUILD)/layout/pixel.spice: spice/pixel.spice $(BLOCKS:%=$(BUILD)/xschem/%.spice)
	@mkdir -p $(dir $@)
	cp spice/pixel.spice $@
	for block in ota tswitch subnet comp dff cds_sf; do sed -n '/^\.subckt/,/^\.ends/p' $(BUILD)/xschem/$$block.spice >> $@; done

# the committed plot of the drawn pixel
plot: $(BUILD)/layout/pixel.gds
	$(PYTHON_EXE) scripts/plot_layout.py $< doc/pixel_layout.png

# 31 copies of 33 comparators stand for the rest of a column in the array and stability benches
$(BUILD)/comp_x33.spice: $(BUILD)/xschem/comp.spice scripts/scale_comp.py
	$(PYTHON) scripts/scale_comp.py 33 $< $@

netlist: $(BUILD)/comp_x33.spice

# the column at full scale, outside CI: 1023 repeated comparators under the kit's plain models,
# which take about an hour and 0.6 GB, beside the 31 scaled copies under the same models and
# under signoff's, so that the scaling and the model set are compared one at a time
ARRAY_FULL := $(BUILD)/array_full
.PHONY: array-full array-trip

array-full: views
	@mkdir -p $(ARRAY_FULL)/repeated $(ARRAY_FULL)/scaled_plain
	$(PYTHON) scripts/scale_comp.py --repeat 33 $(BUILD)/xschem/comp.spice $(ARRAY_FULL)/repeated/comp_x33.spice
	cp $(BUILD)/comp_x33.spice $(ARRAY_FULL)/scaled_plain/comp_x33.spice
	for form in repeated scaled_plain; do \
	  folder=$(CURDIR)/$(ARRAY_FULL)/$$form; \
	  printf 'set num_threads=1\nset ngbehavior=hsa\n' > $$folder/.spiceinit; \
	  sed -e "s#^\.include build/comp_x33.spice#.include $$folder/comp_x33.spice#" \
	    -e 's#^\.include bench/#.include $(CURDIR)/bench/#' bench/common/array_column.inc > $$folder/array_column.inc; \
	  { echo "* array at full scale, tt, kit plain models, $$form"; \
	    echo '.lib $(PDK_ROOT)/sky130A/libs.tech/ngspice/sky130.lib.spice tt'; \
	    echo '.temp 27'; echo '.param vdd=1.8'; \
	    echo '.include $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice'; \
	    for cell in comp bias colload; do echo ".include $(CURDIR)/$(BUILD)/xschem/$$cell.spice"; done; \
	    sed -e '1d' -e "s#^\.include bench/common/array_column.inc#.include $$folder/array_column.inc#" bench/array.sp; \
	  } > $$folder/run.sp; \
	  (cd $$folder && /usr/bin/time -v ngspice -b run.sp > run.log 2> time.log) || exit 1; \
	done
	signoff sim signoff/okestarpixel.toml array --corner tt --out $(ARRAY_FULL)/scaled > $(ARRAY_FULL)/scaled.log
	@{ for form in repeated scaled_plain; do \
	    echo "$$form, plain models:"; grep -E '^(kick_|vref_kick|decision)' $(ARRAY_FULL)/$$form/run.log; \
	    grep -E 'Maximum resident|Elapsed' $(ARRAY_FULL)/$$form/time.log; \
	  done; \
	  echo "31 scaled copies, signoff models:"; grep -E '^(kick_|vref_kick|decision)' $(ARRAY_FULL)/scaled/spec/array/tt/run.log; \
	} | tee $(ARRAY_FULL)/summary.txt

# the ripple bench with the frame bench's T_int of 20 us beside its own 48 us, outside CI
REVIEW := $(BUILD)/review
.PHONY: review-ripple

$(REVIEW)/psrr_short.sp: bench/psrr.sp $(BUILD)/lines_review.inc
	@mkdir -p $(dir $@)
	sed -e 's#^\.include build/lines_psrr.inc#.include build/lines_review.inc#' -e 's#tramp=19u#tramp=7.8u#' \
	  -e 's#isignal=0.5n#isignal=1.25n#' -e 's#^\.tran 100n 568u#.tran 100n 330u#' \
	  -e 's#^\* T_int of 48 us and a 62.5 us frame.*#* T_int of 20 us and a 36 us frame: eight frames step the ripple phase by 130 degrees#' \
	  -e 's#^\* half the single-exposure swing at T_int = 48 us#* half the single-exposure swing at T_int = 20 us#' \
	  -e '1s#.*#* psrr_short: the ripple bench with T_int of 20 us and a 36 us frame, written by make from bench/psrr.sp#' bench/psrr.sp > $@
	@test $$(diff bench/psrr.sp $@ | grep -c '^>') -eq 7 || { echo "bench/psrr.sp no longer has the lines that psrr_short changes"; rm -f $@; exit 1; }

review-ripple: views $(REVIEW)/psrr_short.sp
	signoff sim bench/review/review.toml psrr psrr_short --corner tt -j 2 --out $(REVIEW)/runs > $(REVIEW)/runs.log
	@grep -h "^psrr" $(REVIEW)/runs.log

# trip of the lone comparator inside the loaded column, outside CI
array-trip: views
	signoff sim signoff/okestarpixel.toml array_trip --corner tt --out $(BUILD)/array_trip

# the model's transfer and rebuilt error over four decades, from the model bench's block runs at tt, outside CI
MODEL_RUN := $(BUILD)/model_tt
model: views
	signoff sim signoff/okestarpixel.toml model --corner tt --out $(MODEL_RUN) > $(MODEL_RUN).log 2>&1 || { cat $(MODEL_RUN).log; exit 1; }
	$(PYTHON) scripts/model_plots.py $(MODEL_RUN)/spec/model/tt doc \
	  --label "model at tt from the model bench of $$(git rev-parse --short HEAD)"
	@grep -E '^(match_pct|dr_db) ' $(MODEL_RUN)/spec/model/tt/command.log
