# tanlay: cells, templates and sign-off
VENV ?= .venv
PYTHON ?= $(VENV)/bin/python
TANLAY ?= PYTHONPATH=$(CURDIR) $(PYTHON) -m tanlay.cli
SOURCES := $(wildcard tanlay/*.py tanlay/*/*.py)
# the unit tile: rppd W,L,BENDS under a source of four fingers, and the cascode
UNIT := --unit-w 80 --unit-l 4 --oxide thick --fingers 8 --resistor 1,4.79,29 --cascode

.PHONY: all setup cells array templates stream latchup rules signoff cell_dc unit_fold rtl-check test unit clean

all: cells array templates stream

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet --upgrade pip
	$(VENV)/bin/pip install --no-cache-dir --quiet -e ".[test]"
	touch $@

cells: build/rtz_c/rtz_c.gds build/rtz_b/rtz_b.gds build/bias_tile/bias_tile.gds

build/rtz_c/rtz_c.gds: $(SOURCES) $(VENV)/.installed
	$(TANLAY) cell rtz --weight 1 $(UNIT) --name rtz_c --out build/rtz_c

build/rtz_b/rtz_b.gds: $(SOURCES) $(VENV)/.installed
	$(TANLAY) cell rtz --weight 4 $(UNIT) --name rtz_b --out build/rtz_b

build/bias_tile/bias_tile.gds: $(SOURCES) $(VENV)/.installed
	$(TANLAY) cell bias $(UNIT) --name bias_tile --out build/bias_tile

array: build/dacarray/dacarray.gds

build/dacarray/dacarray.gds: $(SOURCES) $(VENV)/.installed
	$(TANLAY) array dac --segment B:16x4 --segment C:8x1 --place centroid --dummies 1 --ring ptap --out build/dacarray

# the committed templates and grids cover the variants of both cells
templates: build/tech/templates.yaml

build/tech/templates.yaml: $(SOURCES) $(VENV)/.installed
	PYTHONPATH=$(CURDIR) $(PYTHON) -m tanlay.tech.regenerate build/tech

# signoff's DRC deck checks LU.b but not LU.a, so our own check stands in for LU.a
latchup: cells array
	PYTHONPATH=$(CURDIR) $(PYTHON) -m tanlay.check latchup build/rtz_c/rtz_c.gds build/rtz_b/rtz_b.gds \
		build/bias_tile/bias_tile.gds build/dacarray/dacarray.gds

# the array's own layout rules: a closed ptap ring and dummy tiles around every tile
rules: array
	PYTHONPATH=$(CURDIR) $(PYTHON) -m tanlay.check rules build/dacarray/dacarray.gds

signoff: cells array templates stream latchup rules
	signoff run signoff/dacarray.toml

# the cells' own DC bench, a design bench since array_dc holds the compliance row in CI
cell_dc: cells
	signoff sim signoff/design.toml cell_dc

# the units' folded noise on the extracted cells, a design bench since array_mc prints it in CI
unit_fold: cells
	signoff sim signoff/design.toml unit_fold

# the Verilog against the model's sine vectors in Icarus; a mismatch fails
rtl-check:
	mkdir -p build/rtl
	iverilog -g2005 -Wall -s tb_digital -o build/rtl/tb_digital.vvp $(wildcard rtl/*.v)
	vvp -n build/rtl/tb_digital.vvp +vectors=tests/cases/vectors_sine.txt

# element-bit stream of the -1 dBFS tone for the SNR bench, 4,096 settling clocks and 2^18 recorded
stream: build/stream/element_bits.txt

build/stream/element_bits.txt: $(wildcard rtl/*.v)
	mkdir -p build/stream
	iverilog -g2005 -Wall -s tb_digital -o build/stream/tb_digital.vvp $^
	vvp -n build/stream/tb_digital.vvp +stream=$@.part +clocks=266240 +tone
	mv $@.part $@

unit: $(VENV)/.installed
	PYTHONPATH=$(CURDIR) $(PYTHON) -m pytest -q

# The unit tests run beside signoff, which keeps one core busy on its own while it extracts the array.
test:
	$(MAKE) -j2 unit signoff

clean:
	rm -rf build
