# Tauquad build and checks

PYTHON ?= python3
JOBS ?= 8
CORNER ?= tt
DECODER := build/decoder/decoder_cosim.vvp

.PHONY: all rtl stimulus sim test decoder blocks converter-supply summing-node clean

all: rtl

# Compile the decoder for co-simulation
rtl: $(DECODER)

$(DECODER): rtl/decoder.sv tb/decoder_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ rtl/decoder.sv tb/decoder_cosim.sv

# Regenerate the code sources of the deck benches
stimulus:
	$(PYTHON) -m tauquad.stimulus tb

# Run the stepped bench at one corner and print its phase table
sim: rtl
	signoff sim signoff/tauquad.toml steps --corner $(CORNER)

# Run the decoder testbench alone
decoder:
	bash tb/decoder_bench.sh

# Block runs recorded in the design notes
converter-supply:
	@mkdir -p build/blocks/converter
	$(PYTHON) tb/blocks/converter_run.py supply --runner $(CURDIR)/tb/blocks/ngcorner --folder build/blocks/converter --corners ss_hot,ss_cold

summing-node:
	$(PYTHON) -m tauquad.blocks tb/blocks/summing_node.sp ss_hot

# Build from source, run the tests and the whole sign-off, then print what is open
test: rtl extracted
	$(PYTHON) -m pytest -q tests
	signoff run signoff/mixers.toml -j $(JOBS); mixers=$$?; \
	signoff run signoff/tauquad.toml -j $(JOBS); whole=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	test $$mixers -eq 0 && test $$whole -eq 0

clean:
	rm -rf build

# Draw the mixers core from the kit's device generators, then picture it
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout extracted

layout:
	@mkdir -p build/layout
	rm -f build/layout/tauquad_mixers.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/tauquad_mixers.tcl < /dev/null > magic.log 2>&1 || (tail -20 magic.log; exit 1)
	@grep -E "^(schematic size|core|placed|Total DRC|wrote)" build/layout/magic.log
	@test -s build/layout/tauquad_mixers.gds || (grep -i error build/layout/magic.log; exit 1)
	$(KLAYOUT_PYTHON) layout/plot_layout.py build/layout/tauquad_mixers.gds build/layout/tauquad_mixers.png

# Extract the core and merge its fingers, so the whole circuit simulates about one device a slice function
# Magic writes one device per gate finger, which made the whole-circuit benches about twelve times slower.
extracted: layout
	signoff extract signoff/mixers.toml tauquad_mixers
	$(PYTHON) -m tauquad.extraction build/extracted/tauquad_mixers.spice build/extracted/tauquad_mixers_merged.spice
