# HAGMIX: benches, tests and the sign-off run

VENV ?= build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)
CORNER ?= tt

.PHONY: all venv test signoff mixer char clean

all: venv

$(PYTHON): requirements.txt
	python3 -c 'import ensurepip' 2>/dev/null || (apt-get update -qq && apt-get install -y -qq python3-venv)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $(PYTHON)

venv: $(PYTHON)

test: venv
	$(PYTHON) -m pytest -q tests
	signoff run signoff/hagmix.toml

mixer: venv
	signoff sim signoff/hagmix.toml mixer --corner $(CORNER)

char: venv
	$(PYTHON) char/npn13g2_table.py

clean:
	rm -rf build
