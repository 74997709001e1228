PDK_ROOT ?= /opt/pdk
export PDK_ROOT
# the machine may set PDK for another kit; this project has only one
PDK := ihp-sg13g2
export PDK

PYTHON ?= python3
CELLS := wesel_ls wesel_ladder wesel_ladder10 wesel_bias wesel_buffer wesel_testmux
NETLISTS := $(CELLS:%=build/xschem/%.spice)
SEQUENCER := build/seq/wesel_seq.vvp
TESTPATH_SEQUENCER := build/seq/wesel_seq_testpath.vvp
SEQUENCER10 := build/seq/wesel_seq10.vvp
TESTPATH_SEQUENCER10 := build/seq/wesel_seq10_testpath.vvp
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := build/gds/wesel_bias.gds build/gds/wesel_buffer.gds build/gds/wesel_core.gds
# every other leaf has a layout script of its own, layout/NAME.tcl, which writes build/gds/NAME.gds
LEAF_LAYOUTS := $(patsubst layout/%.tcl,build/gds/%.gds,$(filter-out layout/wesel_core.tcl,$(wildcard layout/wesel_*.tcl)))
XSCHEM_HOME := $(CURDIR)/build/xschem/home

.PHONY: all netlists rtl layout test func signoff crossings mismatch yield rules clean

all: netlists rtl

netlists: $(NETLISTS) build/xschem/wesel_testmux10.spice

# Wesel10's test mux is Wesel's with a 1 kohm isolation resistor in place of 2 kohm, so its netlist
# is Wesel's with that one length halved, as layout/wesel_testmux.tcl draws it at iso_length 7.5
build/xschem/wesel_testmux10.spice: build/xschem/wesel_testmux.spice
	sed -e 's/^\.subckt wesel_testmux /.subckt wesel_testmux10 /' \
	  -e 's/^\(XRiso out buf_mid vssa rppd w=2e-6\) l=15e-6 /\1 l=7.5e-6 /' $< > $@
	@test $$(grep -c '^XRiso out buf_mid vssa rppd w=2e-6 l=7.5e-6 ' $@) -eq 1 \
	  && grep -q '^\.subckt wesel_testmux10 ' $@ || { rm -f $@; exit 1; }

rtl: $(SEQUENCER) $(TESTPATH_SEQUENCER) $(SEQUENCER10) $(TESTPATH_SEQUENCER10)

layout: $(LAYOUTS) $(LEAF_LAYOUTS)

