PYTHON ?= python3.11
VENV ?= .venv
JOBS ?= $(shell nproc)
CI_CORNERS = typ_1p20V_25C,typ_0p972V_85C
CI_CELLS = sg13g2_dfrbp_1,sg13g2_dlhq_1
CI_TABLES = sg13g2_dlhq_1:D:setup_falling:rise
SAMPLE = --corner $(CI_CORNERS) --cells $(CI_CELLS) --tables $(CI_TABLES)
CAPTURE = --corner typ_0p972V_85C --cells sg13g2_dfrbp_1 --arcs D:setup_rising:rise --pushout off
FEEDBACK = --corner typ_0p972V_85C --cells sg13g2_dfrbp_1 --arcs D:setup_rising:rise
FEEDBACK_RUNS = build/runs/typ_0p972V_85C/sg13g2_dfrbp_1
SWAPPED = --corner typ_1p20V_25C --cells sg13g2_dfrbp_1 --arcs D:setup_rising:rise,D:hold_rising:rise
# The checkout's own sources come first, so that a copied tree runs its own code
# even when its environment was installed from another folder.
JOTCHAR = PYTHONPATH=$(CURDIR) $(VENV)/bin/python -m jotchar

.PHONY: venv characterise check assemble feedback-check swap-check clean

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

venv: $(VENV)/installed

# MAIN JOB
# Every described cell at the default new corner: typical process, 0.972 V, 85 C
characterise: venv
	$(JOTCHAR) characterise --jobs $(JOBS)
	$(JOTCHAR) verify --jobs $(JOBS)

# TESTS
# The CI sample (dfrbp_1 whole, dlhq_1's delay tables and its D setup_falling
# rise_constraint) at both locked corners
# and the capture table at the new one,
# their gates, then pytest
check: venv
	mkdir -p build
	$(JOTCHAR) plan $(SAMPLE) > build/check_folders
	$(JOTCHAR) plan $(CAPTURE) >> build/check_folders
	$(JOTCHAR) run --jobs $(JOBS) $$(cat build/check_folders)
	$(JOTCHAR) assemble $(SAMPLE)
	$(JOTCHAR) assemble $(CAPTURE)
	$(JOTCHAR) verify $(SAMPLE) --jobs $(JOBS)
	$(JOTCHAR) verify $(CAPTURE) --jobs $(JOBS)
	$(VENV)/bin/python -m pytest -q

# FAULT COMMANDS
# Run by signoff's fault step in a copy of the project and its build

# Liberty of both locked corners again, from the cached sessions
assemble: venv
	$(JOTCHAR) assemble $(SAMPLE)

# D setup_rising rise_constraint at the new corner again, under the default
# criterion and then capture alone, each verified before the next runs. The
# decks are the ones that make check planned; planning again would copy the
# kit's netlist over the build's.
feedback-check: venv
	$(JOTCHAR) run --jobs $(JOBS) $(FEEDBACK_RUNS)/D_setup_rising_rise_pushout20
	$(JOTCHAR) assemble $(FEEDBACK)
	$(JOTCHAR) verify $(FEEDBACK) --jobs $(JOBS)
	$(JOTCHAR) run --jobs $(JOBS) $(FEEDBACK_RUNS)/D_setup_rising_rise_capture
	$(JOTCHAR) assemble $(FEEDBACK) --pushout off
	$(JOTCHAR) verify $(FEEDBACK) --pushout off --jobs $(JOBS)

# Both rise tables of D at the typical corner, written apart and verified
swap-check: venv
	$(JOTCHAR) characterise $(SWAPPED) --jobs $(JOBS)
	$(JOTCHAR) verify $(SWAPPED) --jobs $(JOBS)

clean:
	rm -rf build
