CONFIG := signoff/riba.toml
CORNER ?= tt
BENCH ?= function
JOBS ?= 2
CORNERS ?=

.PHONY: function sim test layout picture signoff offset-sigma rest-mismatch crossings operating-points pole-zero model-values model-sweep model-check datasheet lock clean

function: layout
	signoff sim $(CONFIG) function --corner tt

sim: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	python3 -m unittest discover -s tests -v

# every drawn block, one magic script each; layout/include/common.tcl holds their shared procedures
DRAWN := $(sort $(basename $(notdir $(wildcard layout/*.tcl))))

# magic exits 0 after a script error, so a gds is only there when its script ran to its end
layout:
	rm -f build/layout/*.gds
	for cell in $(DRAWN); do \
	  magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/$$cell.tcl </dev/null || exit 1; \
	  test -s build/layout/$$cell.gds || { echo "layout/$$cell.tcl did not write its gds" >&2; exit 1; }; \
	done

picture: layout
	for cell in $(DRAWN); do $(PYTHON_EXE) layout/picture.py build/layout/$$cell.gds layout/$$cell.png || exit 1; done

# four runs a core: signoff splits its runs among the planted faults, and the ten long runs of the start-up
# fault would otherwise take turns on two of the eight cores
signoff: layout
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  signoff run $$config -j $$(( $$(nproc) * 4 )) || exit 1; \
	done

# the offset sigma from 200 samples at the corner where CI's 30 read worst, extracted core; signoff sim exits 1
# on a missed row, and the figure is still in its table
OFFSET_CORNER ?= ss_cold
offset-sigma: layout
	signoff sim $(CONFIG) offset --corner $(OFFSET_CORNER) --samples 200 -j $(JOBS) --out build/offset_sigma || test $$? -eq 1
	grep '^offset_sigma,' build/offset_sigma/spec/values.csv

# the rest bench over ten mismatch samples at ss_rclow_110_1v62, where its cycle was found; signoff sim exits 1
# on a missed row, and the figures are still in its table
rest-mismatch: layout
	signoff sim runs/rest_mismatch.toml rest --samples 10 -j $(JOBS) --out build/rest_mismatch || test $$? -eq 1
	cat build/rest_mismatch/spec/table.md

# every corner of runs/crossings.toml unless CORNERS names some; signoff sim exits 1 on a missed row,
# which the table marks, and the table fails on a figure that is missing
crossings: layout
	signoff sim runs/crossings.toml loop offset function startup inner damping rest -j $(JOBS) --samples 0 --out build/crossings $(if $(CORNERS),--corner $(CORNERS)) || test $$? -eq 1
	python3 scripts/crossings_table.py build/crossings/spec/values.csv doc/crossings.rst

operating-points:
	python3 scripts/operating_points.py -j $(JOBS) $(if $(CORNERS),--corner $(CORNERS))

# tt on the schematic only, run by hand
pole-zero:
	python3 scripts/pole_zero_map.py -j $(JOBS)

# the blocks' values for the model at the sweep's corners; signoff sim exits 1 on a missed row, which still
# leaves the values
model-values: layout
	for corner in tt ss_cold ff_hot; do \
	  signoff sim $(CONFIG) model --corner $$corner -j 1 --out build/model_values/$$corner || test $$? -eq 1 || exit 1; \
	  mkdir -p build/model/$$corner; \
	  cp build/model_values/$$corner/spec/model/$$corner/values.json build/model/$$corner/ || exit 1; \
	done

# icarus over every gain code and load at tt, ss_cold and ff_hot, from the values of make model-values, beside
# the transistor settle testbench at the same corners, at G = 2 and at G = 1.25
model-sweep: layout
	for corner in tt ss_cold ff_hot; do \
	  signoff sim $(CONFIG) settle --corner $$corner -j $(JOBS) --out build/model/settle/$$corner || test $$? -eq 1 || exit 1; \
	  signoff sim $(CONFIG) settle --corner $$corner --at gcode=1 --at vlow=0.24 --at vhigh=0.56 --at cload=100p,500p \
	    -j $(JOBS) --out build/model/settle_g1p25/$$corner || test $$? -eq 1 || exit 1; \
	done
	python3 scripts/model_sweep.py -j $(JOBS)

# the model at tt against the datasheet's typical unity-gain frequency; the Cm1 fault's own test
model-check: layout
	python3 scripts/model_check.py

# run by hand after the final CI run, whose build/signoff the table reads and whose name RUN gives
datasheet: layout
	@test -n "$(RUN)" || { echo 'make datasheet needs RUN, for example RUN="CI of 1a2b3c4"' >&2; exit 1; }
	@test -n "$(OFFSET_RUN)" || { echo 'make datasheet needs OFFSET_RUN, the run of make offset-sigma that build/offset_sigma holds' >&2; exit 1; }
	signoff sim runs/datasheet.toml loop settle psrr_sweep noise -j $(JOBS) --corner tt --out build/datasheet
	python3 scripts/datasheet.py --run "$(RUN)" --curves-run "make datasheet on $$(git describe --always --dirty)" \
		--offset-run "$(OFFSET_RUN)" $(if $(MODEL_RUN),--model-run "$(MODEL_RUN)")

lock:
	signoff lock

clean:
	rm -rf build
