# boost_ctl: the converter, its benches and its sign-off

PYTHON ?= python3
BENCH ?= boost
CORNER ?= tt
SIM_DIR = build/signoff/boost.sim

.PHONY: boost test sim rtl model curves flow-png unit signoff layout core-png crossings sag clean

# the converter at typical: eta, I_P, each cycle's T_ON, and a plot of i_L and the phases
boost:
	signoff sim signoff/boost.toml boost --corner tt
	$(PYTHON) benches/plot_boost.py $(SIM_DIR).boost/spec/boost/tt_vi_0.2/waves.txt build/boost_tt.png

# what CI runs: unit tests of the project's own code, then every configuration through signoff
test: unit rtl layout signoff

unit:
	$(PYTHON) -m pytest -q tests

# the open items first, so that signoff's verdict is the last line
signoff:
	@echo "--- signoff/pending"; cat signoff/pending
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=$$?; \
	done; exit $$status

# one bench at one corner while designing
sim:
	signoff sim signoff/boost.toml $(BENCH) --corner $(CORNER)

# each block's shortest bench at the crossed corners, outside CI: zero_detect at the ends of the
# V_I range, the others as their rows run them (two mismatch samples where a row has samples);
# logs and figures in build/crossings
comma = ,
CROSSINGS = ss_hot_low ff_hot_low ff_cold_high sf_cold_low fs_cold_low ss_cold_bcs ff_hot_wcs
CROSSING_CORNERS = $(subst $(eval) ,$(comma),$(strip $(CROSSINGS)))

crossings: layout
	signoff sim signoff/crossings/crossings.toml zero_detect --corner $(CROSSING_CORNERS) \
	  --at vi=0.05,0.3 --at code=32 --out build/crossings/converter
	signoff sim signoff/crossings/crossings.toml bias_start on_time vi_loop cmp_loop ls_offset zd_offset cls_steps \
	  --corner $(CROSSING_CORNERS) --samples 2 --out build/crossings/blocks

# the long sag outside CI: V_O from 1.2 to 0.5 V and back with CLK running, at typical; its
# results are recorded in the Review status
sag: layout
	signoff sim signoff/boost.toml sag --corner tt --out build/sag

rtl: build/rtl/trim_ctl.vvp

build/rtl/trim_ctl.vvp: rtl/trim_ctl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# the cycle model in Verilator, for use outside the benches (the model bench builds its own copy)
model: build/model/run_model

build/model/run_model: model/boost_cycle.sv model/run_model.sv
	verilator --binary --top-module run_model -Mdir build/model/obj -o ../run_model $^

# the model's sweep at the three corners, and the datasheet's curves with the transistor points of
# the last whole signoff run (make signoff first)
curves: layout
	signoff sim signoff/boost.toml model --corner tt,ss_cold,ff_hot --out build/curves
	$(PYTHON) doc/curves.py build/curves build/signoff/boost/spec/values.csv doc

# the routed trim logic's picture in doc/, from a run of the flow bench of its own
flow-png:
	$(PYTHON) benches/flow.py
	klayout -zz -r flow/layout_png.py -rd gds=build/flow/run/results/ihp-sg13g2/trim_ctl/base/6_final.gds \
	  -rd lyp=$(FLOW_HOME)/platforms/ihp-sg13g2/sg13g2.lyp -rd png=doc/trim_ctl_layout.png

# drawn cells: one KLayout script each, GDS into build/gds
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUTS = $(patsubst layout/%.py,build/gds/%.gds,$(filter-out layout/_%.py,$(wildcard layout/*.py)))

layout: $(LAYOUTS)

build/gds/%.gds: layout/%.py
	mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r $< -rd out=$@

# the picture of the drawn timer core in doc/
core-png: layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r doc/layout_png.py -rd lyp=$(KLAYOUT_PATH)/tech/sg13g2.lyp

clean:
	rm -rf build
