# W-band up-conversion mixer

PYTHON ?= python3
CONFIG = signoff/upmixer.toml
CORNER ?= tt

.PHONY: deps conversion test pytest rebuilt signoff tables bench layout layout-plot model model-records crossings cputime quad-drive clean

# install the Python packages the project imports
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# main job: the conversion bench at one corner
conversion: deps layout model
	signoff sim $(CONFIG) conversion --corner $(CORNER)

# any bench at one corner, as in make bench BENCH=compression
bench: deps layout model
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# tests, then the whole sign-off on freshly built views
test: deps pytest rebuilt layout model signoff

pytest:
	$(PYTHON) -m pytest -q tests

# device tables built again for signoff's comparison with the committed ones
rebuilt:
	$(PYTHON) -m upmixer.tables --out build/rebuilt/tables

# every configuration, the second one even when the first fails
signoff:
	status=0; \
	for config in $(CONFIG) signoff/core.toml; do signoff run $$config || status=1; done; \
	exit $$status

# the drawn core, with the klayout module of the machine's Python
layout:
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set: it names the Python with the klayout module"; exit 1; }
	$(PYTHON_EXE) layout/draw_core.py

# the layout picture in doc/plots
layout-plot: layout
	$(PYTHON_EXE) layout/plot_core.py

# the Verilog-A model, which every simulation loads
model:
	mkdir -p build/model
	openvaf model/upmixer.va -o build/model/upmixer.osdi

# the model fitted at every corner, then its long IF sweep, two-tone OIP3 and compression, outside CI
model-records: deps layout model
	$(PYTHON) -m upmixer.records

# block benches at the crossings of the corner ranges, outside CI; BENCHES picks some
crossings: deps layout model
	$(PYTHON) -m upmixer.crossings $(BENCHES)

# quad conversion gain against LO drive at every corner, outside CI
quad-drive: deps layout model
	signoff sim benches/blocks.toml quad_drive --corner tt,slow,fast

# ngspice minutes per bench of the last whole sign-off run
cputime:
	$(PYTHON) -m upmixer.cputime build/signoff/upmixer

# npn13G2 device tables and their plot
tables: deps
	$(PYTHON) -m upmixer.tables

clean:
	rm -rf build
