# kelpie-pipe

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup test convert ci ramp-case blocks crossed clean

all: setup test convert

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

test:
	$(PYTHON) -m pytest -p no:cacheprovider tests

# one whole-converter run at typical while you work
convert:
	signoff sim signoff/pipeadc.toml convert --corner tt

ramp-case:
	$(PYTHON) tests/cases/make_ramp.py

# block benches outside sign-off, at typical
blocks:
	for bench in bootstrap clock ladder comparator decoder flash; do \
	  signoff sim benches/blocks.toml $$bench --corner tt || exit 1; done

# each block's shortest bench at the crossed corners, outside sign-off
# The settle and loop benches are left out, since every block they hold has a shorter one.
CROSSED_CORNERS := ss_hv_cold,ff_lv_hot,ss_lv_cold_bcs,ff_hv_cold_wcs,sf_lv_cold,sf_lv_hot,fs_lv_cold,fs_lv_hot
crossed:
	signoff sim benches/crossed.toml bootstrap clock ladder comparator decoder flash swing startup \
	  --corner $(CROSSED_CORNERS) -j 6 --out build/crossed

ci: test
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== pending (signoff/pending)"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
