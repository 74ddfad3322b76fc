PYTHON ?= python3
TOOL = .venv/bin/similar-cells
HDL21 = .venv-hdl21/bin/python
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: all sizes design check netlists layout signoff test clean

# MAIN JOB
all: sizes check netlists layout signoff

# VENVS
.venv/bin/similar-cells: pyproject.toml
	$(PYTHON) -m venv .venv
	.venv/bin/pip install --quiet -e '.[test]'
	touch $@

$(HDL21): generators/requirements.txt
	$(PYTHON) -m venv .venv-hdl21
	.venv-hdl21/bin/pip install --quiet -r generators/requirements.txt
	touch $@

# SIZING
# Rebuilt copies for the sign-off's [[rebuilt]] check; `make design` renews the committed ones.
sizes: $(TOOL)
	$(TOOL) process --output build/design/process.toml --work build/process
	$(TOOL) size dac8 --process design/process.toml --output build/design/dac8.sizes.toml
	$(TOOL) size cim16 --process design/process.toml --output build/design/cim16.sizes.toml

check: $(TOOL)
	$(TOOL) check dac8
	$(TOOL) check cim16

design: $(TOOL)
	$(TOOL) process --output design/process.toml --work build/process
	$(TOOL) size dac8
	$(TOOL) size cim16

# VIEWS
netlists: $(HDL21)
	$(HDL21) generators/netlists.py --sizes design/dac8.sizes.toml --out build/netlists
	$(HDL21) generators/bias.py --sizes design/dac8.sizes.toml --out build/netlists
	$(HDL21) generators/source_array.py --sizes design/dac8.sizes.toml --out build/netlists
	$(HDL21) generators/decoder.py --out build/netlists
	$(HDL21) generators/switch_array.py --sizes design/dac8.sizes.toml --out build/netlists
	$(HDL21) generators/dac8.py --sizes design/dac8.sizes.toml --out build/netlists
	$(HDL21) generators/cim16.py --sizes design/cim16.sizes.toml --out build/netlists

layout:
	mkdir -p build/gds
	klayout -zz -r layout/unit_cell.py -rd sizes=design/dac8.sizes.toml -rd out=build/gds/unit_cell.gds
	klayout -zz -r layout/unit_cell.py -rd sizes=design/dac8.sizes.toml -rd n=2 -rd top=cell_2u -rd out=build/gds/cell_2u.gds
	klayout -zz -r layout/unit_cell.py -rd sizes=design/dac8.sizes.toml -rd n=4 -rd top=cell_4u -rd out=build/gds/cell_4u.gds
	klayout -zz -r layout/bias.py -rd sizes=design/dac8.sizes.toml -rd out=build/gds/bias.gds
	klayout -zz -r layout/bias.py -rd sizes=design/dac8.sizes.toml -rd line=0 -rd out=build/gds/bias_direct.gds
	klayout -zz -r layout/rail_decap.py -rd sizes=design/dac8.sizes.toml -rd out=build/gds/rail_decap.gds
	klayout -zz -r layout/source_array.py -rd sizes=design/dac8.sizes.toml -rd out=build/gds/source_array.gds
	klayout -zz -r layout/decoder.py -rd cell=row_decoder -rd out=build/gds/row_decoder.gds
	klayout -zz -r layout/decoder.py -rd cell=column_decoder -rd out=build/gds/column_decoder.gds
	klayout -zz -r layout/decoder.py -rd cell=local_gate -rd out=build/gds/local_gate.gds
	klayout -zz -r layout/decoder.py -rd cell=dummy_decoder -rd out=build/gds/dummy_decoder.gds
	klayout -zz -r layout/switch_array.py -rd sizes=design/dac8.sizes.toml -rd out=build/gds/switch_array.gds
	klayout -zz -r layout/dac8.py -rd sizes=design/dac8.sizes.toml -rd out=build/gds/dac8.gds

# SIGN-OFF
# Both blocks run, and the target fails when either does.
signoff:
	status=0; \
	signoff run signoff/dac8.toml || status=1; \
	signoff run signoff/cim16.toml || status=1; \
	exit $$status

test: $(TOOL) $(HDL21)
	.venv/bin/python -m pytest -q

clean:
	rm -rf build
