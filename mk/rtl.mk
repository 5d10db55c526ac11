# Controller RTL and its d_cosim library

RTL_SOURCES := rtl/lysramp_ctrl.sv rtl/lysramp_ctrl_cosim.sv
COSIM_LIBRARY := build/rtl/lysramp_ctrl_cosim.so

rtl: $(COSIM_LIBRARY)

# vlnggen names its library after the first .v argument and writes into the
# current folder, so it runs in build/rtl on a .v stub that includes the sources.
$(COSIM_LIBRARY): $(RTL_SOURCES) mk/rtl.mk
	rm -rf build/rtl/lysramp_ctrl_cosim*
	mkdir -p build/rtl
	printf '`include "lysramp_ctrl.sv"\n`include "lysramp_ctrl_cosim.sv"\n' > build/rtl/lysramp_ctrl_cosim.v
	cd build/rtl && ngspice vlnggen -- -sv -I../../rtl --top-module lysramp_ctrl_cosim \
		lysramp_ctrl_cosim.v < /dev/null > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f $@ || { cat build/rtl/vlnggen.log; echo "vlnggen made no $@"; exit 1; }
