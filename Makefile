# ucharge-macro. `make all` builds and signs off the library and writes the reports;
# `make test` runs the test suite by stages. Both set up the Python venv first.
VENV   := .venv
PY     := PYTHONPATH=$(CURDIR) $(VENV)/bin/python
BUILD  := build

.PHONY: all test venv cells signoff views sim block energy report clean

all: venv cells signoff sim views block energy report

venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

cells: venv
	$(PY) -m ucharge.cells.library $(BUILD)/cells

signoff: venv
	$(PY) -m ucharge.signoff.run $(BUILD)/signoff
	$(PY) -m ucharge.signoff.relaxed
	$(PY) -m ucharge.signoff.xor
	$(PY) -m ucharge.signoff.contacts

sim: venv
	$(PY) -m ucharge.sim.chain --extracted

views: venv
	$(PY) -m ucharge.views.lef --check
	$(PY) -m ucharge.views.characterize --out $(BUILD)/views/lib --check
	$(PY) -m ucharge.sim.independent
	$(PY) -m ucharge.views.picture $(BUILD)/pictures

block: venv
	$(PY) -m ucharge.flow.block

energy: venv
	$(PY) -m ucharge.sim.energy_bench
	$(PY) -m ucharge.sim.energy_check

report: venv
	$(PY) -m ucharge.report

test: venv
	$(PY) -m ucharge.stages

clean:
	rm -rf $(BUILD)
