# ============================================================================================
# Makefile: angletick set-up, netlists, tests and sign-off
# ============================================================================================
CELLS := pfd cal_mux tdc_coarse tdc_sel tdc_vernier dco_ring dco_dac div23 outbuf
PY ?= python3
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set lvs_netlist 1'

RTL := rtl/tdc_decode.sv rtl/loop_filter.sv rtl/loop_core.sv

.PHONY: setup python netlist cosim cosim-demo synth-check test unit signoff lock-plot clean
setup: python netlist cosim

# the project's package and every package its tests and benches import
python:
	$(PY) -m pip install -q --disable-pip-version-check -e '.[test]'

# The loop's logic for ngspice's d_cosim (Icarus); the loop bench compiles its own copy a corner.
cosim: build/cosim/loop_cosim.vvp
build/cosim/loop_cosim.vvp: $(RTL) benches/cosim/loop_cosim.sv
	@mkdir -p build/cosim
	iverilog -g2012 -s loop_cosim -o $@ $(RTL) benches/cosim/loop_cosim.sv

# The d_cosim demonstration at tt, ss and ff (about 2.5 min): a TDC reading moves the code a cycle later.
cosim-demo: cosim
	$(PY) benches/cosim/run_demo.py

synth-check:
	yosys -q -p 'read_slang $(RTL); synth -top loop_core'

netlist: $(CELLS:%=build/netlist/%.spice)

# xschem can exit 0 with a cut or empty netlist: the file must hold the cell's .subckt and its .ends.
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym xschem/*/*.sym)
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist $< > build/netlist/$*.log 2>&1 || (cat build/netlist/$*.log; exit 1)
	@grep -qi '^\.subckt $* ' $@ && grep -qi '^\.ends' $@ || (echo "netlist of $* is incomplete"; cat build/netlist/$*.log; exit 1)

unit:
	$(PY) -m pytest -q tests

# a few runs more than cores: signoff starts the deck benches first, and the loop bench, the long
# pole, would otherwise wait for a free slot behind the tdc bench's six runs
SIGNOFF_JOBS ?= $(shell echo $$(( $$(nproc) + 4 )))
signoff: netlist
	signoff run -j $(SIGNOFF_JOBS) signoff/pll.toml

test: unit signoff

# run (a)'s lock transient from the last `signoff run` at tt
LOCK_RUN ?= build/signoff/pll/spec/loop/tt/a/a_cycles.txt
lock-plot:
	$(PY) -m pip install -q --disable-pip-version-check -e '.[plot]'
	$(PY) benches/plot_loop.py $(LOCK_RUN) doc/img/loop_a_lock.png "$(LOCK_CAPTION)"

clean:
	rm -rf build
