CONFIG := signoff/riba.toml
CORNER ?= tt
BENCH ?= function
CROSSINGS := ss_cold_high_supply,ff_hot_low_supply,ss_passives_low,ff_passives_high

.PHONY: function sim test layout picture signoff crossings lock clean

function:
	signoff sim $(CONFIG) function --corner tt

sim:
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

crossings:
	signoff sim runs/crossings.toml offset gain function --samples 0 --corner $(CROSSINGS)
	signoff sim runs/crossings.toml loop --corner $(CROSSINGS) --at cload=100p,500p
	signoff sim runs/crossings.toml startup --corner $(CROSSINGS) --at tramp=1u,1m

lock:
	signoff lock

clean:
	rm -rf build
