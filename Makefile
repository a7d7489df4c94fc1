# ---------------------------------------------------------------------
# Makefile    Layouts, netlists and sign-off of puf_sa
# ---------------------------------------------------------------------

PDK       := sky130A
ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set; it must name the folder that holds $(PDK))
endif
MAGICRC   := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC     := magic -dnull -noconsole -rcfile $(MAGICRC)

CELLS     := puf_sa puf_sa_bank prim_diffpair prim_diffpair_rows2 prim_guardring \
             prim_mirror prim_mirror_ratio4 prim_tile_1x2 prim_tile_2x4
LIBRARY   := lib/mildlatch.tcl $(wildcard lib/mildlatch/*.tcl) layout/build.tcl

GDS       := $(CELLS:%=build/gds/%.gds)
NETLISTS  := $(CELLS:%=build/netlist/%.spice)
BENCHES   := build/bench/array_tb.spice
LEF       := build/lef/puf_sa.lef build/lef/puf_sa_bank.lef

ARRAY_SEED := 1
ARRAY     := build/model/puf_array16.spice build/model/puf_array16.map

export PDK_ROOT PDK

.PHONY: all layout netlist array draw lef signoff balance wiring resolution input_cap bank_input_cap sae_edge verilog datasheet pictures clean

all: signoff

# ---------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------

layout: $(GDS)

build/gds/%.gds: layout/%.tcl $(LIBRARY)
	@mkdir -p build/gds build/log
	$(MAGIC) layout/build.tcl $< > build/log/$*.layout.log 2>&1 \
	    || { tail -20 build/log/$*.layout.log; exit 1; }

# ---------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------

netlist: $(NETLISTS) $(BENCHES)

build/gds/prim_diffpair_rows2.gds: layout/prim_diffpair.tcl
build/gds/prim_mirror_ratio4.gds:  layout/prim_mirror.tcl
build/gds/prim_tile_1x2.gds:       build/gds/prim_guardring.gds
build/gds/prim_tile_2x4.gds:       layout/prim_tile_1x2.tcl build/gds/prim_guardring.gds
build/gds/puf_sa_bank.gds:         build/gds/puf_sa.gds

build/netlist/puf_sa.spice: xschem/puf_sa.sch xschem/netlist.sh
	xschem/netlist.sh $< $@

build/netlist/puf_sa_bank.spice: xschem/puf_sa_bank.sch xschem/puf_sa.sch xschem/puf_sa.sym \
                                 xschem/netlist.sh
	xschem/netlist.sh $< $@

build/netlist/%.spice: xschem/primitives/%.sch $(wildcard xschem/primitives/*.sch) \
                       $(wildcard xschem/primitives/*.sym) xschem/netlist.sh
	xschem/netlist.sh $< $@

# The bench includes the committed array; tests compare it with $(ARRAY).
build/bench/array_tb.spice: xschem/array_tb.sch xschem/puf_array16.sym xschem/puf_sa.sch \
                            xschem/puf_sa.sym model/puf_array16.spice xschem/netlist.sh
	xschem/netlist.sh --bench $< $@

# ---------------------------------------------------------------------
# Model array
# ---------------------------------------------------------------------

array: $(ARRAY)

$(ARRAY) &: model/puf_array.tcl model/sbd_cell.tcl model/sbd_cell.spice
	@mkdir -p build/model
	$(TCLSH) model/puf_array.tcl -seed $(ARRAY_SEED) \
	    -netlist build/model/puf_array16.spice -map build/model/puf_array16.map
	cmp build/model/puf_array16.spice model/puf_array16.spice
	cmp build/model/puf_array16.map model/puf_array16.map

# ---------------------------------------------------------------------
# Other draws of the array
# ---------------------------------------------------------------------

# make draw SEED=N [CORNER=tt] reads the array of seed N with the bench of
# the committed one. It is a score of the design, not a gate, and CI does
# not run it.
CORNER    ?= tt
DRAW      := build/draw/$(SEED)

draw: layout build/bench/array_tb.spice
	@[ -n "$(SEED)" ] || { echo "make draw needs SEED=N" >&2; exit 2; }
	@mkdir -p $(DRAW)
	$(TCLSH) model/puf_array.tcl -seed $(SEED) \
	    -netlist $(DRAW)/puf_array16.spice -map $(DRAW)/puf_array16.map
	sed 's#^\.include .*/model/puf_array16\.spice$$#.include puf_array16.spice#' \
	    build/bench/array_tb.spice > $(DRAW)/array_tb.spice
	@[ "$$(grep -c '^\.include puf_array16\.spice$$' $(DRAW)/array_tb.spice)" -eq 1 ] \
	    || { echo "make draw: the bench does not include the array once" >&2; exit 1; }
	signoff sim signoff/puf_sa.toml array -D array_bench=$(DRAW)/array_tb.spice \
	    --corner $(CORNER) --out build/signoff/draw-$(SEED)-$(CORNER)

# ---------------------------------------------------------------------
# Abstracts
# ---------------------------------------------------------------------

# The digest in each LEF covers the sources of its layout, not the GDS,
# so that the committed copy stays equal wherever it is rebuilt.
lef: $(LEF)

LEF_INPUTS_puf_sa      := $(LIBRARY) layout/lef.tcl layout/puf_sa.tcl
LEF_INPUTS_puf_sa_bank := $(LEF_INPUTS_puf_sa) layout/puf_sa_bank.tcl

build/lef/%.lef: build/gds/%.gds layout/lef.tcl
	@mkdir -p build/lef build/log
	LEF_CELL=$* LEF_GDS=$< LEF_OUTPUT=$@ LEF_INPUTS="$(sort $(LEF_INPUTS_$*))" \
	    $(MAGIC) layout/lef.tcl > build/log/$*.lef.log 2>&1 \
	    || { tail -20 build/log/$*.lef.log; exit 1; }
	@test -s $@ || { echo "lef: no $@ written" >&2; exit 1; }

# ---------------------------------------------------------------------
# Sign-off
# ---------------------------------------------------------------------

signoff: layout netlist array lef
	signoff run signoff/puf_sa.toml

# ---------------------------------------------------------------------
# Pair balance
# ---------------------------------------------------------------------

# The hold-latch nets, the NOR2 stack nodes and the buffer outputs are
# drawn as point images too, so their couplings compare as images.
MIRROR    := hq hqb nr ns q qb

balance: layout netlist
	signoff extract signoff/puf_sa.toml puf_sa
	$(TCLSH) check/pair_balance.tcl -mirror '$(MIRROR)' build/extracted/puf_sa.spice

# ---------------------------------------------------------------------
# Wiring corners
# ---------------------------------------------------------------------

# Judges the values of the last full sign-off run and builds nothing. At
# tt the wiring factor is 1.0, so both decision rows must read alike.
wiring:
	$(TCLSH) check/wiring_unity.tcl build/signoff/puf_sa/spec/values.csv
	$(TCLSH) check/wiring_factors.tcl -gds build/gds/puf_sa.gds -cell puf_sa \
	    -netlist build/extracted/puf_sa.spice -folder build/wiring

# ---------------------------------------------------------------------
# Resolution
# ---------------------------------------------------------------------

# Outside CI. The 40 samples at tt and ss take about 11 minutes on two
# cores, and the run keeps out of the sign-off's folder.
resolution: build/gds/puf_sa.gds build/netlist/puf_sa.spice
	signoff run signoff/resolution.toml -j 2 --out build/signoff/resolution

# ---------------------------------------------------------------------
# Input capacitance
# ---------------------------------------------------------------------

# The pin loads that the datasheet states. No row of the specification
# bounds them, so signoff run leaves this bench out.
input_cap: build/gds/puf_sa.gds build/netlist/puf_sa.spice
	signoff sim signoff/puf_sa.toml input_cap --corner tt --out build/signoff/input_cap

BANK := build/gds/puf_sa.gds build/gds/puf_sa_bank.gds build/netlist/puf_sa_bank.spice

bank_input_cap: $(BANK)
	signoff sim signoff/puf_sa.toml bank_input_cap --corner tt,ss,ff \
	    --out build/signoff/bank_input_cap

# ---------------------------------------------------------------------
# SAE edge of the bank
# ---------------------------------------------------------------------

# The slow corner when cold, where the edge lengthens the decision time
# most. The bench scales the bank's wiring capacitors itself.
sae_edge: $(BANK)
	signoff sim signoff/puf_sa.toml sae_edge --corner ss --at temp=-40 \
	    --out build/signoff/sae_edge

# ---------------------------------------------------------------------
# Behavioural model
# ---------------------------------------------------------------------

# Reads the bank model against the array bench of the last full sign-off
# run at tt and builds nothing.
VERILOG_MAP := model/puf_array16.map
VERILOG_LOG := build/signoff/puf_sa/spec/array/tt/run.log

verilog:
	@mkdir -p build/verilog
	$(TCLSH) check/verilog_compare.tcl -verilog verilog -map $(VERILOG_MAP) \
	    -work build/verilog $(VERILOG_LOG)

# ---------------------------------------------------------------------
# Datasheet
# ---------------------------------------------------------------------

# Both read the last full sign-off run and build nothing. The pictures go
# to build/ first, and make pictures PICTURES=doc/pictures renews the
# committed copies once they have been looked at.
DATASHEET_PYTHON ?= build/venv/bin/python
PICTURES         ?= build/datasheet/pictures

datasheet:
	@mkdir -p build/datasheet
	python3 doc/datasheet.py table build/signoff/puf_sa/spec build/datasheet/spec_table.rst
	python3 doc/datasheet.py compare build/datasheet/spec_table.rst doc/datasheet.rst

# The venv's python is a link to the system one, whose age says nothing
# about the install, so a stamp stands for it.
build/venv/installed: doc/requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install -r doc/requirements.txt
	touch $@

pictures: $(if $(filter build/venv/bin/python,$(DATASHEET_PYTHON)),build/venv/installed)
	$(DATASHEET_PYTHON) doc/datasheet.py pictures build $(PICTURES)

clean:
	rm -rf build

include tests/test.mk
