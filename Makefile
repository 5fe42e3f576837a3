RTL = rtl/tuning_ctrl.sv rtl/tuning_ctrl_cosim.sv
COSIM_DIR = build/cosim
COSIM_LIB = $(COSIM_DIR)/tuning_ctrl_cosim.so

CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cosim benches typical plots results unit test layout extract layout-plot crossings model-records clean

all: cosim

# controller for d_cosim
# vlnggen names the library after a .v source and writes a bare .so for
# .sv sources, so the result is renamed here.
cosim: $(COSIM_LIB)

$(COSIM_LIB): $(RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module tuning_ctrl_cosim \
		$(addprefix ../../,$(RTL)) < /dev/null
	mv $(COSIM_DIR)/.so $@

# generated benches, committed with their generators
benches:
	tclsh benches/loop.tcl benches 10
	tclsh benches/startup.tcl benches/startup.sp benches/startup_slow.sp

# the filter tuning itself at typical, then its response
typical: cosim extract
	signoff sim signoff/if_filter.toml tuned --corner tt --samples 0
	signoff sim signoff/if_filter.toml whole --corner tt --samples 0

# datasheet curves from the tuned bench at tt
TUNED_RUN = build/signoff/if_filter.sim.tuned/spec/tuned/tt

plots: cosim extract
	signoff sim signoff/if_filter.toml tuned --corner tt --samples 0
	gnuplot -e "run='$(TUNED_RUN)'" doc/response.gp

# results table of the last signoff run, into README.md and the datasheet
# RUN names that run, for example make results RUN="CI on commit abc1234"
results:
	test -n "$(RUN)" || { echo "results: give RUN=\"name of the run\"" >&2; exit 1; }
	tclsh doc/results.tcl "$(RUN)"

# drawn biquad_high and its unit cell, into build/layout
# Magic returns 0 when the script cannot be parsed, so the old files are
# removed first and the new ones must exist afterwards.
LAYOUT_GDS = build/layout/capunit.gds build/layout/biquad_high.gds

layout:
	@test -d "$$PDK_ROOT/sky130A" || { echo "layout: no sky130A kit under PDK_ROOT ('$$PDK_ROOT')" >&2; exit 1; }
	mkdir -p build/layout
	rm -f $(LAYOUT_GDS)
	cd build/layout && magic -dnull -noconsole \
		-rcfile $$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
		../../layout/biquad_high.tcl < /dev/null
	@for gds in $(LAYOUT_GDS); do test -s $$gds || { echo "layout: $$gds was not written" >&2; exit 1; }; done

# extracted biquad_high with the fingers of each transistor merged, which
# both configurations simulate in place of Magic's own netlist
extract: layout
	signoff extract -D merged= signoff/biquad_high.toml biquad_high
	tclsh layout/merge.tcl build/extracted/biquad_high.spice build/extracted/biquad_high_merged.spice

# picture of the drawn block for the datasheet
LYP = $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

layout-plot: layout
	klayout -zz -r doc/layout_png.py -rd gds=build/layout/biquad_high.gds \
		-rd png=doc/biquad_high_layout.png -rd lyp=$(LYP)

# crossings of the specified ranges, once outside CI, written to build/crossings
CROSSINGS = ss_cold_rc_low,ss_cold_r_low_c_high,ss_hot_r_low_c_high,ss_high_supply_cold,ss_high_supply_hot,ff_low_supply_hot,ff_low_supply_hot_rc_high,ff_cold_r_high_c_low,tt_r_high_c_low,tt_r_low_c_high

crossings: cosim extract
	signoff sim signoff/crossed/crossed.toml loop startup window array tuned \
		--corner $(CROSSINGS) --samples 0 --out build/crossings

# records of the real-number model, too long for CI, into doc/
# The parameters come from the model bench's own block runs at tt.
MODEL_RUN = build/model/tt

model-records: cosim extract
	signoff sim signoff/if_filter.toml model --corner tt --samples 0 --out $(MODEL_RUN)
	tclsh model/records.tcl $(MODEL_RUN)/spec/model/tt/model_parameters.sv build/model/records doc

# measurement scripts
unit:
	tclsh tests/response.test
	tclsh tests/settle.test
	tclsh tests/tuned.test
	tclsh tests/section.test
	tclsh tests/stability.test
	tclsh tests/merge.test
	tclsh tests/loop.test
	tclsh tests/loop_run.test
	tclsh tests/startup.test
	tclsh tests/logic.test
	tclsh tests/flow.test
	tclsh tests/model.test

# the drawn block's configuration runs beside the filter's, on two cores
test: cosim extract unit
	test "$(CONFIGS)" = "signoff/biquad_high.toml signoff/if_filter.toml"
	signoff run -j 2 signoff/biquad_high.toml > build/biquad_high.run.log 2>&1 & drawn=$$!; \
	signoff run signoff/if_filter.toml; filter=$$?; \
	wait $$drawn; status=$$?; \
	cat build/biquad_high.run.log; \
	test $$filter -eq 0 && test $$status -eq 0

clean:
	rm -rf $(COSIM_DIR)
