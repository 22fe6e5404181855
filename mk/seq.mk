# Sequencer netlist

SEQ_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

build/seq/tavio_seq.spice: rtl/tavio_seq.sv scripts/synth_seq.ys scripts/seq_netlist.py
	@mkdir -p build/seq
	ln -sf $(SEQ_LIBERTY) build/seq/sky130_fd_sc_hd.lib
	TMPDIR=/tmp yosys -q -l build/seq/synth.log scripts/synth_seq.ys
	python3 scripts/seq_netlist.py --cells $(SEQ_CELLS) build/seq/tavio_seq.v $@

# RTL for co-simulation in the packet bench
# List the wrapper first, so that its timescale carries into rtl/tavio_seq.sv. ngspice steps Icarus
# in that unit, which is 1 s by default.
build/seq/tavio_seq_cosim.vvp: benches/tavio_seq_cosim.sv rtl/tavio_seq.sv
	@mkdir -p build/seq
	iverilog -g2012 -Wall -Wno-timescale -s tavio_seq_cosim -o $@ benches/tavio_seq_cosim.sv rtl/tavio_seq.sv
