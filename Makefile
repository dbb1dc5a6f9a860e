# excess-delay main job and checks
TCLSH ?= tclsh
CORNERS = sky130_ss_n40C_1v28 sky130_tt_025C_1v80 sg13g2_slow_1p08V_125C
SIGNED_OFF = sky130_tt_025C_1v80 sg13g2_slow_1p08V_125C
LIBERTY = $(CORNERS:%=build/liberty/xd_%.lib)
SOURCES = $(wildcard tcl/*.tcl kits/*.tcl decks/*.sp) scripts/characterize.tcl

.PHONY: all characterize check unit map signoff pending liberty clean

all:
	$(MAKE) -j3 characterize
	$(TCLSH) scripts/summary.tcl $(CORNERS)

characterize: $(LIBERTY)

build/liberty/xd_%.lib: $(SOURCES)
	$(TCLSH) scripts/characterize.tcl $*

# Characterise the corners side by side, since each waits on its own rounds
check: unit
	$(MAKE) -j3 characterize
	$(MAKE) map signoff pending

unit:
	$(TCLSH) tests/all.tcl

map: characterize
	$(TCLSH) scripts/gate_map.tcl $(CORNERS)

# Run each sign-off whole; SIGNOFF OPEN exits 0 and SIGNOFF FAIL or ERROR does not
signoff: characterize
	signoff run signoff/sky130.toml
	signoff run signoff/sg13g2.toml

pending: characterize
	$(TCLSH) scripts/check_pending.tcl signoff/pending $(CORNERS)

# Copy the signed-off corners to the committed Liberty
liberty: characterize
	cp $(SIGNED_OFF:%=build/liberty/xd_%.lib) liberty/

clean:
	rm -rf build
