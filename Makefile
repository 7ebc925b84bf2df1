# Tauquad build and checks

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
JOBS ?= 8
CORNER ?= tt
DECODER := build/decoder/decoder_cosim.vvp
GATES := build/decoder/decoder_gates.spice
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib

.PHONY: all rtl decoder-netlist stimulus sim test decoder block crossed mismatch-agreement area clean

all: rtl

# Compile the decoder for co-simulation, and its gate netlist for the power bench
rtl: $(DECODER) decoder-netlist

$(DECODER): rtl/decoder.sv tb/decoder_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ rtl/decoder.sv tb/decoder_cosim.sv

# Synthesise the decoder onto the kit's typical cells and write it for ngspice
# Set TMPDIR, because abc makes its scratch folder there and fails on an inherited one that does not exist.
decoder-netlist: $(GATES)

$(GATES): rtl/decoder.sv tauquad/decoder_power.py
	@mkdir -p $(dir $@)
	TMPDIR=/tmp yosys -q -l build/decoder/yosys.log -p "read_slang rtl/decoder.sv --top decoder; \
	  synth -top decoder -flatten; dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); \
	  hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; opt_clean; \
	  write_json build/decoder/decoder_gates.json"
	$(PYTHON) -m tauquad.decoder_power build/decoder/decoder_gates.json $(STDCELL)/spice/sg13g2_stdcell.spice $@

# Regenerate the code sources of the deck benches
stimulus:
	$(PYTHON) -m tauquad.stimulus tb

# Preview the phase of four codes at one corner, following the bench's log while it runs
# signoff keeps a command bench's output in its log until the run ends, so tail follows that log.
PREVIEW := build/work/preview_$(CORNER)
EXTRACTED := build/extracted/tauquad_mixers_merged.spice

sim: rtl $(EXTRACTED)
	@rm -rf $(PREVIEW) $(PREVIEW).log
	@mkdir -p build/work
	@echo "sim: signoff sim signoff/tauquad.toml preview --corner $(CORNER) --out $(PREVIEW)"
	@signoff sim signoff/tauquad.toml preview --corner $(CORNER) --out $(PREVIEW) > $(PREVIEW).log 2>&1 & run=$$!; \
	tail --pid=$$run -n +1 -F $(PREVIEW)/spec/preview/$(CORNER)/command.log 2> /dev/null; \
	wait $$run; status=$$?; \
	echo "sim: signoff's summary, also in $(PREVIEW).log"; cat $(PREVIEW).log; exit $$status

# Extract the core once when its netlist is missing
$(EXTRACTED):
	$(MAKE) extracted

# Generate the datasheet's table of figures and its plots from the last sign-off run and make sim
# Name the run, for example make datasheet RUN="the clean-clone CI run of 19b7d84"
.PHONY: datasheet
datasheet:
	@test -n "$(RUN)" || (echo 'datasheet: name the run, for example make datasheet RUN="the clean-clone CI run of 19b7d84"'; exit 1)
	$(PYTHON) -m tauquad.datasheet --run "$(RUN)"

# Run the decoder testbench alone
decoder:
	bash tb/decoder_bench.sh

# Run one block bench at one corner, for example make block BENCH=converter_chain CORNER=ss_hot
block:
	signoff sim signoff/tauquad.toml $(BENCH) --corner $(CORNER) --out build/work/$(BENCH)_$(CORNER)

# Run the stepped bench with eight mismatch samples at tt, outside CI, for the model's agreement under mismatch
mismatch-agreement: rtl
	signoff sim signoff/tauquad.toml steps --corner tt --samples 8 -j $(JOBS) --out build/work/mismatch_agreement

# Run each block's shortest bench at the crossed corners, outside CI
CROSSED_BENCHES ?= cmfb bias_headroom mixers_operating_point summing_node converter_chain
crossed:
	signoff sim tb/crossed/crossed.toml $(CROSSED_BENCHES) --corner ss_cold_high,ff_hot_low,ss_cold_bcs,ff_cold_wcs -j $(JOBS) --out build/work/crossed

# Build from source, run the tests and the whole sign-off, then print what is open
# Run the drawn core's sign-off beside the whole circuit's on one job, since most of it is DRC and LVS
test: rtl decoder-netlist extracted
	$(PYTHON) -m pytest -q tests
	$(PYTHON) -m tauquad.area
	@mkdir -p build
	@echo "test: signoff run signoff/mixers.toml in the background, log in build/mixers_signoff.log"
	signoff run signoff/mixers.toml -j 1 > build/mixers_signoff.log 2>&1 & core=$$!; \
	signoff run signoff/tauquad.toml -j $(JOBS); whole=$$?; \
	wait $$core; mixers=$$?; \
	echo "Sign-off of the drawn core (signoff/mixers.toml):"; cat build/mixers_signoff.log; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	test $$mixers -eq 0 && test $$whole -eq 0

# Print the area of the passives by block and the drawn core's bounding box
area: layout
	$(PYTHON) -m tauquad.area

clean:
	rm -rf build

# Draw the mixers core from the kit's device generators, then picture it
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout layout-picture extracted

layout:
	@mkdir -p build/layout
	rm -f build/layout/tauquad_mixers.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/tauquad_mixers.tcl < /dev/null > magic.log 2>&1 || (tail -20 magic.log; exit 1)
	@grep -E "^(schematic size|core|placed|Total DRC|wrote)" build/layout/magic.log
	@test -s build/layout/tauquad_mixers.gds || (grep -i error build/layout/magic.log; exit 1)

# Picture the drawn core for doc/mixers_layout.png
layout-picture: layout
	$(KLAYOUT_PYTHON) layout/plot_layout.py build/layout/tauquad_mixers.gds build/layout/tauquad_mixers.png

# Extract the core and reduce it for the whole circuit, which simulates the reduced netlist
# Magic writes one device per gate finger, which made the whole-circuit benches about twelve times slower,
# and its couplings between nets that share no device made them 1.4 times slower.
extracted: layout
	signoff extract signoff/mixers.toml tauquad_mixers
	$(PYTHON) -m tauquad.extraction --schematic cells/tauquad_mixers.spice build/extracted/tauquad_mixers.spice build/extracted/tauquad_mixers_merged.spice

# Run the decoder through the kit's OpenROAD flow, then picture it for doc/decoder_layout.png
FLOW_GDS := build/flow/orfs/results/ihp-sg13g2/tauquad_decoder/base/6_final.gds

.PHONY: flow flow-picture

flow:
	bash flow/run.sh

flow-picture:
	test -s $(FLOW_GDS) || bash flow/run.sh
	$(KLAYOUT_PYTHON) layout/plot_layout.py $(FLOW_GDS) doc/decoder_layout.png 720
