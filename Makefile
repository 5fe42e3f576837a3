RTL = rtl/tuning_ctrl.sv rtl/tuning_ctrl_cosim.sv
COSIM_DIR = build/cosim
COSIM_LIB = $(COSIM_DIR)/tuning_ctrl_cosim.so

CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cosim benches typical unit test clean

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
	tclsh benches/loop.tcl benches/loop.sp 1 10
	tclsh benches/startup.tcl benches/startup.sp

# the filter tuning itself at typical, then its response
typical: cosim
	signoff sim signoff/if_filter.toml tuned --corner tt --samples 0
	signoff sim signoff/if_filter.toml whole --corner tt --samples 0

# measurement scripts
unit:
	tclsh tests/response.test
	tclsh tests/settle.test

test: cosim unit
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf $(COSIM_DIR)