# Magic writes rppd without EXTBlock, which finish_gds.py adds before wesel_core is assembled
$(LAYOUTS) &: layout/wesel_core.tcl layout/draw.tcl layout/finish_gds.py
	@mkdir -p build/gds
	rm -f $(LAYOUTS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/wesel_core.tcl > build/gds/magic.log 2>&1 \
	  && ! grep -q '^Error' build/gds/magic.log \
	  && test -s build/gds/wesel_bias.gds && test -s build/gds/wesel_buffer.gds \
	  || { tail -20 build/gds/magic.log; exit 1; }
	$(PYTHON) layout/finish_gds.py build/gds

$(LEAF_LAYOUTS): build/gds/%.gds: layout/%.tcl layout/draw.tcl layout/finish_gds.py
	@mkdir -p build/gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/gds/$*.log 2>&1 \
	  && ! grep -q '^Error' build/gds/$*.log && test -s $@ \
	  || { tail -20 build/gds/$*.log; exit 1; }
	$(PYTHON) layout/finish_gds.py $@

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(XSCHEM_HOME)/.xschem build/xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@ && grep -qi '^\.subckt $*' $@

# d_cosim steps Icarus in whole ticks and reports a time reversal whenever ngspice backs up by more
# than one tick after a clock event, so the co-simulated sequencer runs on a 1 ns tick
$(SEQUENCER): rtl/wesel_seq.sv
	@mkdir -p $(dir $@)
	echo '+timescale+1ns/1ns' > $(dir $@)timescale.cf
	iverilog -g2012 -c $(dir $@)timescale.cf -o $@ $<

# testpath judges only the readings after the entry, so its copy has a first precharge of 1000
# clocks in place of 6000 and its entry ends 100 us sooner. the second precharge keeps its 300
# clocks, so the buffered path still closes on an ATEST close to OUT
$(TESTPATH_SEQUENCER): rtl/wesel_seq.sv
	@mkdir -p $(dir $@)
	echo '+timescale+1ns/1ns' > $(dir $@)timescale_testpath.cf
	iverilog -g2012 -c $(dir $@)timescale_testpath.cf -Pwesel_seq.PRE1_CYCLES=1000 -o $@ $<

# Wesel10's sequencer, with the thermometer lines and the low bits on dac[13:0]
$(SEQUENCER10): rtl/wesel_seq.sv
	@mkdir -p $(dir $@)
	echo '+timescale+1ns/1ns' > $(dir $@)timescale10.cf
	iverilog -g2012 -c $(dir $@)timescale10.cf -Pwesel_seq.WIDTH=10 -o $@ $<

# testpath10's copy, with the same short first precharge as testpath's
$(TESTPATH_SEQUENCER10): rtl/wesel_seq.sv
	@mkdir -p $(dir $@)
	echo '+timescale+1ns/1ns' > $(dir $@)timescale10_testpath.cf
	iverilog -g2012 -c $(dir $@)timescale10_testpath.cf -Pwesel_seq.WIDTH=10 -Pwesel_seq.PRE1_CYCLES=1000 \
	  -o $@ $<

test:
	$(PYTHON) -m pip install -q -r requirements.txt
	$(PYTHON) -m pytest -q tests

func: all
	signoff sim signoff/wesel.toml func --corner tt
	@cat build/signoff/wesel.sim.func/spec/func/tt*/func.dat

signoff: all
	signoff run signoff/wesel.toml

# each block's shortest bench at the crossings of the specification's ranges, outside CI. A missed
# row must not stop the others, so every line runs and the logs record the misses
JOBS ?= 4
CROSSING_BENCHES := stab psrr settle startup lin ladder_entry
crossings: all
	-signoff sim signoff/wesel.toml $(CROSSING_BENCHES) --corner slow_cold --at vdd=3.6 --samples 0 \
	  -j $(JOBS) --out build/crossings/slow_cold_vdda_3v6
	-signoff sim signoff/wesel.toml $(CROSSING_BENCHES) --corner fast_hot --at vdd=3.0 --samples 0 \
	  -j $(JOBS) --out build/crossings/fast_hot_vdda_3v0
	-signoff sim crossings/wesel_crossings.toml $(CROSSING_BENCHES) --corner ss_bcs_cold,ff_wcs_hot \
	  --samples 0 -j $(JOBS) --out build/crossings/passives
	-signoff sim crossings/wesel_crossings.toml pairsat --schematic --samples 0 -j $(JOBS) \
	  --corner tt,slow_cold,fast_hot,ss_bcs_cold,ff_wcs_hot --out build/crossings/pair

# thirty mismatch samples a corner on a seed that CI does not use
mismatch: all
	signoff sim signoff/wesel.toml lin --samples 30 --seed 7 -j $(JOBS) --out build/mismatch

# linearity yield over a thousand drawn ladders a corner, from the unit spread of the model bench's
# four samples a corner. Wesel10's unit has twice the area, so its draws take that spread over root 2
yield: all layout
	signoff sim signoff/wesel.toml model --corner tt,slow_cold,fast_hot -j $(JOBS) --out build/yield
	$(PYTHON) -m wesel.ladder_yield build/yield/spec/model --draws 1000 --seed 1 | tee build/yield/yield.md
	$(PYTHON) -m wesel.ladder_yield build/yield/spec/model --draws 1000 --seed 1 --bits 10 \
	  | tee build/yield/yield10.md

clean:
	rm -rf build

# the project's own measurements of LU.b and the wide-metal spacing rules on the drawn core, and its
# check that every port's labelled pieces are joined in metal, which LVS cannot see where both
# pieces tap the substrate
rules: $(LAYOUTS) $(LEAF_LAYOUTS)
	for gds in $(LAYOUTS) $(LEAF_LAYOUTS); do \
	  $(PYTHON) -m wesel.latchup $$gds && $(PYTHON) -m wesel.metal_spacing $$gds || exit 1; \
	done
	$(PYTHON) -m wesel.connectivity $(LAYOUTS) $(LEAF_LAYOUTS)
