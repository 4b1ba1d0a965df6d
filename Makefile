CONFIG := signoff/riba.toml
CORNER ?= tt
BENCH ?= function
JOBS ?= 2
CORNERS ?=

.PHONY: function sim test layout picture signoff crossings operating-points pole-zero model-sweep lock clean

function: layout
	signoff sim $(CONFIG) function --corner tt

sim: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	python3 -m unittest discover -s tests -v

# magic exits 0 after a script error, so the gds is only there when the script ran to its end
layout:
	rm -f build/layout/riba_core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/riba_core.tcl </dev/null
	test -s build/layout/riba_core.gds

picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/riba_core.gds layout/riba_core.png

signoff: layout
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do signoff run $$config || exit 1; done

# every corner of runs/crossings.toml unless CORNERS names some; signoff sim exits 1 on a missed row,
# which the table marks, and the table fails on a figure that is missing
crossings: layout
	signoff sim runs/crossings.toml loop offset function startup -j $(JOBS) --samples 0 --out build/crossings $(if $(CORNERS),--corner $(CORNERS)) || test $$? -eq 1
	python3 scripts/crossings_table.py build/crossings/spec/values.csv doc/crossings.rst

operating-points:
	python3 scripts/operating_points.py -j $(JOBS) $(if $(CORNERS),--corner $(CORNERS))

# tt on the schematic only, run by hand
pole-zero:
	python3 scripts/pole_zero_map.py -j $(JOBS)

# icarus over every gain code and load at tt, ss_cold and ff_hot, from the values of make model-values
model-sweep:
	python3 scripts/model_sweep.py -j $(JOBS)

lock:
	signoff lock

clean:
	rm -rf build
