# jiatrimpa build and checks

PYTHON_BASE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)
POWER_DIR := build/signoff/jiatrimpa.sim.power/spec/power/tt
POWER_LOW_DIR := build/signoff/jiatrimpa.sim.power/spec/power/tt_low_1

.PHONY: all venv rtl tables procedure power loadline layout crossings drive-sweep ruggedness-ramps schematic flow records loadpull loadpull-report loadpull-model pytest signoff test clean

all: rtl tables

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

rtl: build/rtl/jtp_trim_reg.vvp

build/rtl/jtp_trim_reg.vvp: rtl/jtp_trim_reg.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

tables: build/tables/iv_nfet_g5v0d10v5.csv

build/tables/iv_nfet_g5v0d10v5.csv: jiatrimpa/tables.py jiatrimpa/spicedata.py | venv
	$(PYTHON) -m jiatrimpa.tables --out build/tables

procedure: tables
	$(PYTHON) -m jiatrimpa.procedure --iv build/tables/iv_nfet_g5v0d10v5.csv --tables build/tables

# main job: the typical-corner drive sweeps of both settings and their tables
power: venv rtl layout
	signoff sim signoff/jiatrimpa.toml power --corner tt -j 2
	cat $(POWER_DIR)/post.log $(POWER_LOW_DIR)/post.log
	$(PYTHON) -m jiatrimpa.powersweep $(POWER_DIR)/power_schedule.txt $(POWER_DIR)/power_sweep.txt \
	  --png doc/power_sweep.png --low $(POWER_LOW_DIR)/power_schedule.txt $(POWER_LOW_DIR)/power_sweep.txt \
	  --settings-png doc/power_settings.png

# load-lines at saturation, from the same run
# The window is the last three cycles of the -7 dBm level (level 27 of the
# deck's schedule, 60 cycles a level), near 3 dB compression at tt.
build/loadline/loadline_y.dat: benches/loadline_y.spice $(POWER_DIR)/cells.spice
	mkdir -p build/loadline
	printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' > build/loadline/.spiceinit
	cp $(POWER_DIR)/cells.spice build/loadline/cells.spice
	cd build/loadline && NGSPICE_INPUT_DIR=$(PDK_ROOT)/sky130A/libs.tech/combined ngspice -b ../../benches/loadline_y.spice > loadline_y.log

loadline: power tables build/loadline/loadline_y.dat
	$(PYTHON) -m jiatrimpa.loadline --tran $(POWER_DIR)/power_device.txt \
	  --yparams build/loadline/loadline_y.dat --iv build/tables/iv_nfet_g5v0d10v5.csv \
	  --fingers 160 --png doc/loadline.png \
	  --gate 'v(xboard.xcore.gate)' --drain 'v(xboard.core_drain)' \
	  --source 'v(xboard.chip_src)' --current 'i(v.xboard.vdrain)' \
	  --start 2.11412e-6 --stop 2.11765e-6

# the drawn output array and its picture
layout: venv
	mkdir -p build/gds
	$(PYTHON) layout/jtp_out.py --gds build/gds/jtp_out.gds --png doc/jtp_out.png

# crossings of the ranges outside the sign-off corners, once, outside CI
CROSSINGS = $(shell sed -n 's/^name = "\(.*\)"/\1/p' benches/crossings.toml)

crossings: venv rtl layout
	rm -rf build/crossings
	# a crossing that misses a row still writes its table; crossings.py fails
	# on any crossing whose table is missing
	-printf '%s\n' $(CROSSINGS) | xargs -P 8 -I{} sh -c \
	  'signoff sim benches/crossings.toml power trim startup sparam --corner {} --samples 0 -j 1 \
	   --out build/crossings/{} > build/crossings.{}.log 2>&1'
	$(PYTHON) -m jiatrimpa.crossings benches/crossings.toml build/crossings \
	  --notes benches/crossings_notes.txt --out doc/crossings.md

# drive sweeps against the trim target at tt, ss_hot and ss_cold
DRIVE_TARGETS = 5m,6m,7m,8m,9m

drive-sweep: venv rtl layout
	-signoff sim signoff/jiatrimpa.toml power --corner tt,ss_hot,ss_cold --at iq_target=$(DRIVE_TARGETS) \
	  -j 8 --out build/drive_sweep
	cat build/drive_sweep/spec/values.csv

