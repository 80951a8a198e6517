CONFIG := signoff/wailog.toml
PYTHON ?= python3

.PHONY: setup main test signoff bench crossings clean

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy pytest

main: setup
	signoff sim $(CONFIG) main --corner tt

test: setup
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff:
	signoff run $(CONFIG)

# one bench at one corner while designing: make bench BENCH=thd CORNER=slow_cold
BENCH ?= main
CORNER ?= tt
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# each block's shortest bench at the crossings of the corners, kept out of CI
crossings: setup
	$(PYTHON) -m crossings.run

clean:
	rm -rf build spec
