# ==============================================================================
# Makefile    gustapweight build, benches and tests
# ==============================================================================

CELLS     := vi_pair weight_array sum_load sign_switch trim_dac comparator test_mux
GENERATED := vi_pair weight_array trim_dac comparator
XSCHEM    := xschem --rcfile cells/xschemrc -q -x --tcl 'set undo_type memory'
CONFIG    := signoff/gustapweight.toml
BENCH     ?= function
CORNER    ?= tt
PYTHON    ?= python3
CROSSINGS := ff_low_hot,ff_high_cold,ss_cold_bcs,ss_hot_bcs,ff_hot_wcs
CROSSING_BENCHES := fullscale linearity ac inl trimdac comparator_offset trim testmode
CORNERS   := tt,ss_cold,ss_hot,ff_hot
JOBS      ?= $(shell nproc)
MAGIC     := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT   := klayout -zz

NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all netlists symbols layout rtl main bench four_taps four_tap_trim crossings model_inl model_surface \
        model_draws model_four_taps eye_plot operating_conditions operating_edges dynamics test logic flow signoff \
        curves clean

all: netlists layout rtl

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

netlists: $(NETLISTS)

build/cells/%.spice: cells/%.sch cells/xschemrc
	@mkdir -p build/cells $(HOME)/.xschem
	$(XSCHEM) -n -s -o build/cells -N $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

cells/vi_pair.sch: cells/vi_pair.py
	$(PYTHON) $<

cells/weight_array.sch: cells/weight_array.py
	$(PYTHON) $<

cells/trim_dac.sch: cells/trim_dac.py
	$(PYTHON) $<

cells/comparator.sch: cells/comparator.py
	$(PYTHON) $<

symbols: $(CELLS:%=cells/%.sch)
	@mkdir -p $(HOME)/.xschem
	for cell in $(CELLS); do rm -f cells/$$cell.sym; $(XSCHEM) --command 'xschem make_symbol; exit' cells/$$cell.sch || exit 1; done
	# make_symbol saves the schematic again, so the typed-out ones are typed out anew
	for cell in $(GENERATED); do $(PYTHON) cells/$$cell.py || exit 1; done

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

layout: build/layout/sum_load.gds build/layout/vi_pair.gds build/layout/weight_array.gds

build/layout/sum_load.gds: layout/sum_load.tcl layout/extblock.py
	@mkdir -p build/layout
	$(MAGIC) layout/sum_load.tcl
	$(KLAYOUT) -r layout/extblock.py -rd source=build/layout/sum_load_magic.gds -rd target=$@

doc/sum_load_layout.png: build/layout/sum_load.gds layout/plot.py
	$(KLAYOUT) -r layout/plot.py -rd source=$< -rd target=$@ -rd height=420

build/layout/vi_pair.gds: layout/vi_pair.tcl
	@mkdir -p build/layout
	$(MAGIC) layout/vi_pair.tcl

doc/vi_pair_layout.png: build/layout/vi_pair.gds layout/plot.py
	$(KLAYOUT) -r layout/plot.py -rd source=$< -rd target=$@

build/layout/weight_array.gds: layout/weight_array.tcl
	@mkdir -p build/layout
	$(MAGIC) layout/weight_array.tcl

doc/weight_array_layout.png: build/layout/weight_array.gds layout/plot.py
	$(KLAYOUT) -r layout/plot.py -rd source=$< -rd target=$@ -rd width=640 -rd height=600

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

rtl: build/rtl/trim_search.vvp build/rtl/trim_ctrl4.vvp

# trim_logic co-simulates the search alone and draws the weight override in
# kit cells
build/rtl/trim_search.vvp: rtl/trim_search.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s trim_search -o $@ $<

build/rtl/trim_ctrl4.vvp: rtl/trim_search.sv rtl/trim_ctrl.sv rtl/trim_ctrl4.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s trim_ctrl4 -o $@ $^

build/rtl/trim_ctrl_tb.vvp: rtl/trim_search.sv rtl/trim_ctrl.sv rtl/trim_ctrl4.sv rtl/trim_ctrl_tb.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

logic: build/rtl/trim_ctrl_tb.vvp
	vvp -n $<

flow:
	$(PYTHON) flow/run.py

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

main: all
	signoff sim $(CONFIG) function --corner tt

bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# outside CI: four taps on one node, and each block's shortest bench at the
# crossings of the process, supply and temperature ranges
four_taps: all
	signoff sim $(CONFIG) four_tap --corner tt,ss_cold,ff_hot --samples 0 --out build/signoff/four_taps

four_tap_trim: all
	signoff sim $(CONFIG) four_tap_trim --corner tt --samples 0 --out build/signoff/four_tap_trim

crossings: all
	signoff sim signoff/crossings/gustapweight.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
	  --samples 0 --out build/signoff/crossings

