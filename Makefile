# ---------------------------------------------------------------------------
# Makefile  build and check targets of the SHELT front end
# ---------------------------------------------------------------------------
PDK_ROOT     ?= /opt/pdk
STDCELL      := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CELL_VERILOG := $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v
CELL_SPICE   := $(STDCELL)/spice/sg13g2_stdcell.spice
LIBERTY      := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib

SEQ          := build/seq
SEQ_RTL      := rtl/shelt_sequencer.sv
SEQ_PORTS    := VDD VSS CLK PD BIAS_EN PRE PRE_N READY PARK_N

.PHONY: build whole te wakeup tests sequencer seq-vvp seq-gates seq-gates-test

# ---------------------------------------------------------------------------
# Main job and build
# ---------------------------------------------------------------------------
build: seq-vvp seq-gates

whole: build
	signoff sim signoff/shelt.toml whole --corner tt

te:
	for corner in tt slow fast; do signoff sim signoff/shelt.toml te --corner $$corner || exit 1; done

# Wake-up at the ends of the input range, every corner; the figures are kept
# in runs/wakeup.txt, failures too.
wakeup: build
	mkdir -p runs
	: > runs/wakeup.txt
	for current in 200n 50u; do \
	    for corner in tt slow fast; do \
	        echo "== $$current $$corner" >> runs/wakeup.txt; \
	        signoff sim signoff/shelt.toml wakeup --corner $$corner --at iwake=$$current >> runs/wakeup.txt 2>&1 \
	            || echo "run failed" >> runs/wakeup.txt; \
	    done; \
	done
	cat runs/wakeup.txt

tests:
	for test in tests/test_*.tcl tests/*.test; do tclsh $$test || exit 1; done

# ---------------------------------------------------------------------------
# Sequencer
# ---------------------------------------------------------------------------
sequencer: $(SEQ)/shelt_sequencer_tb.vvp
	sh tests/run_sequencer_bench.sh $<

seq-vvp: $(SEQ)/shelt_sequencer.vvp

seq-gates: seq-gates-test $(SEQ)/shelt_sequencer_gates.spice

seq-gates-test:
	tclsh tests/blif_to_spice_test.tcl

# Icarus reports each edge-sensitive ifnone path of the kit's Verilog models
# as unsupported. Those lines are dropped and every other message is shown.
define icarus
	iverilog -g2012 -s $(1) -o $@ $(2) $(CELL_VERILOG) 2> $@.log || { cat $@.log >&2; exit 1; }
	grep -v 'sorry: ifnone with an edge-sensitive path' $@.log >&2 || true
endef

$(SEQ)/shelt_sequencer_tb.vvp: tests/shelt_sequencer_tb.sv $(SEQ_RTL) | $(SEQ)
	$(call icarus,shelt_sequencer_tb,$^)

$(SEQ)/shelt_sequencer.vvp: $(SEQ_RTL) | $(SEQ)
	$(call icarus,shelt_sequencer,$^)

# Yosys's abc can hang when TERM is unset and TMPDIR is long, as under CI.
$(SEQ)/shelt_sequencer_gates.blif: $(SEQ_RTL) rtl/shelt_sequencer_cells.sv flow/shelt_sequencer_synth.tcl | $(SEQ)
	TMPDIR=/tmp LIBERTY=$(LIBERTY) BLIF=$@ yosys -q -l $(SEQ)/synth.log -c flow/shelt_sequencer_synth.tcl

$(SEQ)/shelt_sequencer_gates.spice: $(SEQ)/shelt_sequencer_gates.blif scripts/blif_to_spice.tcl
	tclsh scripts/blif_to_spice.tcl -blif $< -cells $(CELL_SPICE) -name shelt_sequencer \
	    -ports "$(SEQ_PORTS)" -wire_ff 1 -out $@

$(SEQ):
	mkdir -p $@