# the ruggedness bench at ff_cold with drive ramps of 0 to 7 cycles, outside CI
RAMP_SWEEP = 0 1 2 3 4 5 7

ruggedness-ramps: venv rtl layout
	rm -rf build/ramps
	mkdir -p build/ramps
	-printf '%s\n' $(RAMP_SWEEP) | xargs -P 4 -I{} sh -c \
	  'RUGGEDNESS_RAMP_CYCLES={} signoff sim signoff/jiatrimpa.toml ruggedness --corner ff_cold --at low=0 \
	   --out build/ramps/{} > build/ramps/{}.log 2>&1'
	for cycles in $(RAMP_SWEEP); do printf '%s cycles: ' $$cycles; grep '^ruggedness ff_cold' build/ramps/$$cycles.log || exit 1; done

# the power and sparam benches on the schematic array, for the results table
schematic: venv rtl
	signoff sim benches/schematic.toml power sparam --corner tt,ss_hot,ss_cold,ff_cold \
	  -j 4 --out build/schematic
	cat build/schematic/spec/values.csv

# the trim register through the stock OpenROAD flow, both timing corners
flow: venv
	$(PYTHON) flow/run.py build/flow

# model records and the datasheet's curves, outside CI
RECORD_CORNERS = tt,ss_hot,ff_cold

records: venv rtl layout
	rm -rf build/records build/datasheet
	-signoff sim signoff/jiatrimpa.toml model --corner $(RECORD_CORNERS) -j 3 --out build/records
	-signoff sim signoff/jiatrimpa.toml power --corner $(RECORD_CORNERS) -j 3 --out build/datasheet
	$(PYTHON) -m jiatrimpa.records build/records --corners $(RECORD_CORNERS) --out doc/records.md \
	  --am-png doc/am_pm.png --trim-png doc/trim_transfer.png \
	  --power build/datasheet --power-png doc/power_curves.png

# load pull at tt and ff_cold in both settings, with the model beside it, outside CI
# The power bench gives each corner's and setting's 3 dB compression drive,
# which the load-pull bench reads from the drive file. Four power runs, then
# two load-pull runs of two ngspice workers each, keep to four cores.
# loadpull-report computes the model's columns again from the block runs
# that the last run left, in seconds, and rewrites the document. Both fail
# after writing it while the model finds no solution at some load.
LOADPULL_CORNERS = tt,ff_cold

loadpull: venv rtl layout
	rm -rf build/loadpull
	mkdir -p build/loadpull
	printf 'commit %s\ndate %s\n' $$(git describe --always --dirty) $$(date -u +%F) > build/loadpull/run.txt
	-signoff sim signoff/jiatrimpa.toml power --corner $(LOADPULL_CORNERS) --at low=0,1 -j 4 \
	  --out build/loadpull/power
	$(PYTHON) -m jiatrimpa.loadpull drives build/loadpull/power --out build/loadpull/drives.txt
	-LOADPULL_WORKERS=2 signoff sim benches/loadpull.toml loadpull --corner $(LOADPULL_CORNERS) \
	  --at low=0,1 -j 2 --out build/loadpull/runs
	$(MAKE) loadpull-report

loadpull-report: venv
	$(PYTHON) -m jiatrimpa.loadpull report build/loadpull/runs --power build/loadpull/power \
	  --run-file build/loadpull/run.txt --blocks-file build/loadpull/blocks.txt \
	  --commit $$(git describe --always --dirty) --out doc/loadpull.md --png doc/loadpull.png

# the model's block runs again on the recorded transistor runs, after a change of the model
loadpull-model: venv
	printf 'commit %s\ndate %s\n' $$(git describe --always --dirty) $$(date -u +%F) > build/loadpull/blocks.txt.new
	$(PYTHON) -m jiatrimpa.loadpull blocks build/loadpull/runs
	mv build/loadpull/blocks.txt.new build/loadpull/blocks.txt
	$(MAKE) loadpull-report

pytest: venv rtl
	$(PYTHON) -m pytest -q

signoff: venv rtl layout
	@for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# README's test command: unit tests, then the whole sign-off
test: pytest signoff

clean:
	rm -rf build
