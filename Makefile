CONFIG := signoff/riba.toml
CORNER ?= tt
BENCH ?= function
JOBS ?= 2
CORNERS ?=

.PHONY: function sim test signoff crossings operating-points lock clean

function:
	signoff sim $(CONFIG) function --corner tt

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	python3 -m unittest discover -s tests -v

signoff:
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do signoff run $$config || exit 1; done

# every corner of runs/crossings.toml unless CORNERS names some; signoff sim exits 1 on a missed row,
# which the table marks, and the table fails on a figure that is missing
crossings:
	signoff sim runs/crossings.toml loop offset function startup -j $(JOBS) --samples 0 --out build/crossings $(if $(CORNERS),--corner $(CORNERS)) || test $$? -eq 1
	python3 scripts/crossings_table.py build/crossings/spec/values.csv doc/crossings.rst

operating-points:
	python3 scripts/operating_points.py -j $(JOBS) $(if $(CORNERS),--corner $(CORNERS))

lock:
	signoff lock

clean:
	rm -rf build
