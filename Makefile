PYTHON := build/venv/bin/python
CONFIG := signoff/fosgami.toml
BENCHES := wake startup pd supply line pd_toggle headroom loop trim
CORNERS := tt ss_cold ff_hot
SAMPLES := 300
JOBS := 8
DRAW := 1

.PHONY: venv test typical signoff codes montecarlo

venv: $(PYTHON)

$(PYTHON): requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet -r requirements.txt
	touch $(PYTHON)

test: venv
	$(PYTHON) -m pytest -q tests

typical: venv
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

signoff: venv
	signoff run $(CONFIG)

codes: venv
	@for corner in $(CORNERS); do $(PYTHON) -m fosgami.codes --corner $$corner || exit 1; done

montecarlo: venv
	$(PYTHON) -m fosgami.montecarlo --samples $(SAMPLES) --jobs $(JOBS) --draw $(DRAW)
