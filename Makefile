PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON_EXE ?= python3
export PDK_ROOT PDK PYTHON_EXE

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
XSCHEM = xschem -n -s -q -x --rcfile bench/xschemrc --tcl 'set undo_type memory'
SIGNOFF = signoff

CELLS = aqu_tgate aqu_mimarray aqu_resarray aqu_resarray_lengths aqu_guardring aqu_pair aqu_pair_centroid aqu_mirror lpscdac_s2 lpscdac_s2_attempt1 lpscdac_s2_attempt1_vdd lpscdac
BENCHES = tgate tgate_off tgate_stress tgate_attempt1 tgate_attempt1_vdd tgate_attempt1_off mimarray_coupling \
	lpscdac_smoke lpscdac_powerup lpscdac_string share share_mc share_iref trim
AQU = $(wildcard aqu/*.tcl)

LAYOUTS = $(CELLS:%=build/gds/%.gds)
NETLISTS = $(CELLS:%=build/netlist/%.spice)
DECKS = $(BENCHES:%=build/bench/%.spice)

.PHONY: all layouts netlists decks test check check-layout doc review study steps steps-doc cost sim mc trim clean
.DELETE_ON_ERROR:

all: layouts netlists decks

layouts: $(LAYOUTS)
netlists: $(NETLISTS)
decks: $(DECKS)

# one Magic run draws a cell and writes its .mag, GDS and xschem views
build/gds/%.gds: cells/%.tcl $(AQU) cells/make.tcl
	@mkdir -p build/gds build/mag build/xschem
	rm -f build/xschem/$*.sym build/xschem/$*.sch build/xschem/$*.values
	AQU_CELL=$< $(MAGIC) cells/make.tcl > build/$*.magic.log 2>&1 || (tail -5 build/$*.magic.log; exit 1)
	test -s build/xschem/$*.sch -a -s build/xschem/$*.sym
	@grep '^aqu::lpscdac:' build/$*.magic.log || true

build/xschem/%.sch build/xschem/%.sym: build/gds/%.gds ;

# a parallel make would delete them as intermediates
.PRECIOUS: build/xschem/%.sch build/xschem/%.sym

# the DAC draws S2 again under the same name, so the two runs must not
# write its views at the same time
build/gds/lpscdac.gds: build/gds/lpscdac_s2.gds

# xschem may exit non-zero after a good netlist, so the file itself is judged
build/netlist/%.spice: build/xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	rm -f $@
	-$(XSCHEM) --tcl 'set lvs_netlist 1; set top_subckt 1' -o $(@D) -N $*.spice $< > build/$*.xschem.log 2>&1
	grep -q '^\.subckt $* ' $@ && grep -q '^\.ends' $@ || (rm -f $@; echo "no netlist for $*"; exit 1)

build/bench/tgate.spice build/bench/tgate_off.spice build/bench/tgate_stress.spice: build/xschem/lpscdac_s2.sym
build/bench/tgate_attempt1.spice build/bench/tgate_attempt1_off.spice: build/xschem/lpscdac_s2_attempt1.sym
build/bench/tgate_attempt1_vdd.spice: build/xschem/lpscdac_s2_attempt1_vdd.sym
build/bench/mimarray_coupling.spice: build/xschem/aqu_mimarray.sym
build/bench/lpscdac_smoke.spice build/bench/lpscdac_powerup.spice build/bench/lpscdac_string.spice \
	build/bench/share.spice build/bench/share_mc.spice build/bench/share_iref.spice \
	build/bench/trim.spice: build/xschem/lpscdac.sym

build/bench/%.spice: bench/%.sch bench/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	rm -f $@
	-$(XSCHEM) -o $(@D) -N $*.spice $< > build/$*.xschem.log 2>&1
	grep -q '^\.control' $@ && grep -q '^\.end$$' $@ || (rm -f $@; echo "no deck for $*"; exit 1)

test: decks
	AQU_TESTS=tests $(MAGIC) tests/all.tcl

# dummies of every array and closure of every guard ring
check-layout: layouts
	$(PYTHON_EXE) check/layout.py $(LAYOUTS)

# times each stage; signoff's exit status is kept, and the hand checks read
# the figures of its run
check: all
	@.ci/stage test $(MAKE) --no-print-directory test
	@.ci/stage "layout check" $(MAKE) --no-print-directory check-layout
	@.ci/stage signoff $(SIGNOFF) run signoff/lpscdac.toml
	@.ci/stage "hand checks" python3 check/hand.py build/signoff/lpscdac/spec/values.csv

# tables of the row 6 study and of the calibration from the last signoff run
doc:
	python3 doc/tgate_ratio_tables.py build/signoff/lpscdac/spec/values.csv \
		"signoff run signoff/lpscdac.toml at commit $$(git rev-parse --short HEAD)" > doc/tgate_ratio_tables.rst.tmp
	python3 doc/trim_tables.py build/signoff/lpscdac/spec \
		"signoff run signoff/lpscdac.toml at commit $$(git rev-parse --short HEAD)" > doc/trim_tables.rst.tmp \
		|| (rm -f doc/*.rst.tmp; exit 1)
	mv doc/tgate_ratio_tables.rst.tmp doc/tgate_ratio_tables.rst
	mv doc/trim_tables.rst.tmp doc/trim_tables.rst

review:
	$(MAKE) -C bench/review

# the largest maximum step of one bench whose figures hold to their run at
# 0.05 ns at every corner, three ngspice runs at a time
STEPS = 0.1n 0.2n 0.5n 1n 2n
STEPS_FOLDER = build/steps
S2_BENCHES = tgate tgate_off tgate_stress tgate_attempt1 tgate_attempt1_vdd tgate_attempt1_off
# lpscdac_tau, replaced by the trim bench, keeps its rows in steps_dac.rst
# until the table is written again
DAC_BENCHES = lpscdac_smoke lpscdac_powerup lpscdac_string
TRIM_BENCHES = trim trim_scaled

steps: all
	@test -n "$(BENCH)" || (echo "usage: make steps BENCH=name"; exit 1)
	python3 bench/steps.py study $(BENCH) $(STEPS) --folder $(STEPS_FOLDER)/$(BENCH)

steps-doc:
	python3 bench/steps.py table --folder $(STEPS_FOLDER) $(S2_BENCHES) > doc/steps_s2.rst.tmp || (rm -f doc/steps_s2.rst.tmp; exit 1)
	python3 bench/steps.py table --folder $(STEPS_FOLDER) $(DAC_BENCHES) > doc/steps_dac.rst.tmp || (rm -f doc/steps_*.rst.tmp; exit 1)
	python3 bench/steps.py table --folder $(STEPS_FOLDER) share > doc/steps_share.rst.tmp || (rm -f doc/steps_*.rst.tmp; exit 1)
	python3 bench/steps.py table --folder $(STEPS_FOLDER) $(TRIM_BENCHES) > doc/steps_trim.rst.tmp || (rm -f doc/steps_*.rst.tmp; exit 1)
	mv doc/steps_s2.rst.tmp doc/steps_s2.rst
	mv doc/steps_dac.rst.tmp doc/steps_dac.rst
	mv doc/steps_share.rst.tmp doc/steps_share.rst
	mv doc/steps_trim.rst.tmp doc/steps_trim.rst

# the smoke bench of the extracted DAC at tt, twelve periods at 0.05, 0.2,
# 0.5, 1 and 2 ns; about 20 CPU-minutes
cost: all
	python3 bench/steps.py study lpscdac_smoke 0.2n 0.5n 1n 2n --corner tt --folder build/cost

# the schematic study of the structures for S2, nine corners each
study:
	$(MAKE) -C bench/study

# every bench of the DAC and of S2 at the corners of one process; the
# arguments are checked before anything is built
CORNER ?=
N ?=
J ?= 2

sim:
	@python3 bench/sim.py --check --jobs '$(J)' '$(CORNER)'
	@$(MAKE) --no-print-directory all
	python3 bench/sim.py --jobs '$(J)' '$(CORNER)'

# N mismatch samples of the share bench at tt
mc:
	@python3 bench/mc.py run --check --jobs '$(J)' '$(N)'
	@$(MAKE) --no-print-directory all
	python3 bench/mc.py run --jobs '$(J)' '$(N)'

# the calibration at every corner of the specification and at the resistor
# and capacitor extremes of signoff/lpscdac_extremes.toml
trim:
	@test -z '$(CORNER)$(N)' || (echo 'trim: make trim runs every corner of its configurations without samples, so it takes no CORNER or N' >&2; exit 1)
	@python3 bench/trim.py run --check --jobs '$(J)'
	@$(MAKE) --no-print-directory all
	python3 bench/trim.py run --jobs '$(J)'

clean:
	rm -rf build
