RTL = rtl/tuning_ctrl.sv rtl/tuning_ctrl_cosim.sv
COSIM_DIR = build/cosim
COSIM_LIB = $(COSIM_DIR)/tuning_ctrl_cosim.so

CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cosim benches typical results unit test layout extract layout-plot layout-plot-check crossings model-records clean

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

layout-plot-check:
	@tclsh doc/preflight.tcl layout-plot kit tool magic tool klayout

layout-plot: layout-plot-check .WAIT layout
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
	tclsh model/records.tcl $(MODEL_RUN)/spec/model/tt/model_parameters.sv build/model/records doc "$(SHEET_RUN)"

# datasheet runs, outside CI
# Every simulation is one signoff sim on one core, written to build/datasheet,
# so make -j2 datasheet keeps two of them running. Curves go to doc/ and
# tables to doc/tables, each naming the commit its runs were made on.
DATASHEET = build/datasheet
DATASHEET_CONFIG = signoff/datasheet/datasheet.toml
DATASHEET_CORNERS = tt slow_cold slow_hot fast_cold fast_hot
CORNER = tt
PREFLIGHT = tclsh doc/preflight.tcl
SHEET = tclsh doc/datasheet.tcl
SHEET_RUN := commit $(shell git rev-parse --short HEAD)$(shell test -z "$$(git status --porcelain)" || echo ' with uncommitted changes')
SIM = --samples 0 -j 1

TUNED_RUNS = $(DATASHEET_CORNERS:%=tuned-%)
WHOLE_RUNS = $(DATASHEET_CORNERS:%=whole-%)
ARRAY_RUNS = $(DATASHEET_CORNERS:%=array-%)
HD3_RUNS = hd3-coarse-0.4 hd3-coarse-0.6 hd3-fine-0.2 hd3-fine-0.4 hd3-fine-0.6

.PHONY: datasheet plots budget hd3 power noise datasheet-check datasheet-decks plots-check \
	$(TUNED_RUNS) $(WHOLE_RUNS) $(ARRAY_RUNS) $(HD3_RUNS)

datasheet: plots-check hd3 power budget plots .WAIT noise

datasheet-check:
	@$(PREFLIGHT) datasheet corner $(CORNER) kit tool ngspice tool signoff tool magic

datasheet-decks: datasheet-check
	tclsh doc/variant.tcl whole_fine $(DATASHEET)/whole_fine.sp
	tclsh doc/variant.tcl array_steps $(DATASHEET)/array_steps.sp

$(TUNED_RUNS): tuned-%: datasheet-check .WAIT cosim extract
	signoff sim signoff/if_filter.toml tuned --corner $* $(SIM) --out $(DATASHEET)/tuned/$*

$(WHOLE_RUNS): whole-%: datasheet-check .WAIT cosim extract
	signoff sim $(DATASHEET_CONFIG) whole_datasheet --corner $* --at wide=0 $(SIM) --out $(DATASHEET)/whole/$*

$(ARRAY_RUNS): array-%: datasheet-decks .WAIT cosim extract
	signoff sim $(DATASHEET_CONFIG) array_steps --corner $* $(SIM) --out $(DATASHEET)/array/$*

# the tone at tt at three amplitudes, with the bench's 4 ns largest step
# (whole-tt gives 0.2) and with 0.5 ns
$(filter hd3-coarse-%,$(HD3_RUNS)): hd3-coarse-%: datasheet-check .WAIT cosim extract
	signoff sim $(DATASHEET_CONFIG) whole_datasheet --corner tt --at vtone=$* --at wide=0 $(SIM) --out $(DATASHEET)/hd3/coarse_$*

$(filter hd3-fine-%,$(HD3_RUNS)): hd3-fine-%: datasheet-decks .WAIT cosim extract
	signoff sim $(DATASHEET_CONFIG) whole_fine --corner tt --at vtone=$* --at wide=0 $(SIM) --out $(DATASHEET)/hd3/fine_$*

# tuned response at every corner, and the code from reset at tt and slow_hot
plots-check:
	@$(PREFLIGHT) plots tool gnuplot

plots: plots-check .WAIT $(TUNED_RUNS)
	$(SHEET) corners "$(SHEET_RUN)"
	gnuplot -e "runs='$(DATASHEET)/tuned'" -e "run='$(SHEET_RUN)'" doc/response.gp

budget: $(TUNED_RUNS) $(ARRAY_RUNS)
	$(SHEET) budget "$(SHEET_RUN)"

hd3: whole-tt $(HD3_RUNS)
	$(SHEET) hd3 "$(SHEET_RUN)"

power: $(WHOLE_RUNS)
	$(SHEET) power "$(SHEET_RUN)"

# noise at the code of the tuned run at CORNER, for example make noise CORNER=slow_hot
noise: datasheet-check .WAIT extract
	code=$$($(SHEET) code $(CORNER)) && for wide in 0 1; do \
		signoff sim $(DATASHEET_CONFIG) noise --corner $(CORNER) --at code=$$code --at wide=$$wide \
			$(SIM) --out $(DATASHEET)/noise/$(CORNER)_wide_$$wide || exit 1; done
	$(SHEET) noise "$(SHEET_RUN)" $(CORNER)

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
	tclsh tests/preflight.test
	tclsh tests/variant.test
	tclsh tests/datasheet.test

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
