# ===========================================================================
# Makefile          Views, tests and sign-off of miramp
# ===========================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
BUILD   ?= build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all views test pytest signoff review cascode clean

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

# Device tables of the sizing code, written into the package
# (TABLES=triode,rppd runs only those, PARALLEL=2 limits the ngspice runs)
.PHONY: tables sizing scan
tables:
	$(PYTHON) -m miramp.sizing.sweep --out miramp/sizing/tables --run $(BUILD)/sweep \
	    $(if $(TABLES),--tables $(TABLES)) $(if $(PARALLEL),--parallel $(PARALLEL))

# Comparator sizing model: its choices, then the printout
sizing:
	@mkdir -p $(BUILD)/sizing
	@$(PYTHON) -m miramp.sizing.comparator --choose > $(BUILD)/sizing/comparator.txt; \
	status=$$?; cat $(BUILD)/sizing/comparator.txt; exit $$status

# Ramp generator sizing: its choices, then the budget table
.PHONY: sizing-rampgen
sizing-rampgen:
	@mkdir -p $(BUILD)/sizing
	@$(PYTHON) -m miramp.sizing.rampgen --choose > $(BUILD)/sizing/rampgen.txt; \
	status=$$?; cat $(BUILD)/sizing/rampgen.txt; exit $$status

# Comparator schematic over a grid of sizes, then the choice
scan: views
	@mkdir -p $(BUILD)
	@$(PYTHON) -m miramp.scan --run $(BUILD)/scan > $(BUILD)/scan.txt; \
	status=$$?; cat $(BUILD)/scan.txt; exit $$status

# Comparator cascode window and hold share at the three corners
cascode: views
	@mkdir -p $(BUILD)
	@$(PYTHON) -m miramp.cascode --run $(BUILD)/cascode > $(BUILD)/cascode.txt; \
	status=$$?; cat $(BUILD)/cascode.txt; exit $$status

# Plan cases of the design review, run outside CI, one ngspice thread each
REVIEW_DECKS := $(wildcard benches/review/*.sp)

review: views
	@mkdir -p $(BUILD)/review
	@for deck in $(REVIEW_DECKS); do \
	    name=$$(basename $$deck .sp); \
	    mkdir -p $(BUILD)/review/$$name; \
	    cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(BUILD)/review/$$name/; \
	    echo "set num_threads=1" >> $(BUILD)/review/$$name/.spiceinit; \
	    cp $$deck $(BUILD)/review/$$name/; \
	    (cd $(BUILD)/review/$$name && PDK=ihp-sg13g2 ngspice -b $$name.sp > $$name.log 2>&1) || exit 1; \
	    echo "== $$name"; grep -E '^vin' $(BUILD)/review/$$name/$$name.log; \
	done
