# ---------------------------------------------------------------------------
# Makefile  netlists, typical run and tests of the elbamp channel
# ---------------------------------------------------------------------------

CELLS    = elbamp_bias elbamp_ota elbamp_cmfb elbamp_core elbamp_buffer elbamp_network
CONFIGS  = $(wildcard signoff/*.toml)
# xschem finds the cells' symbols from the PWD of its environment and exits
# 10 on the core when make is started without one (env -i), so it is given.
XSCHEM   = PWD=$(CURDIR) xschem -n -s -q -x --rcfile xschem/xschemrc -o build \
           --tcl 'set top_is_subckt 1; set undo_type memory'
NETLISTS = $(CELLS:%=build/%.spice)

# Every Python step runs in this environment. The benches' post scripts call
# python3 by name, so signoff is run with the environment first on PATH.
VENV     = build/venv
RUN      = PATH="$(abspath $(VENV))/bin:$$PATH"

.PHONY: netlists venv sim test dr1 dr4 clean plot-wake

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
sim: netlists venv layout
	$(RUN) signoff sim signoff/elbamp.toml tran --corner tt

# The test command of the README. The tests and each configuration's signoff
# run go at once, and each prints its output as a whole when it ends (make's
# output sync). The command fails if any of them fails.
SIGNOFF_RUNS = $(patsubst signoff/%.toml,test-%,$(filter-out %.limits.toml,$(CONFIGS)))
.PHONY: test-pytest $(SIGNOFF_RUNS)

test: netlists venv layout
	$(MAKE) --no-print-directory -k -j --output-sync=target test-pytest $(SIGNOFF_RUNS)

test-pytest:
	$(RUN) python3 -m pytest -q tests

$(SIGNOFF_RUNS): test-%:
	$(RUN) signoff run signoff/$*.toml

# review runs outside CI, recorded in doc/design_review.rst
dr1: netlists venv layout
	$(RUN) signoff sim signoff/elbamp.toml buffer_gm --out build/dr1 \
	    --corner tt,slow_cold,slow_hot,fast_cold,fast_hot

dr4: netlists venv layout
	$(RUN) signoff sim signoff/elbamp.toml startup --corner slow_cold \
	    --at ramp=100n --at cm_shift=0.3 --out build/dr4

# ---------------------------------------------------------------------------
# Review runs outside CI, recorded in doc/crossings.md
# ---------------------------------------------------------------------------

.PHONY: hd3-sweep hd3-frequency crossings crossings-band

REVIEW     = $(RUN) signoff sim review/crossings.toml -j $(JOBS)
JOBS       = 3
comma      = ,
CORNERS    = tt,slow_cold,slow_hot,fast_cold,fast_hot
PASSIVES   = fast_hot_wcs,fast_cold_wcs,slow_hot_bcs,slow_cold_bcs
HD3_VPEAK  = 6.68m,16.7m,26.7m,33.4m,43.4m,53.5m,68.5m,80.2m,90.2m,100.2m
BLOCKS     = tran stb_differential stb_common_mode stb_buffer buffer_gm hd3_band
WITH_MIXER = tran stb_differential stb_common_mode stb_buffer hd3_band
BAND       = stb_differential stb_common_mode stb_buffer hd3_band cm_error
HD3_TONES  = 100k,200k,500k,1Meg,1.5Meg,2Meg

# HD3 against amplitude at the channel and OTA outputs, the buffer gm that
# explains it, the hd3 run at 3.0 V with and without the input offset, and
# HD3 against frequency
hd3-sweep: netlists venv layout hd3-frequency
	$(REVIEW) hd3_sweep --corner tt,slow_hot --at vpeak=$(HD3_VPEAK) --out build/hd3_sweep/channel
	$(REVIEW) hd3_ota --corner tt,slow_hot --at vpeak=$(HD3_VPEAK) --out build/hd3_sweep/ota
	$(REVIEW) buffer_gm --corner tt,slow_hot --out build/hd3_sweep/buffer_gm
	$(RUN) PYTHONPATH=. python3 review/hd3_mechanism.py build/hd3_sweep
	$(REVIEW) hd3 --corner tt --at vdd=3.0 --out build/hd3_sweep/offset_50mv
	$(REVIEW) hd3_zero_offset --corner tt --at vdd=3.0 --at voff=0 --out build/hd3_sweep/offset_0

# HD3 against frequency at 2.05 Vpp, from the band-edge deck
hd3-frequency: netlists venv layout
	$(REVIEW) hd3_band --corner tt,slow_hot --at fsig=$(HD3_TONES) --out build/hd3_frequency

# $(call crossing,NAME,OPTIONS,BENCHES) runs each bench into its own folder.
# A failed run is listed and the others still run, so that every crossing
# is recorded, and the target fails at the end.
define crossing
	@mkdir -p build/crossings/$(1)
	@for bench in $(3); do \
	    options="$(2)"; \
	    case $$bench in \
	        stb_*)    options="$$options --at cload=10p$(comma)50p";; \
	        hd3_band) options="$$options --at fsig=1Meg$(comma)2Meg";; \
	    esac; \
	    echo "crossing $(1): signoff sim review/crossings.toml $$bench $$options"; \
	    $(REVIEW) $$bench $$options --out build/crossings/$(1)/$$bench \
	        > build/crossings/$(1)/$$bench.log 2>&1 \
	        || echo "$(1) $$bench" >> build/crossings/failed; \
	    grep -v '^buffer_gm .*vcm' build/crossings/$(1)/$$bench.log | tail -n 25; \
	done
endef

# The startup runs come last, because they are the longest.
crossings: netlists venv layout
	@mkdir -p build/crossings
	@rm -f build/crossings/failed
	$(call crossing,corners,--corner $(CORNERS) --schematic,buffer_op)
	$(call crossing,ff_3v0_85c,--corner fast_hot --at vdd=3.0 --schematic,buffer_op)
	$(call crossing,ss_3v6_m40c,--corner slow_cold --at vdd=3.6 --schematic,buffer_op)
	$(call crossing,ff_3v0_85c,--corner fast_hot --at vdd=3.0,$(BLOCKS))
	$(call crossing,ss_3v6_m40c,--corner slow_cold --at vdd=3.6,$(BLOCKS))
	$(call crossing,tt_3v0,--corner tt --at vdd=3.0,$(BLOCKS))
	$(call crossing,passives,--corner $(PASSIVES),$(BLOCKS))
	$(call crossing,cm_shift,--corner slow_cold --at cm_shift=0.3$(comma)-0.3,$(WITH_MIXER))
	$(call crossing,ibias,--corner $(CORNERS) --at ibias=8u$(comma)12u,$(BLOCKS))
	$(call crossing,ff_3v0_85c,--corner fast_hot --at vdd=3.0,startup)
	$(call crossing,ss_3v6_m40c,--corner slow_cold --at vdd=3.6,startup)
	$(call crossing,tt_3v0,--corner tt --at vdd=3.0,startup)
	$(call crossing,passives,--corner $(PASSIVES),startup)
	$(call crossing,cm_shift,--corner slow_cold --at cm_shift=0.3$(comma)-0.3,startup)
	$(call crossing,ibias,--corner $(CORNERS) --at ibias=8u$(comma)12u,startup)
	$(call crossing,late_ibias_1ms,--corner fast_cold --at ramp=1m,startup_slow_ramp)
	@if [ -s build/crossings/failed ]; then echo "failed runs:"; cat build/crossings/failed; exit 1; fi

# The loops, the 1 MHz and 2 MHz tones and the output common mode alone at
# every crossing, for a change that moves only the band edge, the
# compensation and the CMFB.
crossings-band: netlists venv layout
	@mkdir -p build/crossings
	@rm -f build/crossings/failed
	$(call crossing,ff_3v0_85c,--corner fast_hot --at vdd=3.0,$(BAND))
	$(call crossing,ss_3v6_m40c,--corner slow_cold --at vdd=3.6,$(BAND))
	$(call crossing,tt_3v0,--corner tt --at vdd=3.0,$(BAND))
	$(call crossing,passives,--corner $(PASSIVES),$(BAND))
	$(call crossing,cm_shift,--corner slow_cold --at cm_shift=0.3$(comma)-0.3,$(BAND))
	$(call crossing,ibias,--corner $(CORNERS) --at ibias=8u$(comma)12u,$(BAND))
	@if [ -s build/crossings/failed ]; then echo "failed runs:"; cat build/crossings/failed; exit 1; fi

clean:
	rm -rf build

# ---------------------------------------------------------------------------
# Datasheet curves, outside CI
# ---------------------------------------------------------------------------

.PHONY: plots datasheet-tt

PLOTS     = build/plots
MODEL     = $(PLOTS)/model
DATASHEET = $(RUN) signoff sim review/datasheet.toml -j $(JOBS)

# two-tone intermodulation and the power of each block at tt, recorded in
# the datasheet
datasheet-tt: netlists venv layout
	$(DATASHEET) imd --corner tt --out build/imd
	$(DATASHEET) power_blocks --corner tt --out build/power_blocks

# wake picture of the power-down section
plot-wake: netlists venv layout
	$(DATASHEET) wake_up --corner tt --out $(PLOTS)/wake
	$(RUN) PYTHONPATH=. python3 doc/plot_wake.py $(PLOTS)/wake/spec/wake_up/tt doc/plots/wake.png

# HD3 against amplitude and against frequency is read from the runs of make
# hd3-sweep and make hd3-frequency, which this target does not repeat. The
# model's sweep bench writes its two CSV files into its own run folder at
# each corner of the HD3 curves.
plots: netlists venv layout
	$(DATASHEET) ac --corner $(CORNERS) --out $(PLOTS)/ac
	$(DATASHEET) noise --corner tt --at temp=27,85 --out $(PLOTS)/noise
	$(DATASHEET) stb_differential stb_common_mode stb_buffer --corner tt \
	    --at cload=10p,50p --out $(PLOTS)/stb
	$(DATASHEET) step --corner tt --out $(PLOTS)/step
	$(DATASHEET) model_sweep --corner tt,slow_hot --out $(MODEL)
	$(RUN) PYTHONPATH=. python3 doc/plots.py --runs $(PLOTS) --sweep build/hd3_sweep/channel \
	    --frequency build/hd3_frequency --model $(MODEL) --out doc/plots
