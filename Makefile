# HAGMIX: benches, tests and the sign-off run

VENV ?= build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)
CORNER ?= tt

.PHONY: all venv test signoff mixer mismatch50 crossed char clean model sweeps compression-sweeps plots wakeup

all: venv

$(PYTHON): requirements.txt
	python3 -c 'import ensurepip' 2>/dev/null || (apt-get update -qq && apt-get install -y -qq python3-venv)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $(PYTHON)

venv: $(PYTHON)

# the core's configuration first, then the macro's on every core beside the fast_hot_high one on one
# more: with all three on every core at once, three runs to a core, the fast_hot_high stress, wake-up
# and lo_port runs ran into signoff's 30-minute time-out. each log is printed whole once both have
# ended, and the target fails if any configuration did
CORES := $(shell nproc)
test: extract
	$(PYTHON) -m pytest -q tests
	@mkdir -p build/logs
	@signoff run signoff/core.toml > build/logs/core.log 2>&1; rc=$$?; \
	signoff run -j $(CORES) signoff/hagmix.toml > build/logs/hagmix.log 2>&1 & h=$$!; \
	signoff run -j 1 signoff/powerdown_hot.toml > build/logs/powerdown_hot.log 2>&1 & p=$$!; \
	wait $$h; rh=$$?; wait $$p; rp=$$?; \
	cat build/logs/core.log build/logs/hagmix.log build/logs/powerdown_hot.log; \
	echo "exit status: core $$rc, hagmix $$rh, powerdown_hot $$rp"; \
	test $$rh -eq 0 && test $$rp -eq 0 && test $$rc -eq 0

# the nominal bench only: it fails when the simulation did not run, never on a missed row,
# which is the sign-off run's to judge
mixer: extract
	@mkdir -p build
	@signoff sim signoff/hagmix.toml mixer --corner $(CORNER) --samples 0 | tee build/mixer-$(CORNER).log
	@grep -q '^mixer $(CORNER): gain_db=' build/mixer-$(CORNER).log || { echo "mixer: the bench did not run at $(CORNER)"; exit 1; }
	@grep '^row .*, missed' build/mixer-$(CORNER).log | sed 's/^row /missed: /' || true

# 50 mismatch samples of the mixer at the two corners where the balance drifts most,
# recorded in doc/mismatch50.rst (about 20 minutes on 8 cores)
mismatch50: extract
	-signoff sim signoff/hagmix.toml mixer --corner slow_hot --samples 50 --out build/mismatch50/slow_hot
	-signoff sim signoff/hagmix.toml mixer --corner fast_cold --samples 50 --out build/mismatch50/fast_cold
	$(PYTHON) -m hagmix.sampling doc/mismatch50.rst build/mismatch50/slow_hot build/mismatch50/fast_cold

# mixer, compression and vce at the four corners that cross the locked ones (benches/crossed.toml),
# nominal runs only, logs in build/crossed; about 15 minutes on 8 cores beside a sign-off run
CROSSED := fast_hot_low slow_cold_high fast_wcs_hot slow_bcs_cold
crossed: extract
	@mkdir -p build/crossed
	-for corner in $(CROSSED); do for bench in mixer compression vce; do \
		signoff sim benches/crossed.toml $$bench --corner $$corner --samples 0 --out build/crossed/$$bench-$$corner \
			> build/crossed/$$bench-$$corner.log 2>&1 & \
	done; wait; done
	@grep -h '^\(mixer\|compression\|vce\) ' build/crossed/*.log | cut -c1-400

# the behavioural model; the model bench compiles its own copy from the same source
model: build/model/hagmix.osdi

build/model/hagmix.osdi: model/hagmix.va
	@mkdir -p build/model
	openvaf model/hagmix.va -o $@

# sweeps too long for CI, on the extracted core, recorded in doc/data with the model's curves of
# the same corner, then the datasheet's plots: the RF band and the IF response at tt, then the
# compression sweeps
sweeps: extract
	-signoff sim benches/sweeps.toml rf_band --corner tt --out build/sweeps/rf_band
	-signoff sim benches/sweeps.toml if_response --corner tt --out build/sweeps/if_response
	$(PYTHON) -m hagmix.sweeps record rf_band build/sweeps/rf_band doc/data/rf_band.csv
	$(PYTHON) -m hagmix.sweeps record if_response build/sweeps/if_response doc/data/if_response.csv
	$(COMPRESSION_SWEEPS)
	$(MAKE) plots

# the compression sweep and the model bench at tt and slow_cold, recorded in doc/data, and each
# corner's model curve against the transistors' up to their 1 dB point (about 30 minutes with
# SWEEP_JOBS=2)
compression-sweeps: extract
	$(COMPRESSION_SWEEPS)
	$(MAKE) plots

define COMPRESSION_SWEEPS
-signoff sim benches/sweeps.toml compression_sweep --corner tt --out build/sweeps/compression_sweep
-signoff sim benches/sweeps.toml compression_sweep --corner slow_cold --out build/sweeps/compression_sweep_slow_cold
-signoff sim signoff/hagmix.toml model --corner tt --out build/sweeps/model
-signoff sim signoff/hagmix.toml model --corner slow_cold --out build/sweeps/model_slow_cold
$(PYTHON) -m hagmix.sweeps record compression_sweep build/sweeps/compression_sweep doc/data/compression.csv
$(PYTHON) -m hagmix.sweeps record compression_sweep build/sweeps/compression_sweep_slow_cold doc/data/compression_slow_cold.csv
$(PYTHON) -m hagmix.sweeps record model build/sweeps/model doc/data/model_tt.csv
$(PYTHON) -m hagmix.sweeps record model build/sweeps/model_slow_cold doc/data/model_slow_cold.csv
$(PYTHON) -m hagmix.sweeps compare doc/data/compression.csv doc/data/model_tt.csv
$(PYTHON) -m hagmix.sweeps compare doc/data/compression_slow_cold.csv doc/data/model_slow_cold.csv
endef

plots: venv
	$(PYTHON) doc/plots.py

# the wake-up record at tt on the extracted core, into doc/data/wakeup.csv and the datasheet's plot
wakeup: extract
	-signoff sim signoff/hagmix.toml wakeup --corner tt --out build/wakeup
	$(PYTHON) -m hagmix.sweeps record wakeup build/wakeup doc/data/wakeup.csv
	$(PYTHON) doc/plots.py wakeup

char: venv
	$(PYTHON) char/npn13g2_table.py

clean:
	rm -rf build

.PHONY: layout layout-png extract

layout: venv
	$(PYTHON) layout/core.py

# magic's extraction through the sign-off command, then one device for each multi-finger MOS
extract: layout
	signoff extract layout/extract.toml core
	$(PYTHON) layout/merge_fingers.py build/extracted/core.spice build/extracted/core.merged.spice

layout-png: layout
	$(PYTHON_EXE) layout/png.py build/gds/core.gds doc/core_layout.png