# outside CI: the core rows with the input common mode 20 mV off VCM and
# IBIAS 10 % off, alone and combined, at every corner. A row that fails is
# marked in the table, which fails only where a run gave no figure.
operating_conditions: all
	-signoff sim $(CONFIG) fullscale inl linearity --corner $(CORNERS) --samples 0 -j $(JOBS) \
	  --at cm_offset=-0.02,0,0.02 --at ibias_scale=0.9,1,1.1 --out build/signoff/operating_conditions
	$(PYTHON) scripts/operating_window.py build/signoff/operating_conditions/spec/values.csv $(CORNERS)

# outside CI: the edges where full_scale still holds at every corner with
# the other setting at its worst, five bisection steps each
operating_edges: all
	$(PYTHON) scripts/operating_edge.py full_scale cm_offset 0 0.02 --at ibias_scale=0.9 --corners $(CORNERS) \
	  -j $(JOBS) --out build/signoff/operating_edges/cm_offset
	$(PYTHON) scripts/operating_edge.py full_scale ibias_scale 1 0.9 --at cm_offset=0.02 --corners $(CORNERS) \
	  -j $(JOBS) --out build/signoff/operating_edges/ibias_scale

# outside CI: settling after a weight change and the output change for a
# supply step, at every corner
dynamics: all
	signoff sim $(CONFIG) settling supply --corner $(CORNERS) --samples 0 -j $(JOBS) --out build/signoff/dynamics

# outside CI: weight INL at every input level and both signs, from the model
# built at each corner
model_inl: all
	signoff sim $(CONFIG) model --corner $(CORNERS) --samples 0 -j $(JOBS) --out build/signoff/model_inl
	@mkdir -p build/model
	for corner in $$(echo $(CORNERS) | tr , ' '); do \
	  $(PYTHON) -m model inl build/signoff/model_inl/spec/model/$$corner/model_parameters.json \
	    > build/model/inl_$$corner.txt || exit 1; \
	  tail -n 1 build/model/inl_$$corner.txt; \
	done

# outside CI: the transfer surface at each corner, from the model
model_surface: model_inl
	for corner in $$(echo $(CORNERS) | tr , ' '); do \
	  $(PYTHON) -m model surface build/signoff/model_inl/spec/model/$$corner/model_parameters.json \
	    > build/model/surface_$$corner.txt || exit 1; \
	  tail -n 1 build/model/surface_$$corner.txt; \
	done

# outside CI: mismatch statistics of the blocks alone at tt, each with the
# kit's mismatch on that block only, and the trimmed weight INL over 1,000
# draws from them with the model of each corner
STATISTICS := build/signoff/statistics

build/model/statistics.json: $(NETLISTS) build/layout/vi_pair.gds build/layout/sum_load.gds \
                             build/layout/weight_array.gds benches/vi_pair.sp benches/load.sp \
                             benches/weight_array.sp benches/trim_dac_block.sp
	signoff sim signoff/vi_pair.toml vi_pair --corner tt --samples 40 -j $(JOBS) --out $(STATISTICS)/vi_pair
	signoff sim signoff/sum_load.toml load --corner tt --samples 40 -j $(JOBS) --out $(STATISTICS)/sum_load
	signoff sim signoff/weight_array.toml unit_weights --corner tt --samples 40 -j $(JOBS) --out $(STATISTICS)/weight_array
	signoff sim $(CONFIG) trim_dac_block --corner tt --samples 40 -j $(JOBS) --out $(STATISTICS)/trim_dac
	@mkdir -p build/model
	$(PYTHON) -m model statistics $(STATISTICS)/vi_pair $(STATISTICS)/sum_load $(STATISTICS)/weight_array \
	  $(STATISTICS)/trim_dac > $@.part && mv $@.part $@

model_draws: model_inl build/model/statistics.json
	for corner in $$(echo $(CORNERS) | tr , ' '); do \
	  $(PYTHON) -m model draws build/signoff/model_inl/spec/model/$$corner/model_parameters.json \
	    build/model/statistics.json > build/model/draws_$$corner.txt || exit 1; \
	  echo "$$corner: $$(tail -n 1 build/model/draws_$$corner.txt)"; \
	done

# outside CI: compression of four taps on one node, the model built at tt
# beside the four_tap bench
model_four_taps: all
	signoff sim $(CONFIG) model four_tap --corner tt --samples 0 -j 2 --out build/signoff/model_four_taps
	$(PYTHON) -m model four_taps build/signoff/model_four_taps/spec/model/tt/model_parameters.json \
	  build/signoff/model_four_taps/spec/four_tap/tt

# outside CI: the equalized and unequalized eyes of the eye bench
eye_plot: all
	signoff sim $(CONFIG) eye --corner tt --samples 0 --out build/signoff/eye
	$(PYTHON) doc/eye.py build/signoff/eye/spec/eye/tt/eye_data.json

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: all logic
	$(PYTHON) -m pytest -q tests
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config -j $$(nproc) || exit 1; \
	  $(PYTHON) scripts/run_minutes.py build/signoff/$$(basename $$config .toml) || exit 1; \
	done

curves:
	$(PYTHON) doc/curves.py build/signoff/gustapweight/spec

clean:
	rm -rf build
