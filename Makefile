PYTHON ?= python3.11
VENV ?= .venv
JOBS ?= $(shell nproc)
CI_CELLS = sg13g2_dfrbp_1,sg13g2_dlhq_1
TYPICAL_TABLES = sg13g2_dfrbp_1:D:setup_rising:rise,sg13g2_dfrbp_1:D:hold_rising:rise,sg13g2_dlhq_1:none
NEW_TABLES = sg13g2_dfrbp_1:D:setup_rising:rise,sg13g2_dfrbp_1:D:hold_rising:fall,sg13g2_dlhq_1:D:setup_falling:rise
TYPICAL = --corner typ_1p20V_25C --cells $(CI_CELLS) --tables $(TYPICAL_TABLES)
NEW = --corner typ_0p972V_85C --cells $(CI_CELLS) --tables $(NEW_TABLES)
CAPTURE = --corner typ_0p972V_85C --cells sg13g2_dfrbp_1 --arcs D:setup_rising:rise --pushout off
FEEDBACK = --corner typ_0p972V_85C --cells sg13g2_dfrbp_1 --arcs D:setup_rising:rise
SWAPPED = --corner typ_1p20V_25C --cells sg13g2_dfrbp_1 --arcs D:setup_rising:rise,D:hold_rising:rise
# A copy of the cell's kit subcircuit that no plan rewrites; the XN6 fault edits it
CHECK_NETLIST = build/check/sg13g2_dfrbp_1.sp
# The checkout's own sources come first, so that a copied tree runs its own code
# even when its environment was installed from another folder.
JOTCHAR = PYTHONPATH=$(CURDIR) $(VENV)/bin/python -m jotchar

.PHONY: venv characterise library check assemble netlist-check swap-check charge-check shipped clean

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

# RELEASE
# Every described cell at both locked corners, in a build folder of its own,
# verified and written to release/, then judged by signoff/library.toml;
# release/README.md records what was left out and the verdict
LIBRARY = --build build/library --signoff signoff/library.toml --readme release/README.md
library: venv
	$(JOTCHAR) library $(LIBRARY) --jobs $(JOBS)

# TESTS
# The CI sample: the delay tables of dfrbp_1 and dlhq_1 at both locked corners,
# two setup and hold tables of dfrbp_1 at each, dlhq_1's D setup_falling
# rise_constraint and the capture table at the new corner, their gates, then
# pytest on every core
check: venv
	mkdir -p build
	$(JOTCHAR) plan $(TYPICAL) > build/check_folders
	$(JOTCHAR) plan $(NEW) >> build/check_folders
	$(JOTCHAR) plan $(CAPTURE) >> build/check_folders
	$(JOTCHAR) run --jobs $(JOBS) $$(cat build/check_folders)
	$(JOTCHAR) assemble $(TYPICAL)
	$(JOTCHAR) assemble $(NEW)
	$(JOTCHAR) assemble $(CAPTURE)
	$(JOTCHAR) assemble $(FEEDBACK)
	$(JOTCHAR) verify $(TYPICAL) --jobs $(JOBS)
	$(JOTCHAR) verify $(NEW) --jobs $(JOBS)
	$(JOTCHAR) verify $(CAPTURE) --jobs $(JOBS)
	mkdir -p $(dir $(CHECK_NETLIST))
	cp build/netlists/sg13g2_dfrbp_1.sp $(CHECK_NETLIST)
	$(MAKE) netlist-check
	$(VENV)/bin/python -m pytest -q -n $(JOBS) --dist loadfile

# FAULT COMMANDS
# Run by signoff's fault step in a copy of the project and its build

# Liberty of both locked corners again, from the cached sessions
assemble: venv
	$(JOTCHAR) assemble $(TYPICAL)
	$(JOTCHAR) assemble $(NEW)

# D setup_rising rise_constraint at the new corner, under the default
# criterion and under capture alone, as make check wrote them, against direct
# runs on CHECK_NETLIST. make check runs it on the kit's subcircuit, and the
# XN6 fault on its edited copy. Both tables are checked before it fails, and
# nothing is searched or assembled again.
netlist-check: venv
	$(JOTCHAR) verify $(FEEDBACK) --netlist $(CHECK_NETLIST) --jobs $(JOBS); first=$$?; \
	$(JOTCHAR) verify $(CAPTURE) --netlist $(CHECK_NETLIST) --jobs $(JOBS) && [ $$first -eq 0 ]

# Both rise tables of D at the typical corner, written apart and checked
swap-check: venv
	$(JOTCHAR) characterise $(SWAPPED) --jobs $(JOBS)
	$(JOTCHAR) verify $(SWAPPED) --jobs $(JOBS)

# The thread's capacitor compiled with openvaf and stepped from -1.5 to +1.5 V
# in ngspice, each step's charge against the closed form within 1%; the
# charge_cv fault patches its Verilog-A source
charge-check: venv
	$(JOTCHAR) known-answer --build build

# sg13g2_dfrbp_1 at every shipped corner and the new one, checked against
# direct runs, for the kit medians of signoff/shipped.toml
SHIPPED = --build build/shipped --cells sg13g2_dfrbp_1 --corner typ_1p20V_25C,typ_0p972V_85C,typ_1p50V_25C,slow_1p08V_125C,slow_1p35V_125C,fast_1p32V_m40C,fast_1p65V_m40C
shipped: venv
	$(JOTCHAR) characterise $(SHIPPED) --jobs $(JOBS)
	$(JOTCHAR) verify $(SHIPPED) --jobs $(JOBS)

clean:
	rm -rf build
