# HOIRO build and simulation

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
CONFIG := signoff/hoiro.toml
LEAVES := hoiro_divider hoiro_v2i hoiro_trimres hoiro_mirror hoiro_caps hoiro_comparator hoiro_logic
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
DRAWN := hoiro_comparator
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
BENCHES := $(shell awk '/^\[\[/ {bench = ($$0 == "[[bench]]")} bench && /^name = / {gsub(/"/, "", $$3); print $$3}' $(CONFIG))
CORNERS := tt ss_cold ff_hot
BENCH ?= trim
CORNER ?= tt
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

.PHONY: all netlist layout layout-png sim main test signoff crossings records clean kit kit-layout logic logic-sweep flow datasheet

all: netlist

kit:
	@test -f $(XSCHEMRC) || { echo "error: no $(PDK) kit under $(PDK_ROOT) (missing $(XSCHEMRC))" >&2; exit 2; }

# The drawn blocks are built with the netlists, since every bench simulates their extraction.
netlist: kit $(NETLISTS) layout

kit-layout:
	@test -f $(MAGICRC) || { echo "error: no $(PDK) kit for Magic under $(PDK_ROOT) (missing $(MAGICRC))" >&2; exit 2; }
	@command -v magic >/dev/null || { echo "error: Magic is not installed" >&2; exit 2; }

layout: kit-layout $(LAYOUTS)

# Draw one block into a temporary file, then move it, so a failed run leaves nothing behind.
build/layout/%.gds: layout/%.tcl | kit-layout
	@mkdir -p build/layout
	@rm -f build/layout/$*.tmp.gds
	@echo "drawing $*"
	@magic -dnull -noconsole -rcfile $(MAGICRC) $< build/layout/$*.tmp.gds < /dev/null > build/layout/$*.log 2>&1; \
	  grep -q '^WROTE ' build/layout/$*.log && test -s build/layout/$*.tmp.gds \
	  || { tail -20 build/layout/$*.log; echo "error: Magic drew no layout of $*; see build/layout/$*.log" >&2; rm -f build/layout/$*.tmp.gds; exit 1; }
	@mv build/layout/$*.tmp.gds $@

layout-png: doc/hoiro_comparator_layout.png

doc/hoiro_comparator_layout.png: build/layout/hoiro_comparator.gds layout/render.py
	$(KLAYOUT_PYTHON) layout/render.py $< $@ hoiro_comparator

# Netlist one leaf into a temporary folder, then move it, so a failed run leaves nothing behind.
build/xschem/%.spice: xschem/%.sch | kit
	@mkdir -p build/xschem $(HOME)/.xschem
	@rm -rf build/xschem/$*.tmp && mkdir -p build/xschem/$*.tmp
	@echo "netlisting $*"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem/$*.tmp $< > build/xschem/$*.log 2>&1 \
	  || { cat build/xschem/$*.log; rm -rf build/xschem/$*.tmp; exit 1; }
	@test -s build/xschem/$*.tmp/$*.spice || { echo "error: xschem wrote no netlist for $*" >&2; rm -rf build/xschem/$*.tmp; exit 1; }
	@mv build/xschem/$*.tmp/$*.spice $@ && rm -rf build/xschem/$*.tmp

sim: netlist
	@case " $(BENCHES) " in *" $(BENCH) "*) ;; *) echo "error: unknown bench '$(BENCH)'; benches: $(BENCHES)" >&2; exit 2;; esac
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "error: unknown corner '$(CORNER)'; corners: $(CORNERS)" >&2; exit 2;; esac
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

main: netlist
	signoff sim $(CONFIG) trimmed --corner tt

# RTL benches of the calibration engine, which need no netlist
logic:
	signoff sim $(CONFIG) logic --corner tt --out build/sim/logic

# Sweep of 400 parts over the oscillator law, kept out of the logic bench because it takes about a minute
logic-sweep:
	@rm -rf build/sim/logic-sweep && mkdir -p build/sim/logic-sweep
	SIGNOFF_DIR=build/sim/logic-sweep PYTHONPATH=python $(PYTHON) -m hoiro.logic --sweep

test: netlist
	PYTHONPATH=python $(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run $(CONFIG)

# Shortest bench of each block at the crossings of the ranges, one run folder each
CROSSINGS := ss_cold_hv ff_hot_lv ss_rc_low ff_rc_high ff_cold_hv ff_cold_hv_rc_low
CROSSING_BENCHES := trim loop comparator_delay comparator_tail startup powerup

crossings: netlist
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  echo "$$bench $$corner"; \
	  signoff sim benches/crossings.toml $$bench --corner $$corner --out build/crossings/$$bench-$$corner > build/crossings/$$bench-$$corner.log 2>&1 & \
	done; wait; done
	@grep -h "^row " build/crossings/*.log | sort
	@missing=$$(grep -L "^row " build/crossings/*.log); \
	  if [ -n "$$missing" ]; then echo "error: no figures in $$missing" >&2; exit 1; fi

# Model bench at each corner, then every code and the calibration over supply and temperature on the model
records: netlist
	@rm -rf build/records && mkdir -p build/records
	@for corner in $(CORNERS); do \
	  echo "model $$corner"; \
	  signoff sim $(CONFIG) model --corner $$corner --out build/records/model-$$corner > build/records/model-$$corner.log 2>&1 & \
	done; wait
	@grep -h "^model " build/records/model-*.log | sort
	PYTHONPATH=python $(PYTHON) -m hoiro.records build/records $(CORNERS)

# Calibration engine through the stock OpenROAD flow, timed at its slow and fast corners
flow:
	PYTHONPATH=python $(PYTHON) -m hoiro.flow

# Datasheet plots and table of electrical characteristics from one sign-off run
RUN ?= build/signoff/hoiro
RUN_NAME ?=

datasheet:
	@test -n "$(strip $(RUN_NAME))" || { echo 'error: name the run, for example make datasheet RUN_NAME="CI run of 94afc13, 2026-12-24"' >&2; exit 2; }
	PYTHONPATH=python $(PYTHON) doc/datasheet.py $(RUN) --run "$(RUN_NAME)"

clean:
	rm -rf build
