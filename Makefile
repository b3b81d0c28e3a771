# ashen-duet build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GENERATED := macro/ashen_duet.spice benches/pattern.sp benches/read.sp benches/write.sp \
             benches/droop.sp benches/power.sp benches/leakage.sp

.PHONY: all generate regenerate tables layout test sim signoff check clean

all: generate

generate:
	$(PYTHON) tools/gen_macro.py
	$(PYTHON) tools/benchgen.py

# generated files are committed, so a fresh build must reproduce them exactly
regenerate: generate
	git diff --exit-code -- $(GENERATED)

tables:
	$(PYTHON) tools/tables.py

layout:
	$(PYTHON) layout/wordpair.py

test:
	$(PYTHON) -m pytest -q tests

sim: generate
	signoff sim signoff/ashen_duet.toml pattern --corner tt

signoff: generate layout
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

check: regenerate test signoff
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf build
