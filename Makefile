CELLS := inv_x1 tie tap fill_x1 fill_x2 fill_x4 cam_bit dcsl_sense_ph
ARRAYS := cam_word
BUILD := build
CISLA := $(BUILD)/cisla/cisla
JOBS ?= $(shell nproc)
PYTHON ?= python3
RULES := rules/sg13g2.rules
LAYERS := rules/sg13g2.layers
SETUP_FOR := build
UNIT_TESTS := OFF

CORNERS := tt_1p20V_25C ss_1p08V_125C
KIT_INVERTER := sg13g2_inv_1
LIBERTY := $(CORNERS:%=lib/cisla_%.lib)

GDS := $(CELLS:%=$(BUILD)/gds/%.gds) $(ARRAYS:%=$(BUILD)/gds/%.gds)
LEF := $(CELLS:%=$(BUILD)/lef/%.lef) $(ARRAYS:%=$(BUILD)/lef/%.lef) $(BUILD)/lef/cisla_site.lef

# Runs a stage and prints its wall time, keeping its exit status
define stage
	@echo "== $(1)"; start=$$(date +%s.%N); $(2); status=$$?; \
	awk -v s=$$start -v e=$$(date +%s.%N) 'BEGIN { printf "stage %s: %.1f s\n", "$(1)", e - s }'; exit $$status
endef

.PHONY: all setup cisla tables layouts views compare block cam-bit sense-word unit signoff check update-lef update-views clean

all: layouts

# SET-UP
# Installs the missing Debian packages and stops on a missing kit or tool; check asks for the test tools too
setup:
	$(call stage,setup,scripts/setup.sh $(SETUP_FOR))

# BUILD
# A failed configuration prints the first line of CMake's error, such as a missing GoogleTest under make check
CONFIGURE = mkdir -p $(BUILD)/cisla && { cmake -S . -B $(BUILD)/cisla -DCMAKE_BUILD_TYPE=Release \
	-DCISLA_UNIT_TESTS=$(UNIT_TESTS) > $(BUILD)/cisla/configure.log 2>&1 || \
	{ sed -n '/^CMake Error/{n;s/^ *//;p;q;}' $(BUILD)/cisla/configure.log >&2; false; }; }

cisla: setup
	$(call stage,build,$(CONFIGURE) && cmake --build $(BUILD)/cisla --target cisla -j $(JOBS))

# The rule tables and the word schematic are generated again into build, where signoff's rebuilt check finds them
tables: setup
	$(call stage,tables,$(PYTHON) rules/make_tables.py --folder $(BUILD)/rules && \
		$(PYTHON) scripts/array_netlist.py --folder $(BUILD)/cells/cam_word cells/cam_word/cam_word.array)

# LAYOUTS AND LEF
layouts: cisla tables
	$(call stage,layouts,$(MAKE) --no-print-directory $(GDS) $(LEF))

.SECONDEXPANSION:
$(BUILD)/gds/%.gds $(BUILD)/lef/%.lef: cells/$$*/$$*.sym $(CISLA) $(RULES) $(LAYERS)
	@mkdir -p $(BUILD)/gds $(BUILD)/lef
	$(CISLA) cell --rules $(RULES) --layers $(LAYERS) --gds $(BUILD)/gds/$*.gds --lef $(BUILD)/lef/$*.lef $<

# An array is tiled from its leaves' sources, which it compiles again
$(BUILD)/gds/cam_word.gds $(BUILD)/lef/cam_word.lef: cells/cam_word/cam_word.array cells/cam_bit/cam_bit.sym \
		cells/dcsl_sense_ph/dcsl_sense_ph.sym $(CISLA) $(RULES) $(LAYERS)
	@mkdir -p $(BUILD)/gds $(BUILD)/lef
	$(CISLA) array --rules $(RULES) --layers $(LAYERS) --gds $(BUILD)/gds/cam_word.gds --lef $(BUILD)/lef/cam_word.lef $<

