IVERILOG ?= iverilog
VVP ?= vvp
IVERILOG_FLAGS := -g2012 -Wall

LOGIC_BUILD := build/logic

# d_cosim loads the vvp file into ngspice's own libvvp, which rejects any other Icarus version
NGSPICE_LIB := $(dir $(shell command -v ngspice 2>/dev/null))../lib/ngspice
LIBVVP_VERSION = $(shell grep -aoE -m1 '[0-9]+\.[0-9]+ \((stable|devel)\)' $(NGSPICE_LIB)/libvvp.so 2>/dev/null | head -1)
define check_libvvp
	@test -n "$(LIBVVP_VERSION)" || { echo "error: libvvp.so of ngspice not found in $(NGSPICE_LIB)" >&2; rm -f $(1); exit 1; }
	@grep -q ':ivl_version "$(LIBVVP_VERSION)"' $(1) || { echo "error: $(IVERILOG) is not Icarus $(LIBVVP_VERSION), the version that ngspice runs" >&2; rm -f $(1); exit 1; }
endef

SAR_RTL := rtl/trim_sar.sv
COSIM_RTL := $(SAR_RTL) rtl/trim_sar_cosim.sv

.PHONY: logic logic-test logic-bench logic-reset sar-cosim iverilog-present

logic: $(LOGIC_BUILD)/trim_sar_full.vvp $(LOGIC_BUILD)/trim_sar_short.vvp

iverilog-present:
	@command -v $(IVERILOG) >/dev/null 2>&1 || { echo "error: $(IVERILOG) not found, the logic needs Icarus Verilog" >&2; exit 1; }
	@command -v $(VVP) >/dev/null 2>&1 || { echo "error: $(VVP) not found, the logic needs Icarus Verilog" >&2; exit 1; }

$(LOGIC_BUILD):
	mkdir -p $@

# full power-up sequence
$(LOGIC_BUILD)/trim_sar_full.vvp: $(COSIM_RTL) | iverilog-present $(LOGIC_BUILD)
	$(IVERILOG) $(IVERILOG_FLAGS) -s trim_sar_cosim -o $@ $(COSIM_RTL)
	$(call check_libvvp,$@)

# calibration from a settled operating point; a transient has no noise, so 4 votes a bit decide
# as 128 would, and 256 cycles let the step of VTH at reset leave the servo
$(LOGIC_BUILD)/trim_sar_short.vvp: $(COSIM_RTL) | iverilog-present $(LOGIC_BUILD)
	$(IVERILOG) $(IVERILOG_FLAGS) -s trim_sar_cosim -P trim_sar_cosim.WAIT_START=256 \
		-P trim_sar_cosim.SETTLE_CYCLES=16 -P trim_sar_cosim.VOTE_CYCLES=8 -o $@ $(COSIM_RTL)
	$(call check_libvvp,$@)

# self-checking bench and reset test
logic-test: logic-bench logic-reset

logic-bench: $(LOGIC_BUILD)/trim_sar_tb.vvp
	$(VVP) -n $< | tee $(LOGIC_BUILD)/trim_sar_tb.log
	@grep -qx 'failures = 0' $(LOGIC_BUILD)/trim_sar_tb.log || { echo "error: logic bench failed" >&2; exit 1; }

logic-reset: $(LOGIC_BUILD)/trim_sar_reset_tb.vvp
	$(VVP) -n $< | tee $(LOGIC_BUILD)/trim_sar_reset_tb.log
	@grep -qx 'unknowns = 0' $(LOGIC_BUILD)/trim_sar_reset_tb.log || { echo "error: reset test failed" >&2; exit 1; }

$(LOGIC_BUILD)/trim_sar_tb.vvp: $(SAR_RTL) tb/trim_sar_tb.sv | iverilog-present $(LOGIC_BUILD)
	$(IVERILOG) $(IVERILOG_FLAGS) -s trim_sar_tb -o $@ $^

$(LOGIC_BUILD)/trim_sar_reset_tb.vvp: $(SAR_RTL) tb/trim_sar_reset_tb.sv | iverilog-present $(LOGIC_BUILD)
	$(IVERILOG) $(IVERILOG_FLAGS) -s trim_sar_reset_tb -o $@ $^

# calibration through d_cosim, with $ROOT and vdd set as signoff sets them
sar-cosim: $(LOGIC_BUILD)/trim_sar_short.vvp
	sed -e 's|$$ROOT|$(CURDIR)|g' -e '1a .param vdd=1.8' tests/cases/sar_cosim.sp > $(LOGIC_BUILD)/sar_cosim.sp
	cd $(LOGIC_BUILD) && ngspice -b sar_cosim.sp > sar_cosim.log 2>&1
	@grep -E '^(done_us|cal_us|settle_us|code_end|done_end) = ' $(LOGIC_BUILD)/sar_cosim.log
	@grep -qE '^code_end = 2\.1(0*)e\+01$$' $(LOGIC_BUILD)/sar_cosim.log || { echo "error: d_cosim run did not end at code 21" >&2; exit 1; }
	@grep -qE '^done_end = 1(\.0*)?e\+00$$' $(LOGIC_BUILD)/sar_cosim.log || { echo "error: d_cosim run did not raise done" >&2; exit 1; }

# layouts, one Magic script a block, written as GDS into build/layout
MAGIC ?= magic
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUT_BUILD := build/layout
LAYOUTS := $(filter-out draw,$(basename $(notdir $(wildcard layout/*.tcl))))

.PHONY: layout magic-present

layout: $(LAYOUTS:%=$(LAYOUT_BUILD)/%.gds)

magic-present:
	@command -v $(MAGIC) >/dev/null 2>&1 || { echo "error: $(MAGIC) not found, the layouts need Magic" >&2; exit 1; }
	@test -f $(MAGICRC) || { echo "error: $(MAGICRC) not found, set PDK_ROOT and PDK" >&2; exit 1; }

$(LAYOUT_BUILD):
	mkdir -p $@

# A .mag left from an earlier run would be loaded under the new drawing, so each
# block starts from nothing.
$(LAYOUT_BUILD)/%.gds: layout/%.tcl layout/draw.tcl | magic-present $(LAYOUT_BUILD)
	rm -f $@ $(LAYOUT_BUILD)/$*.mag
	cd $(LAYOUT_BUILD) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > $*.log 2>&1 \
		|| { cat $*.log >&2; exit 1; }
	@test -s $@ || { echo "error: Magic wrote no $@, see $(LAYOUT_BUILD)/$*.log" >&2; exit 1; }

# pictures of the layouts for the documents
PYTHON_EXE ?= python3

.PHONY: layout-plots

layout-plots: $(LAYOUTS:%=doc/plots/%_layout.png)

doc/plots/%_layout.png: $(LAYOUT_BUILD)/%.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

# channel at typical, and the whole check
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: chan test pytest signoff

chan: logic
	signoff sim signoff/boctrim.toml chan --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

# threshold sweep on the extracted blocks at tt: does the 1000 e- test charge of enc fire at each VTHR
VTHR_SWEEP_MV := 4,4.5,5,5.5,6,6.25,6.5,7

.PHONY: vthr-sweep

vthr-sweep: logic layout
	signoff sim -j 2 signoff/boctrim.toml enc --corner tt --at vthr_mv=$(VTHR_SWEEP_MV) --out build/signoff/vthr_sweep \
		| grep -oE 'vthr_mv=[0-9.]+: |fires_1000=[0-9]+|enc_e=[0-9.]+|peak_ns=[0-9.]+' | paste - - - -

signoff: logic layout
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

test: logic layout pytest signoff
