# nair build and test

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: typical test pytest signoff characterize plots

# run the reference at typical from a supply ramp
typical:
	signoff sim signoff/nair.toml startup --corner tt
	signoff sim signoff/nair.toml stability --corner tt

test: pytest signoff

# pytest exits 5 when it collects nothing, which is not a failure here
pytest:
	$(PYTHON) -m pytest -q tests || [ $$? -eq 5 ]

signoff:
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# records outside CI
characterize:
	$(PYTHON) -m nair.characterize

plots:
	$(PYTHON) -m nair.plots
