# ============================================================
# Makefile  build, typical benches, tests and sign-off
# ============================================================

# ------------------------------------------------------------
# tools and benches
# ------------------------------------------------------------
PY         := .venv/bin/python
SIGNOFF    := signoff
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TT_BENCHES := idle psrr loop coreloop step supply_step startup startcross offset noise buffer_noise model

.PHONY: all typical check test signoff venv gmid layout crossings loadrange codestep clean

# ------------------------------------------------------------
# targets
# ------------------------------------------------------------
all: typical

venv: $(PY)
$(PY): requirements.txt
	/usr/bin/python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $(PY)

typical: venv
	@for b in $(TT_BENCHES); do $(SIGNOFF) sim signoff/daeref.toml $$b --corner tt || exit 1; done

test: venv
	$(PY) -m pytest -q tests

signoff: venv layout
	@status=0; for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c || status=1; done; exit $$status

check: test signoff

gmid: venv
	$(PY) tools/gmid_sweep.py

layout: venv
	$(PY) layout/daeref_buffer.py build/gds/daeref_buffer.gds

crossings: venv
	$(PY) tools/crossings.py

loadrange: venv layout
	$(PY) tools/characterise.py loadrange

codestep: venv layout
	$(PY) tools/characterise.py codestep

clean:
	rm -rf build
