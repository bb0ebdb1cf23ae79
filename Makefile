# nagtick: build, simulate and sign off. `make test` is what CI runs (.ci/run).
SHELL := /bin/bash
PYTHON ?= python3
CFG := signoff/nagtick.toml
SEQ_NET := build/seq/nagtick_seq.sp build/seq/nagtick_seq.v

.PHONY: all seq budget tables sim plots startup-sims test pytest signoff pending seq-quick clean

all: seq

# the sequencer's gate netlist and its transistor-level subcircuit (generated, never committed)
$(SEQ_NET) &: rtl/nagtick_seq.sv flow/synth.tcl flow/seq_spice.py
	TMPDIR=/tmp yosys -q -c flow/synth.tcl

seq: $(SEQ_NET)

# the error budget (the specification's first deliverable)
budget:
	$(PYTHON) model/budget.py

# regenerate the benches' crystal start state (committed, with its generator)
bench/xtal_start.inc: model/budget.py
	$(PYTHON) model/budget.py --ic bench/xtal_start.inc > /dev/null

# gm/ID tables and their plot, from ngspice at the typical corner
tables:
	signoff sim $(CFG) gmid --corner tt
	$(PYTHON) bench/gmid_plot.py --dir build/signoff/nagtick.sim.gmid/spec/gmid/tt --png docs/gmid.png

# the whole circuit on transistors at the typical corner, with its figures
sim: $(SEQ_NET)
	signoff sim $(CFG) whole --corner tt

# the start-up amplifier's benches at the three corners (on: startup, off: startup_off)
startup-sims:
	for c in tt slow fast; do \
	  signoff sim $(CFG) startup --corner $$c && signoff sim $(CFG) startup_off --corner $$c || exit 1; \
	done

# docs/whole_tt.png from the last `signoff run` (make test) at the typical corner
plots:
	$(PYTHON) bench/plot_whole.py build/signoff/nagtick/spec/whole/tt/whole.dat docs/whole_tt.png \
	  "whole circuit, schematic, tt: 100 mV start, 65 periods (signoff run, whole bench)"

# the sequencer's quick RTL look in Icarus (not the specification's bench, which is pending)
seq-quick:
	mkdir -p build/seq
	iverilog -g2012 -o build/seq/tb_seq_quick rtl/tb_seq_quick.sv rtl/nagtick_seq.sv \
	  $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v \
	  $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v 2> build/seq/tb_seq_quick.iverilog.log
	vvp -n build/seq/tb_seq_quick | tee build/seq/tb_seq_quick.log
	grep -q '^quick_errors = 0$$' build/seq/tb_seq_quick.log

pytest: $(SEQ_NET)
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole; its last line is the verdict. Each run's CPU time (bash's
# time: signoff and its ngspice runs) and the elapsed time of every ngspice run follow it.
signoff: $(SEQ_NET)
	@for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  n=$$(basename $$c .toml); \
	  echo "== signoff run $$c"; rc=0; time signoff run $$c || rc=$$?; \
	  echo "== elapsed time of each ngspice run of $$c"; $(PYTHON) bench/run_times.py build/signoff/$$n/spec || exit 1; \
	  [ $$rc = 0 ] || exit $$rc; \
	done

pending:
	@echo "== signoff/pending (open items, each with its reason)"; cat signoff/pending

test: pytest seq-quick signoff pending

clean:
	rm -rf build
