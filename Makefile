# ===========================================================================
# Makefile          Views, tests and sign-off of miramp
# ===========================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
BUILD   ?= build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all views test pytest signoff clean

all: views

views:
	$(PYTHON) -m miramp.build --out $(BUILD)

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration is run even after a failure, so that the log shows
# all verdicts; the target fails when any run does.
signoff: views
	@status=0; \
	for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; \
	exit $$status

test: views pytest signoff

clean:
	rm -rf $(BUILD)
