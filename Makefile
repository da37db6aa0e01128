# nevbuf build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

PYTHON ?= python3
YOSYS ?= yosys

KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: all seq layout nets test pytest signoff crossings outside-ci plots clean

all: seq layout

# sequencer
seq: build/nevbuf_seq.spice

build/nevbuf_seq.json: rtl/nevbuf_seq.sv flow/synth_seq.tcl $(KIT_LIB)
	mkdir -p build
	TMPDIR=/tmp TERM=xterm $(YOSYS) -q -l build/synth_seq.log -c flow/synth_seq.tcl

build/nevbuf_seq.spice: build/nevbuf_seq.json flow/seq_spice.py $(KIT_SPICE)
	$(PYTHON) flow/seq_spice.py build/nevbuf_seq.json $@ --kit $(KIT_SPICE)

# layouts of the drawn leaves, each drawn in batch Magic from the kit's device generators in a
# folder of its own, so that the generators' subcells of one cell never overwrite another's
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LEAVES := nevbuf_bias nevbuf_core nevbuf_pdsw

layout: $(LEAVES:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/geometry.tcl
	rm -rf build/layout/$* && mkdir -p build/layout/$*
	rm -f $@
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl </dev/null > magic.log 2>&1 \
	  || { tail -n 20 magic.log; exit 1; }
	test -s build/layout/$*/$*.gds
	cp build/layout/$*/$*.gds $@

# wiring capacitance of nodes A, B, the mirror node, the mirror cascodes' sources and the switched unit's plate, from the core's extraction,
# and of the bias lines in each drawn leaf
nets: layout
	signoff extract signoff/nevbuf_core.toml nevbuf_core
	signoff extract signoff/nevbuf_bias.toml nevbuf_bias
	signoff extract signoff/nevbuf_pdsw.toml nevbuf_pdsw
	$(PYTHON) layout/net_caps.py

# tests and sign-off
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# half as many jobs again as cores: each planted fault gets an equal share of the jobs, and the
# power-down fault's three supply runs, the longest of them, then run at once
SIGNOFF_JOBS ?= $(shell echo $$(( $$(nproc) * 3 / 2 )))

test: pytest nets signoff

pytest:
	$(PYTHON) -m pytest -v

signoff: all
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/" >&2; exit 1; }
	@test -f signoff/pending || { echo "signoff/pending is missing" >&2; exit 1; }
	@echo "open items in signoff/pending:"
	@sed -e '/^[[:space:]]*#/d' -e '/^[[:space:]]*$$/d' signoff/pending
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config -j $(SIGNOFF_JOBS)"; \
	  signoff run $$config -j $(SIGNOFF_JOBS) || status=1; \
	done; exit $$status

# block benches at the crossings of the ranges, outside CI; the record goes to build/crossings.log.
# benches/crossings.toml adds the passive corners against the opposite transistor corner. The status
# follows signoff sim; the figures that a deck echoes into its run.log are copied too, and the settle
# and startup decks echo none, as their figures come from their post scripts.
CROSSING_BENCHES := stage1_op startup loopgain settle pdsw seq_cells
# stage1_op reads device parameters, which the extracted core renumbers, so it runs on the schematic
CROSSING_SCHEMATIC := stage1_op
CROSSINGS := ss_cold:temp=85 ff_hot:vdd=1.62 ff_hot:temp=-40 ss_cold_rc_low ff_hot_rc_high

crossings: all
	@rm -f build/crossings.log
	@status=0; for bench in $(CROSSING_BENCHES); do \
	  for crossing in $(CROSSINGS); do \
	    corner=$${crossing%%:*}; at=; \
	    case $$crossing in *:*) at="--at $${crossing#*:}";; esac; \
	    case " $(CROSSING_SCHEMATIC) " in *" $$bench "*) at="$$at --schematic";; esac; \
	    echo "signoff sim $$bench --corner $$corner $$at" | tee -a build/crossings.log; \
	    signoff sim benches/crossings.toml $$bench --corner $$corner $$at >> build/crossings.log 2>&1 || status=1; \
	    cat build/signoff/crossings.sim.$$bench/spec/$$bench/*/run.log \
	      | grep -E '^[a-z][a-z0-9_]* = ' >> build/crossings.log || true; \
	    tail -n 3 build/crossings.log; \
	  done; \
	done; exit $$status

# the project's own rows that run outside CI (benches/outside_ci.toml): range 1's settling over 40
# mismatch seeds at ss_cold, with range 0's seeds beside them, and the supply steps at every corner;
# the record goes to build/outside_ci.log
outside-ci: all
	@rm -f build/outside_ci.log
	@status=0; \
	  signoff sim benches/outside_ci.toml settle --corner ss_cold --samples 40 >> build/outside_ci.log 2>&1 || status=1; \
	  signoff sim benches/outside_ci.toml droop >> build/outside_ci.log 2>&1 || status=1; \
	  grep -E '^row ' build/outside_ci.log; \
	  if grep -E '^row ' build/outside_ci.log | grep -qvE '^row [a-z0-9_]+, met'; then status=1; fi; exit $$status

# datasheet curves from runs of the sign-off command, outside CI; the PNG files are committed
plots: all
	$(PYTHON) doc/plot_curves.py

clean:
	rm -rf build