$(BUILD)/lef/cisla_site.lef: $(CISLA) $(RULES)
	@mkdir -p $(BUILD)/lef
	$(CISLA) site --rules $(RULES) --lef $@

# Committed LEF follows the rebuilt one only on request; signoff's rebuilt check compares the two
update-lef: layouts
	cp $(LEF) lef/

# LIBERTY AND VERILOG
# Characterised on the netlists that signoff extract writes, the ones that signoff simulates again. The Verilog
# delays come from the committed Liberty, so that a rebuilt model differs only when the committed tables do.
views: layouts
	$(call stage,extract,signoff extract signoff/cisla.toml $(CELLS) $(ARRAYS) $(KIT_INVERTER))
	$(call stage,characterise,$(PYTHON) char/characterise.py --jobs $(JOBS))
	$(call stage,verilog,$(PYTHON) char/verilog.py --typical $(firstword $(LIBERTY)) $(addprefix --lib ,$(wordlist 2,9,$(LIBERTY))))

update-views: views
	cp $(BUILD)/lib/*.lib lib/
	cp $(BUILD)/char/costs.csv char/costs.csv
	$(PYTHON) char/verilog.py --typical $(firstword $(LIBERTY)) $(addprefix --lib ,$(wordlist 2,9,$(LIBERTY)))
	cp $(BUILD)/verilog/*.v verilog/

# CAM BIT FIGURES
# The DICE pair spacings from the drawn diffusions, and the schematic bench that writes and compares the bit
SENSITIVE_PAIRS := X0/nmos:X2/nmos X1/nmos:X3/nmos X0/pmos:X2/pmos X1/pmos:X3/pmos \
	X0/pmos:X1/nmos X1/pmos:X2/nmos X2/pmos:X3/nmos X3/pmos:X0/nmos
cam-bit: layouts
	$(call stage,spacing,$(CISLA) spacing --rules $(RULES) cells/cam_bit/cam_bit.sym $(SENSITIVE_PAIRS))
	$(call stage,bench,$(PYTHON) benches/cam_bit_write.py)

# SENSE GATE FIGURES
# The OUT to OUTB spacings from the drawn diffusions, and the word of eight cam_bit schematics with the
# extracted dcsl_sense_ph in place of its schematic
OUTPUT_PAIRS := OUT/nmos:OUTB/nmos OUT/pmos:OUTB/pmos OUT/pmos:OUTB/nmos OUT/nmos:OUTB/pmos
sense-word: views
	$(call stage,output spacing,$(CISLA) spacing --rules $(RULES) cells/dcsl_sense_ph/dcsl_sense_ph.sym $(OUTPUT_PAIRS))
	$(call stage,word,$(PYTHON) benches/ph_word_schematic.py --gate-netlist $(BUILD)/extracted/dcsl_sense_ph.spice --work $(BUILD)/bench/ph_word_extracted --jobs $(JOBS))

# OPENROAD BLOCK
# The platform is assembled in build/flow from the kit's technology LEF and our views, and the flow routes
# row_block into build/block
block: views
	$(call stage,block,JOBS=$(JOBS) flow/run_block.sh row_block)

# KIT COMPARISON
compare: views
	$(call stage,compare,$(PYTHON) benches/fo4.py)

# TESTS
unit: views
	$(call stage,unit,cmake --build $(BUILD)/cisla -j $(JOBS) && ctest --test-dir $(BUILD)/cisla -j $(JOBS) --no-tests=error --output-on-failure)

# The cost of one ph_word run that signoff made, and the macro's cam_search run predicted from it
signoff: views block
	$(call stage,signoff,signoff run signoff/cisla.toml)
	$(call stage,costs,$(PYTHON) benches/word_cost.py)

views compare block cam-bit sense-word unit signoff check: SETUP_FOR = check
views compare block cam-bit sense-word unit signoff check: UNIT_TESTS = ON
check: views compare block cam-bit sense-word unit signoff
	@echo "== pending"; cat signoff/pending

clean:
	rm -rf $(BUILD)
