PYTHON ?= python3.11
VENV ?= .venv
JOBS ?= $(shell nproc)
CI_CORNERS = typ_1p20V_25C,typ_0p972V_85C
JOTCHAR = $(VENV)/bin/jotchar

.PHONY: venv characterise check library clean

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

venv: $(VENV)/installed

# MAIN JOB
# The default new corner: typical process, 0.972 V, 85 C
characterise: venv
	$(JOTCHAR) characterise --jobs $(JOBS)
	$(JOTCHAR) verify --jobs $(JOBS)

# TESTS
# The CI sample at both locked corners, its gates, then pytest
check: venv
	$(JOTCHAR) characterise --corner $(CI_CORNERS) --jobs $(JOBS)
	$(JOTCHAR) verify --corner $(CI_CORNERS) --jobs $(JOBS)
	$(VENV)/bin/python -m pytest -q

clean:
	rm -rf build
