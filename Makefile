# ---------------------------------------------------------------------------
#  Makefile    views, checks and sign-off of the STSCL library
# ---------------------------------------------------------------------------

CELLS    := stscl_buf stscl_bias stscl_dly4 stscl_latch stscl_div2
PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
MAGICRC  := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
PYTHON   := .venv/bin/python
VENV_OK  := .venv/.installed

GDS      := $(CELLS:%=build/gds/%.gds)
LEF      := $(CELLS:%=build/lef/%.lef)
SPICE    := $(CELLS:%=build/extracted/%.spice)
LAYOUT   := $(wildcard layout/*.tcl)
LIBS     := stscl__tt_025C_0v40.lib stscl__ss_025C_0v30.lib
MODELS   := stscl_buf stscl_latch stscl_div2

export PDK_ROOT PDK

.PHONY: all views layout extract lib verilog abutment signoff test lef-update lib-update clean

# main job
all: views abutment signoff

views: layout extract lib verilog

# python environment
$(VENV_OK): requirements.txt
	python3.11 -m venv .venv
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# layout and LEF
layout: $(GDS) $(LEF)

$(GDS) $(LEF) &: $(LAYOUT)
	mkdir -p build/gds build/lef build/magic
	CELLS="$(CELLS)" magic -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl \
	    > build/magic/build.log 2>&1 || { tail -n 40 build/magic/build.log; exit 1; }
	@for cell in $(CELLS); do test -s build/gds/$$cell.gds || { echo "no GDS for $$cell"; exit 1; }; done

# extracted netlists, the bias fixture of the cell benches among them
extract: $(SPICE)

$(SPICE) &: $(GDS) $(wildcard cells/*.cdl) signoff/stscl.toml
	signoff extract signoff/stscl.toml $(CELLS)

# committed LEF, renewed only on request
lef-update: $(LEF)
	cp $(LEF) lef/

# Liberty from the extracted netlists, renewed in lib/ only on request
lib: $(LIBS:%=build/lib/%)

$(LIBS:%=build/lib/%) &: build/extracted/stscl_buf.spice build/extracted/stscl_bias.spice \
        build/extracted/stscl_latch.spice build/extracted/stscl_div2.spice \
        $(wildcard char/*.py) signoff/stscl.toml $(VENV_OK)
	$(PYTHON) char/characterise.py --lib-dir build/lib --out build/char

lib-update: lib
	cp $(LIBS:%=build/lib/%) lib/
	$(PYTHON) verilog/generate.py --out verilog

# Verilog models from the committed Liberty
verilog: $(MODELS:%=build/verilog/%.v)

$(MODELS:%=build/verilog/%.v) &: $(LIBS:%=lib/%) verilog/generate.py signoff/stscl.toml $(VENV_OK)
	mkdir -p build/verilog
	$(PYTHON) verilog/generate.py --out build/verilog

# array against kit cells, and two dividers side by side, with the kit's own DRC deck
abutment: build/gds/stscl_dly4.gds build/gds/stscl_div2.gds $(VENV_OK)
	$(PYTHON) layout/abut_drc.py --gds build/gds/stscl_dly4.gds --cell stscl_dly4 \
	    --out build/abutment
	$(PYTHON) layout/abut_drc.py --gds build/gds/stscl_div2.gds --cell stscl_div2 --copies 2 \
	    --out build/abutment_div2

# sign-off
signoff: layout extract lib verilog $(VENV_OK)
	signoff run signoff/stscl.toml

# unit tests
test: $(VENV_OK)
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
