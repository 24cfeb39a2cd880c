# virga-synth

SHELL := bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: check lock test cosim layout flow crossings signoff pending plots tables clean

# Run every test and every sign-off configuration
check: test cosim pending signoff

# Run the closed loop at the typical corner and print its figures; the loop
# bench simulates the drawn DTC, so the layout is built first
lock: cosim layout
	signoff sim signoff/virga.toml loop --corner typ

# Test the project's own measurement code and the model
test:
	tclsh tests/run.tcl
	python3 -m unittest discover -s tests/model -t . -v

# Build the Icarus model of the fb-domain logic for d_cosim
cosim:
	tclsh benches/lib/logic.tcl build

# Print the open items before the verdict
pending:
	@echo "Open items (signoff/pending):"
	@grep -vE '^\s*(#|$$)' signoff/pending

# Draw the DTC in batch Magic; the GDS stays in build/
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/dtc.gds

build/layout/dtc.gds: layout/dtc.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/dtc.tcl < /dev/null > magic.log 2>&1
	@if grep -q "^Error" build/layout/magic.log || [ ! -s build/layout/dtc.gds ]; then \
	    cat build/layout/magic.log; echo "layout: Magic failed"; rm -f build/layout/dtc.gds; exit 1; fi

# Place and route the logic with the OpenROAD flow into build/flow (the flow bench of
# signoff runs the same script afresh)
flow:
	NUM_CORES=2 tclsh flow/run.tcl

# Run each block's shortest bench once at the crossing corners and write doc/crossings.rst
# (outside CI; "tclsh benches/crossings.tcl report" rewrites the page from build/crossings)
crossings: cosim layout
	tclsh benches/crossings.tcl run

signoff: cosim layout
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# Draw the plots from the benches' run folders of the last sign-off run in build/
RUN := build/signoff/virga/spec
plots:
	tclsh doc/plots/tuning_plot.tcl doc/plots/tuning.png typ=$(RUN)/vco/typ slow=$(RUN)/vco/slow fast=$(RUN)/vco/fast
	tclsh doc/plots/noise_plot.tcl $(RUN)/model/typ doc/plots/phase_noise.png
	tclsh doc/plots/lock_plot.tcl $(RUN)/loop/typ doc/plots/lock_transient.png
	$(PYTHON_EXE) doc/plots/layout_plot.py build/layout/dtc.gds doc/plots/dtc_layout.png

# Write the README and datasheet results tables from the last sign-off run in build/
tables:
	tclsh doc/tables.tcl build/signoff/virga $$(git rev-parse --short HEAD)

clean:
	rm -rf build
