RTL = rtl/tuning_ctrl.sv rtl/tuning_ctrl_cosim.sv
COSIM_DIR = build/cosim
COSIM_LIB = $(COSIM_DIR)/tuning_ctrl_cosim.so

.PHONY: all cosim clean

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

clean:
	rm -rf $(COSIM_DIR)
