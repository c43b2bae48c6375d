PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
KITS := sg13g2
BUILD := build

.PHONY: all views test signoff study divider-study characterise sizing proofs wiring clean

all: views

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

views: $(VENV)/.installed
	for kit in $(KITS); do $(PY) -m tiaro build designs/$$kit.toml $(BUILD)/$$kit || exit 1; done

test: $(VENV)/.installed
	$(PY) -m pytest -q tests

signoff: views
	for kit in $(KITS); do signoff run signoff/mixer_$$kit.toml || exit 1; done

characterise: $(VENV)/.installed
	$(PY) -m tiaro.characterise sg13g2 sky130

sizing: $(VENV)/.installed
	$(PY) -m tiaro.size sg13g2

wiring: $(VENV)/.installed
	$(PY) -m tiaro.parasitics build/signoff/mixer_sg13g2/netlists/tiaro_mixer_core.spice \
		--summary designs/sg13g2_lo_wiring.toml

proofs: $(VENV)/.installed
	$(PY) -m tiaro.proofs write
	$(PY) -m tiaro.proofs run

study: $(VENV)/.installed
	$(PY) -m tiaro.studies.baseband_load

divider-study: views
	$(PY) -m tiaro.studies.divider

clean:
	rm -rf $(BUILD)
