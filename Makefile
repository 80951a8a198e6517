CONFIG := signoff/wailog.toml
PYTHON ?= python3

.PHONY: setup main test signoff bench crossings noise-budget records plots layout layout-png lvs-kit model clean

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy pytest matplotlib

# every row simulates the drawn resonator, so the GDS comes first
main: setup layout
	signoff sim $(CONFIG) main --corner tt

test: setup
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# The run's folder keeps the commit that it started on, for the records and plots. signoff
# empties the folder first, so the name is taken before the run and written after it.
signoff: layout model
	commit=$$(git describe --always --dirty); signoff run $(CONFIG); status=$$?; \
		echo $$commit > build/signoff/wailog/commit.txt; exit $$status

# one bench at one corner while designing: make bench BENCH=thd CORNER=slow_cold
BENCH ?= main
CORNER ?= tt
bench: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# each block's shortest bench at the crossings of the corners, kept out of CI
crossings: setup layout
	signoff extract signoff/resonator.toml resonator
	$(PYTHON) -m crossings.run

# dr on the schematic and the drawn core at the three corners, kept out of CI; writes
# doc/noise_budget.rst with every group's share
noise-budget: layout
	$(PYTHON) -m analysis.noise_budget

# RECORDS AND PLOTS
# Both read the folders of the last full run, build/signoff/wailog, so make signoff comes first.
# make records runs the model at tt with that run's parameters and writes doc/records.rst;
# make plots renews the datasheet's figures in doc/plots from the run and the records.
RUN ?= build/signoff/wailog

records: setup layout model
	$(PYTHON) -m records.run --run $(RUN)

plots: setup
	$(PYTHON) -m plots.run --run $(RUN)

# LAYOUT
# layout/resonator.py draws build/layout/resonator.gds with the devices and nets of
# ip/resonator.spice and ip/integrator.spice. doc/resonator_layout.png is
# generated from that GDS by layout-png and committed; the GDS never is.
PDK_ROOT ?= /opt/pdk
# The kit's PCell library writes its modules to the temporary folder under fixed names,
# so two layouts drawn at once (the planted faults are built side by side) collide there.
# Each checkout draws with a temporary folder of its own.
KLAYOUT = TMPDIR=$(CURDIR)/build/klayout-tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
KIT_LVS = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs

# The old GDS goes first, so a script that stops leaves none for the checks to read.
layout:
	mkdir -p build/layout build/klayout-tmp
	rm -f build/layout/resonator.gds
	$(KLAYOUT) -rd output=build/layout/resonator.gds -r layout/resonator.py
	test -s build/layout/resonator.gds

layout-png: layout
	$(KLAYOUT) -rd gds=build/layout/resonator.gds -rd png=doc/resonator_layout.png -r layout/render.py

# The kit's own LVS on the same GDS. run_lvs.py exits 0 on a mismatch too, so its log decides.
lvs-kit: layout
	rm -rf build/lvs-kit
	mkdir -p build/lvs-kit
	$(PYTHON) layout/cdl.py ip/integrator.spice ip/resonator.spice > build/lvs-kit/resonator.cdl
	$(PYTHON) $(KIT_LVS)/run_lvs.py --layout=build/layout/resonator.gds \
		--netlist=build/lvs-kit/resonator.cdl --topcell=resonator \
		--run_dir=build/lvs-kit/run > build/lvs-kit/lvs.log 2>&1 || true
	@grep -q "Congratulations! Netlists match" build/lvs-kit/run/resonator.log \
		&& echo "lvs-kit: resonator matches ip/resonator.spice" \
		|| { tail -20 build/lvs-kit/lvs.log; echo "lvs-kit: resonator does not match"; exit 1; }

# MODEL
model: build/model/wailog_channel.osdi

build/model/wailog_channel.osdi: model/wailog_channel.va
	mkdir -p build/model
	openvaf $< -o $@

clean:
	rm -rf build spec
