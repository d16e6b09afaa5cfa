# nair build and test

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: typical test pytest signoff characterize plots crossings mismatch model

# run the reference at typical from a supply ramp and from the fastest ramp, three benches at once
# (signoff sim needs the extracted netlist that signoff/nair.toml names for the cell)
typical: netlist
	signoff sim signoff/nair.toml startup fastramp stability --corner tt -j 3

test: netlist model pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration at once: the layout's sign-off takes, at a lower priority, the cores that
# the reference's leaves idle while its slowest row and planted fault finish. Each log is printed
# once its run has ended, and any failure fails the target.
signoff:
	@mkdir -p build/logs; status=0; jobs=""; \
	for config in $(CONFIGS); do \
	  case $$config in signoff/nair.toml) level=0 ;; *) level=10 ;; esac; \
	  echo "signoff run $$config"; \
	  nice -n $$level signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & jobs="$$jobs $$!:$$config"; \
	done; \
	for job in $$jobs; do \
	  config=$${job#*:}; \
	  if wait $${job%%:*}; then result=passed; else result=failed; status=1; fi; \
	  echo "---- signoff run $$config ($$result)"; cat build/logs/$$(basename $$config .toml).log; \
	done; \
	exit $$status

# records outside CI run on the extracted layout
EXTRACTED := build/extracted/nair_core_selft0.spice

$(EXTRACTED): netlist

characterize: $(EXTRACTED)
	$(PYTHON) -m nair.characterize --netlist $(EXTRACTED)

plots: $(EXTRACTED)
	$(PYTHON) -m nair.plots --netlist $(EXTRACTED) --cores $(CORES)

# VREF and VREF2 against DC load at every corner
.PHONY: drive
drive: $(EXTRACTED)
	$(PYTHON) -m nair.drive --netlist $(EXTRACTED) --record doc/output_drive.md

# noise density and integrated noise of VREF and VREF2 at every corner
.PHONY: noise
noise: $(EXTRACTED)
	$(PYTHON) -m nair.noise --netlist $(EXTRACTED) --record doc/output_noise.md --plot doc/output_noise.png

# a trial with fewer samples must write elsewhere, e.g. SAMPLES=3 RECORD=/tmp/crossings.md;
# CORES sets the simulator processes at once, one thread each
CORES ?= 2

crossings: SAMPLES ?= 30
crossings: RECORD ?= doc/crossings.md
crossings: netlist
	$(PYTHON) -m nair.crossings --samples $(SAMPLES) --record $(RECORD) --cores $(CORES)

mismatch: SAMPLES ?= 300
mismatch: RECORD ?= doc/mismatch.md
mismatch: netlist
	$(PYTHON) -m nair.mismatch --samples $(SAMPLES) --record $(RECORD) --cores $(CORES)

# the ripple bench's square wave held for SQUARE_US at every corner and crossing; a trial, e.g.
# SQUARE_US=40 RECORD=/tmp/ripple.md, must write elsewhere
.PHONY: ripple-record
ripple-record: SQUARE_US ?= 200
ripple-record: RECORD ?= doc/ripple_record.md
ripple-record: netlist
	$(PYTHON) -m nair.ripple_record --square-us $(SQUARE_US) --record $(RECORD) --cores $(CORES)

# supply ramps from 100 ns to 100 ms at codes 0, 8 and 15, and brown-outs to every depth, at every
# corner and crossing; a trial such as RAMP_ARGS="--ramps 1m --codes 8" must write elsewhere
.PHONY: ramp-record
ramp-record: RECORD ?= doc/ramp_record.md
ramp-record: netlist
	$(PYTHON) -m nair.ramp_record --record $(RECORD) --cores $(CORES) $(RAMP_ARGS)

# trim at the tester's stated errors, on the same samples as without them
.PHONY: trim-tolerance
trim-tolerance: SAMPLES ?= 30
trim-tolerance: RECORD ?= doc/trim_tolerance.md
trim-tolerance: netlist
	$(PYTHON) -m nair.trim_tolerance --samples $(SAMPLES) --record $(RECORD) --cores $(CORES)

# nair_core layout and its picture
.PHONY: layout render netlist

# The rows simulate the extracted netlist with selft=0 on every npn13G2, because the kit's
# self-heating, which extraction brings back, stalls the start-up transient at tt.
netlist: layout
	signoff extract signoff/nair_core.toml nair_core
	$(PYTHON) layout/selft_off.py build/extracted/nair_core.spice build/extracted/nair_core_selft0.spice

# give the kit's PCell library a temporary folder of its own, because it writes
# and deletes a fixed file name there and parallel builds race on it
layout:
	mkdir -p build/gds
	tmp=$$(mktemp -d) && TMPDIR=$$tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
	  klayout -zz -r layout/nair_core.py; status=$$?; rm -rf $$tmp; exit $$status
	mkdir -p build/lef
	$(PYTHON) layout/lef.py build/gds/nair_core.gds build/lef/nair_core.lef

render: layout
	$(PYTHON) layout/render.py

# Verilog-A model of both outputs, compiled for ngspice
model: build/model/nair.osdi

build/model/nair.osdi: model/nair.va
	mkdir -p build/model
	openvaf model/nair.va -o $@
