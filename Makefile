# danlay build

PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
CONFIGS := primitives ttd monitor

# Python with the klayout module, which draws the npn13G2 PCells
PYTHON_EXE ?= python3
export PYTHON_EXE

# instances that must sit in a guard ring, as CELL:INSTANCE with INSTANCE a path (make ttd draws them)
GUARD_PAIRS ?= ttd:in/pair ttd:casc/pair ttd:src/pair
GUARD_DIR ?= build/mag
GUARD_GAP ?= 2

.DEFAULT_GOAL := signoff
.PHONY: all gds smoke ttd monitor corner-table views test signoff studies clean check-guard check-startup

all: gds views

gds: smoke ttd

smoke:
	$(MAGIC) smoke/layout.tcl </dev/null

ttd:
	$(MAGIC) ttd/layout.tcl </dev/null

monitor:
	@echo "monitor: no layout yet, the schematic is simulated as it is"

# ring frequencies of tt, ss and ff at 1.2 V for the monitor's read-out
corner-table:
	tclsh monitor/corner_table.tcl

# the monitor's start-up rows at tt, the command of its start-up fault
check-startup:
	tclsh monitor/startup_check.tcl tt

# no hand-over view is built yet
views:

test:
	tclsh tests/all.tcl

# An empty list fails, so that a lost variable cannot pass for a proof.
check-guard:
	@test -n "$(strip $(GUARD_PAIRS))" || { echo "check-guard: GUARD_PAIRS names no CELL:INSTANCE"; exit 2; }
	@mkdir -p build
	@status=0; \
	for pair in $(GUARD_PAIRS); do \
	    cell=$${pair%%:*}; instance=$${pair#*:}; \
	    if [ "$$cell" = "$$pair" ] || [ -z "$$cell" ] || [ -z "$$instance" ]; then \
	        echo "check-guard: '$$pair' is not CELL:INSTANCE"; status=2; continue; \
	    fi; \
	    echo "check-guard: $$instance in $$cell"; \
	    $(MAGIC) checks/guard_ring.tcl $$cell $$instance -gap $(GUARD_GAP) -dir $(GUARD_DIR) \
	        </dev/null >build/check-guard.log 2>&1; code=$$?; \
	    grep -E '^(guard ring|ring check)' build/check-guard.log || cat build/check-guard.log; \
	    [ $$code -eq 0 ] || [ $$status -eq 2 ] || status=$$code; \
	done; \
	exit $$status

signoff: all
	@for config in $(CONFIGS); do signoff run signoff/$$config.toml || exit 1; done

clean:
	rm -rf build

# switch sizing, PMOS finger and input topology studies
studies:
	mkdir -p build/studies
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/studies/
	cd build/studies && ngspice -b $(CURDIR)/ttd/studies/switch.sp > switch.out 2>&1
	grep -E "width =|delay" build/studies/switch.out
	cd build/studies && ngspice -b $(CURDIR)/ttd/studies/pmos_finger.sp > pmos_finger.out 2>&1
	grep -E "fingers =" build/studies/pmos_finger.out
	tclsh ttd/studies/topology.tcl
