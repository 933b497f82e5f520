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
VVPS := $(BUILD)/seq_frame.vvp
LINES := $(SEQUENCES:%=$(BUILD)/lines_%.inc)

.PHONY: all views netlist rtl sim blocks test pytest signoff pending clean

all: views sim

views: netlist rtl

netlist: $(NETLISTS)

rtl: $(VVPS) $(LINES)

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

sim: views
	signoff sim signoff/okestarpixel.toml frame --corner tt

# block testbenches at the three corners, outside CI
blocks: views
	@for bench in comp_dff readout; do for corner in tt ss_cold ff_hot; do \
	  signoff sim signoff/okestarpixel.toml $$bench --corner $$corner --out $(BUILD)/signoff/blocks_$${bench}_$$corner || exit 1; \
	done; done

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

# 31 copies of 33 comparators stand for the rest of a column in the array and stability benches
$(BUILD)/comp_x33.spice: $(BUILD)/xschem/comp.spice scripts/scale_comp.py
	$(PYTHON) scripts/scale_comp.py 33 $< $@

netlist: $(BUILD)/comp_x33.spice

# the column at full scale, outside CI: 1023 repeated comparators under the kit's plain models,
# which take about 3 minutes and 1 GB, then the scaled bench at the same corner for comparison
ARRAY_FULL := $(BUILD)/array_full
.PHONY: array-full array-trip

array-full: views
	@mkdir -p $(ARRAY_FULL)
	$(PYTHON) scripts/scale_comp.py --repeat 33 $(BUILD)/xschem/comp.spice $(ARRAY_FULL)/comp_x33.spice
	printf 'set num_threads=1\nset ngbehavior=hsa\n' > $(ARRAY_FULL)/.spiceinit
	sed -e 's#^\.include build/comp_x33.spice#.include $(CURDIR)/$(ARRAY_FULL)/comp_x33.spice#' \
	  -e 's#^\.include bench/#.include $(CURDIR)/bench/#' bench/common/array_column.inc > $(ARRAY_FULL)/array_column.inc
	{ echo '* array at full scale, tt, kit plain models'; \
	  echo '.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt'; \
	  echo '.temp 27'; echo '.param vdd=1.8'; \
	  echo '.include $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice'; \
	  for cell in comp bias colload; do echo ".include $(CURDIR)/$(BUILD)/xschem/$$cell.spice"; done; \
	  sed -e '1d' -e 's#^\.include bench/common/array_column.inc#.include $(CURDIR)/$(ARRAY_FULL)/array_column.inc#' bench/array.sp; \
	} > $(ARRAY_FULL)/run.sp
	cd $(ARRAY_FULL) && /usr/bin/time -v ngspice -b run.sp > run.log 2> time.log
	signoff sim signoff/okestarpixel.toml array --corner tt --out $(ARRAY_FULL)/scaled > $(ARRAY_FULL)/scaled.log
	@{ echo "repeated instances, plain models:"; grep -E '^(kick_|vref_kick|decision)' $(ARRAY_FULL)/run.log; \
	  grep -E 'Maximum resident|Elapsed' $(ARRAY_FULL)/time.log; \
	  echo "31 scaled copies, signoff models:"; grep -E '^(kick_|vref_kick|decision)' $(ARRAY_FULL)/scaled/spec/array/tt/run.log; \
	} | tee $(ARRAY_FULL)/summary.txt

# trip of the lone comparator inside the loaded column, outside CI
array-trip: views
	signoff sim signoff/okestarpixel.toml array_trip --corner tt --out $(BUILD)/array_trip
