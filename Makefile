# Daeref: 400 mV buffered bandgap reference on IHP SG13G2.
#   make          the macro at typical: its benches at tt, figures printed
#   make check    the tests, then `signoff run` on each configuration in signoff/
#   make gmid     remake the gm/ID tables from ngspice sweeps (data/gmid, generated files)
#   make layout     the drawn buffer's GDS (build/gds/daeref_buffer.gds)
#   make layout_plot  the same, and its picture doc/plots/buffer_layout.png (a generated file)
#   make crossings  each block's shortest bench at the crossings of the ranges (outside CI; results in doc/)

PY      := .venv/bin/python
SIGNOFF := signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TT_BENCHES := idle psrr loop coreloop step startup startcross offset noise buffer_noise

.PHONY: all typical check test signoff venv gmid layout layout_plot crossings clean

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

layout_plot: venv
	$(PY) layout/daeref_buffer.py build/gds/daeref_buffer.gds --png doc/plots/buffer_layout.png

crossings: venv
	$(PY) tools/crossings.py

clean:
	rm -rf build
