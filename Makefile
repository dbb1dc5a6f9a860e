# excess-delay main job and checks
TCLSH ?= tclsh
CORNERS = sky130_ss_n40C_1v28 sky130_tt_025C_1v80 sg13g2_slow_1p08V_125C
LIBERTY = $(CORNERS:%=build/liberty/xd_%.lib)
SOURCES = $(wildcard tcl/*.tcl kits/*.tcl decks/*.sp) scripts/characterize.tcl

.PHONY: all characterize check unit signoff pending clean

all: characterize
	$(TCLSH) scripts/summary.tcl $(CORNERS)

characterize: $(LIBERTY)

build/liberty/xd_%.lib: $(SOURCES)
	$(TCLSH) scripts/characterize.tcl $*

check: unit characterize signoff pending

unit:
	$(TCLSH) tests/all.tcl

# Run each sign-off whole; SIGNOFF OPEN exits 0 and SIGNOFF FAIL or ERROR does not
signoff: characterize
	signoff run signoff/sky130.toml
	signoff run signoff/sg13g2.toml

pending: characterize
	$(TCLSH) scripts/check_pending.tcl signoff/pending $(CORNERS)

clean:
	rm -rf build
