# danlay build

PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
CONFIGS := primitives ttd

.DEFAULT_GOAL := signoff
.PHONY: all gds smoke ttd views test signoff studies clean

all: gds views

gds: smoke ttd

smoke:
	$(MAGIC) smoke/layout.tcl </dev/null

ttd:
	$(MAGIC) ttd/layout.tcl </dev/null

# no hand-over view is built yet
views:

test:
	tclsh tests/all.tcl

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
