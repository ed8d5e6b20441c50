# dilconveyor-primitives

PYTHON ?= python3
BUILD ?= build
CONFIGS := signoff/primitives.toml

.PHONY: all install build test signoff check-layout images figures fit sizes study

# Run the main job
all: install build signoff

# Install what the package imports, and pytest; the package runs in place from this folder
install:
	$(PYTHON) -m pip install --quiet jinja2 klayout numpy scipy pytest

# Draw every cell and write its netlist
build:
	$(PYTHON) -m dilconveyor.build --build $(BUILD)

# Check the dummies, centroids and tap rings of every built layout
check-layout:
	$(PYTHON) -m dilconveyor.check $(BUILD)/gds

# Draw the cell pictures of the user guide
images:
	$(PYTHON) doc/render_cells.py --build $(BUILD)

# Write the sign-off figures of the user guide from the last run, named by RUN
figures:
	$(PYTHON) -m dilconveyor.datasheet.primitives --run-dir $(BUILD)/signoff/primitives --run "$(RUN)" --out doc/signoff_figures.rst

# Fit the weak-inversion devices at every corner
fit:
	$(PYTHON) -m dilconveyor.sizing.fit --build $(BUILD)/fit --out dilconveyor/sizing/fit_table.csv

# Size the CCII+ candidates and print the worst corner of each predicted figure
sizes:
	$(PYTHON) -m dilconveyor.sizing

# Run the sizing study's decks at their corners and check them, one deck with DECK=name, JOBS runs at once,
# then compare the binding rows with their predictions
study:
	$(PYTHON) -m dilconveyor.sizing.study --build $(BUILD)/study $(if $(DECK),--deck $(DECK)) $(if $(JOBS),--jobs $(JOBS))
	$(PYTHON) -m dilconveyor.sizing.compare

# Run the tests
test:
	$(PYTHON) -m pytest -q tests

# Sign off every configuration, then list what is still open
signoff:
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status
