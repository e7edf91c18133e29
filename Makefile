# ---------------------------------------------------------------------------
# Makefile  netlists, typical run and tests of the elbamp channel
# ---------------------------------------------------------------------------

CELLS    = elbamp_bias elbamp_ota elbamp_cmfb elbamp_core elbamp_buffer elbamp_network
CONFIGS  = $(wildcard signoff/*.toml)
XSCHEM   = xschem -n -s -q -x --rcfile xschem/xschemrc -o build \
           --tcl 'set top_is_subckt 1; set undo_type memory'
NETLISTS = $(CELLS:%=build/%.spice)

# Every Python step runs in this environment. The benches' post scripts call
# python3 by name, so signoff is run with the environment first on PATH.
VENV     = build/venv
RUN      = PATH="$(abspath $(VENV))/bin:$$PATH"

.PHONY: netlists venv sim test dr1 dr4 clean

# a failed xschem run leaves a partial netlist behind
.DELETE_ON_ERROR:

netlists: $(NETLISTS)

# python environment, remade whenever the pins change
venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# xschem exits 0 on some failures, so an empty netlist is caught here. Some
# runs write no netlist where HOME has no .xschem, so the folder is made first.
build/%.spice: xschem/%.sch xschem/*.sym
	@mkdir -p build "$$HOME/.xschem"
	$(XSCHEM) $<
	@grep -q '^\.subckt $*\b' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

build/elbamp_core.spice: xschem/elbamp_ota.sch xschem/elbamp_cmfb.sch

# core layout
# Magic waits at its console after a script error, so it reads /dev/null and
# the rule checks that the GDS was written.
.PHONY: layout layout-png
MAGIC    = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
GDS      = build/layout/elbamp_core.gds

layout: $(GDS)

$(GDS): layout/elbamp_core.tcl layout/extblock.py
	@mkdir -p build/layout
	rm -f $@
	$(MAGIC) layout/elbamp_core.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/magic.log; echo "no $@"; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

# picture of the core for the datasheet, outside CI
layout-png: layout
	$(PYTHON_EXE) layout/plot.py $(GDS) doc/elbamp_core_layout.png

# channel at typical
sim: netlists venv
	$(RUN) signoff sim signoff/elbamp.toml tran --corner tt

# the test command of the README
test: netlists venv layout
	$(RUN) python3 -m pytest -q tests
	for config in $(filter-out %.limits.toml,$(CONFIGS)); do $(RUN) signoff run $$config || exit 1; done

# review runs outside CI, recorded in doc/design_review.md
dr1: netlists venv
	$(RUN) signoff sim signoff/elbamp.toml buffer_gm --out build/dr1 \
	    --corner tt,slow_cold,slow_hot,fast_cold,fast_hot

dr4: netlists venv
	$(RUN) signoff sim signoff/elbamp.toml startup --corner slow_cold \
	    --at ramp=100n --at cm_shift=0.3 --out build/dr4

clean:
	rm -rf build
