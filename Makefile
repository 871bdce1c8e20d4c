# Yarrin build and checks
SHELL := /bin/bash

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIG := signoff/yarrin.toml
INT1_CONFIG := signoff/yarrin_int1.toml
CORNER ?= tt

STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib

RTL := rtl/yarrin_sequencer.sv
SEQ_VVP := build/rtl/yarrin_sequencer.vvp
SEQ_JSON := build/rtl/yarrin_sequencer.json
SEQ_CELLS := build/rtl/yarrin_sequencer_cells.spice
GMID := build/gmid/.done
PYTHON_EXE ?= /opt/eda/bin/python3
LAYOUT := build/layout/yarrin_int1.gds
PICTURE := doc/yarrin_int1_layout.png
# Netlists that the benches simulate in place of Magic's extraction: the three drawn leaves and
# the drawn integrator, extracted through the kit's match, with parallel fingers and MIM units
# merged (yarrin/reduce.py). `make layout` remakes the leaves' with the GDS, so a slip drawn in a
# leaf reaches every bench, and the kit's match refuses one that no longer matches its schematic.
# `make gds` draws the layout alone, for the checks of the drawn integrator, which judge a layout
# whatever it holds.
REDUCED_LEAVES := build/reduced/yarrin_ota.spice build/reduced/yarrin_int1_sc.spice build/reduced/yarrin_cmfb.spice
REDUCED_INT1 := build/reduced/yarrin_int1.spice

.PHONY: all build venv gmid coefficients range layout gds picture test check modulator crossings psrr-tran flow datasheet clean

all: build modulator

build: venv $(SEQ_VVP) $(SEQ_CELLS) $(GMID) layout $(REDUCED_INT1)

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Sequencer: RTL for d_cosim, gate netlist on the kit's cells
$(SEQ_VVP): $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

$(SEQ_JSON): $(RTL)
	mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/rtl/yosys.log -p "read_slang $<; synth -top yarrin_sequencer -flatten; \
		dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); \
		hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; opt_clean; \
		stat -liberty $(LIBERTY); write_json $@"

$(SEQ_CELLS): $(SEQ_JSON) $(VENV)/.done yarrin/gatenetlist.py
	$(PY) -m yarrin.gatenetlist $< $(STDCELL)/spice/sg13g2_stdcell.spice $@ \
		--top yarrin_sequencer --ports "clk en bias_en int_reset valid VDD VSS"

# First integrator layout, drawn from the script on the kit's PCells
layout: $(LAYOUT) $(REDUCED_LEAVES)

gds: $(LAYOUT)

$(LAYOUT): layout/yarrin_int1.py layout/pcells.py $(VENV)/.done
	$(PY) layout/yarrin_int1.py

build/reduced/%.spice: $(LAYOUT) yarrin/reduce.py layout/extract.toml $(VENV)/.done
	$(SIGNOFF) extract layout/extract.toml $* --out build/signoff/extract_$* --to build/extracted
	$(PY) -m yarrin.reduce build/extracted/$*.spice $@

picture: $(PICTURE)

$(PICTURE): $(LAYOUT) layout/picture.py
	$(PYTHON_EXE) layout/picture.py $(LAYOUT) yarrin_int1 $@

# Sizing tables and loop coefficients
gmid: $(GMID)

$(GMID): yarrin/gmid.py $(VENV)/.done
	$(PY) -m yarrin.gmid
	touch $@

coefficients: venv
	$(PY) -m yarrin.coefficients

# The first OTA's output range at the locked corners, which the coefficient selection reads. The
# rejection bench fails at a corner where the loop's swing leaves that range, and the range is
# written all the same.
RANGE_CORNERS := tt,ss_cold,ss_hot,ff_hot
range: build
	-$(SIGNOFF) sim $(CONFIG) ota1_psrr --corner $(RANGE_CORNERS) --samples 0 -j $(JOBS) --out build/range
	$(PY) -m yarrin.ota_range build/range/spec

# Main job: the modulator bench at one corner
modulator: build
	$(SIGNOFF) sim $(CONFIG) modulator --corner $(CORNER)

# Runs outside CI: each block's shortest bench at the crossings, and the transient rejection check
CROSSINGS := crossings/yarrin_crossings.toml
CROSSING_BENCHES := switch bias_start ota1_loop ota2_loop ota1_psrr integ1_settle comp_window
CROSSING_CORNERS := ss_cold_bcs,ss_hot_bcs,ff_lv_hot,ff_lv_hot_wcs,ff_hot_wcs,ff_cold
JOBS ?= 2

crossings: build
	$(SIGNOFF) sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 -j $(JOBS) \
		--out build/crossings | tee build/crossings.log; status=$${PIPESTATUS[0]}; \
		$(PY) -m yarrin.crossings build/crossings/spec --benches $(CROSSING_BENCHES) && exit $$status

psrr-tran: build
	$(SIGNOFF) sim $(CROSSINGS) psrr_tran ota1_psrr --corner tt --samples 0 -j $(JOBS) --out build/psrr_tran

# Sequencer through the kit's OpenROAD flow, as the sequencer_flow bench runs it
flow: venv
	bash flow/run.sh

# Datasheet plots and the model's overload figures, from a sign-off run's folders
RUN ?= build/signoff/yarrin
datasheet: venv
	$(PY) -m yarrin.datasheet $(RUN)

test: build
	$(PY) -m pytest -q tests

# Both configurations run side by side, the drawn integrator's on two cores beside the
# modulator's longest benches; its log is printed after the first, and the target fails if
# either run does.
check: test layout
	status=0; ( $(SIGNOFF) run $(INT1_CONFIG) -j 2 > build/yarrin_int1.signoff.log 2>&1 ) & int1=$$!; \
	$(SIGNOFF) run $(CONFIG) || status=1; wait $$int1 || status=1; cat build/yarrin_int1.signoff.log; exit $$status

clean:
	rm -rf build
