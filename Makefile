PYTHON := build/venv/bin/python
CONFIG := signoff/fosgami.toml
BENCHES := wake startup pd supply line pd_toggle range_change glitch ripple gm headroom loop trim model
CORNERS := tt ss_cold ff_hot
JOBS ?= 8
SAMPLES ?= 300
DRAW ?= 1
PLOT_JOBS ?= 2
MODEL ?= doc/model_temperature.csv

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: venv test typical signoff codes crossings layout layout-plot montecarlo plots characteristics model model-temperature model-yield

venv: build/venv/installed

# a stamp of its own, because the venv's python is a link that touch would follow
build/venv/installed: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet -r requirements.txt
	touch $@

test: venv model
	$(PYTHON) -m pytest -q tests

# the mismatch rows are left out, since they are thirty trim searches of their own
typical: venv layout model
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; done

signoff: venv
	signoff run $(CONFIG)

codes: venv
	@for corner in $(CORNERS); do $(PYTHON) -m fosgami.codes --corner $$corner || exit 1; done

crossings: venv
	$(PYTHON) -m fosgami.crossings --jobs $(JOBS)

# magic exits 0 after a tcl error or a missing rcfile, so its log decides
MAGIC_ERRORS := 'Error parsing\|Using technology "minimum"\|^Error\|invalid command name\|can.t read'

layout: build/layout/fosgami_core.gds build/layout/fosgami_core_extracted.spice

build/layout/fosgami_core.gds: layout/fosgami_core.tcl layout/extblock.py | build/venv/installed
	@test -f $(MAGICRC) || { echo "no magic rcfile at $(MAGICRC)" >&2; exit 1; }
	mkdir -p build/layout
	rm -f build/layout/fosgami_core_raw.gds $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/fosgami_core.tcl > magic.log 2>&1
	@if grep -q $(MAGIC_ERRORS) build/layout/magic.log \
		|| ! test -s build/layout/fosgami_core_raw.gds; then \
		grep -m 5 'Error\|minimum\|invalid command\|can.t read' build/layout/magic.log >&2; exit 1; fi
	$(PYTHON) layout/extblock.py build/layout/fosgami_core_raw.gds $@

# magic's own extraction of the built gds, with parallel fingers merged into one device each
build/layout/fosgami_core_extracted.spice: build/layout/fosgami_core.gds layout/extract.tcl layout/merge_fingers.py cells/fosgami_core.spice
	@test -f $(MAGICRC) || { echo "no magic rcfile at $(MAGICRC)" >&2; exit 1; }
	rm -rf build/layout/extract $@
	mkdir -p build/layout/extract
	cp build/layout/fosgami_core.gds build/layout/extract/
	cd build/layout/extract && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/extract.tcl > magic.log 2>&1
	@if grep -q $(MAGIC_ERRORS) build/layout/extract/magic.log \
		|| ! test -s build/layout/extract/fosgami_core_magic.spice; then \
		grep -m 5 'Error\|minimum\|invalid command\|can.t read' build/layout/extract/magic.log >&2; exit 1; fi
	$(PYTHON) layout/merge_fingers.py build/layout/extract/fosgami_core_magic.spice cells/fosgami_core.spice $@

layout-plot: layout
	$(PYTHON) doc/layout_plot.py

model: build/model/fosgami.osdi

build/model/fosgami.osdi: model/fosgami.va
	mkdir -p build/model
	openvaf model/fosgami.va -o $@

model-temperature: venv model layout
	$(PYTHON) -m fosgami.model_temperature

model-yield: venv model
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) -m fosgami.model_yield --jobs 2

montecarlo: venv
	$(PYTHON) -m fosgami.montecarlo --samples $(SAMPLES) --jobs $(JOBS) --draw $(DRAW)

# the netlists of one signoff run: the core extracted from build/layout, the other blocks as schematics
plots: venv layout
	signoff sim $(CONFIG) wake --corner tt --out build/plots/signoff -j $(PLOT_JOBS)
	$(PYTHON) doc/plots.py --netlists build/plots/signoff/netlists --model $(MODEL) --jobs $(PLOT_JOBS)

# after a whole sign-off run of both configurations; ORIGIN names that run
characteristics: venv
	@test -n "$(ORIGIN)" || { echo "set ORIGIN to the run that made build/signoff, for instance ORIGIN='commit abc1234'" >&2; exit 1; }
	$(PYTHON) -m fosgami.characteristics --origin "$(ORIGIN)"
