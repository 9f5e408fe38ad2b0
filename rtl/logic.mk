# Logic builds, included by the top Makefile and run from the project root

LOGIC_RTL   := rtl/weavelock_logic.sv rtl/weavelock_cosim.sv
LOGIC_BUILD := build/logic

.PHONY: cosim reset-test

cosim: $(LOGIC_BUILD)/weavelock_cosim.so

# vlnggen names the library after the first .v argument, so a stub that includes the sources sets
# the name. The compiler flags of the environment and of a parent make are cleared so that nothing
# such as -march=native reaches the build, and the log is checked for it afterwards. The library is
# renamed into place so that a simulation still holding the old one keeps running.
$(LOGIC_BUILD)/weavelock_cosim.so: $(LOGIC_RTL) rtl/logic.mk
	rm -rf $(LOGIC_BUILD)/cosim
	mkdir -p $(LOGIC_BUILD)/cosim
	printf '`include "weavelock_logic.sv"\n`include "weavelock_cosim.sv"\n' > $(LOGIC_BUILD)/cosim/weavelock_cosim.v
	cd $(LOGIC_BUILD)/cosim && env -u CFLAGS -u CXXFLAGS -u CPPFLAGS -u LDFLAGS -u OPT -u OPT_FAST \
	    -u OPT_SLOW -u OPT_GLOBAL MAKEFLAGS= MFLAGS= \
	    ngspice vlnggen -- --top-module weavelock_cosim -I$(CURDIR)/rtl weavelock_cosim.v \
	    < /dev/null > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@if grep -q -e '%Error' -e 'march=native' $(LOGIC_BUILD)/cosim/vlnggen.log || \
	    ! test -f $(LOGIC_BUILD)/cosim/weavelock_cosim.so; then \
	    cat $(LOGIC_BUILD)/cosim/vlnggen.log; echo "cosim build failed"; exit 1; fi
	cp $(LOGIC_BUILD)/cosim/weavelock_cosim.so $@.new
	mv -f $@.new $@

# Icarus reset test: prints reset_unknown_outputs = N, fails only when it cannot run
reset-test: $(LOGIC_BUILD)/reset_test.vvp
	vvp -n $< > $(LOGIC_BUILD)/reset_test.log 2>&1 || { cat $(LOGIC_BUILD)/reset_test.log; exit 1; }
	@cat $(LOGIC_BUILD)/reset_test.log
	@grep -q '^reset_unknown_outputs = [0-9][0-9]*$$' $(LOGIC_BUILD)/reset_test.log || \
	    { echo "reset test printed no result"; exit 1; }

$(LOGIC_BUILD)/reset_test.vvp: tb/reset_test.sv rtl/weavelock_logic.sv
	mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -Wall -o $@ tb/reset_test.sv rtl/weavelock_logic.sv
