# excess-delay main job and checks
TCLSH ?= tclsh
CORNERS = sky130_ss_n40C_1v28 sky130_tt_025C_1v80 sg13g2_slow_1p08V_125C
SIGNED_OFF = sky130_tt_025C_1v80 sg13g2_slow_1p08V_125C
LIBERTY = $(CORNERS:%=build/liberty/xd_%.lib)
SOURCES = $(wildcard tcl/*.tcl kits/*.tcl decks/*.sp) scripts/characterize.tcl
CI_SAMPLE = tests/cases/ci_sample.tcl

# The corners that CI maps and checks, and every corner that the CI sample names
CI_CORNERS = sky130_tt_025C_1v80 sg13g2_slow_1p08V_125C
CI_SAMPLED = sky130_tt_025C_1v80 sg13g2_slow_1p08V_125C sky130_ss_n40C_1v28

# The lowest-supply corners that the playback sample runs at
PLAYBACK_CORNERS = sky130_ss_n40C_1v28 sg13g2_slow_1p08V_125C

# Empty for the whole kit, or a sample list
SAMPLE ?=

.PHONY: all release characterize check unit record map constraints formats wires paths paths-report signoff subset pending playback study study-wires recommend step-proof bench liberty clean FORCE
.PRECIOUS: build/liberty/xd_%.scope

# The path report times sky130's lowest corner with the CI sample's build,
# because the whole build leaves out the launching flop sdfxtp_1 there
all: release
	$(MAKE) study study-wires
	$(MAKE) paths-report SAMPLE=$(CI_SAMPLE)

# Characterise every table at every corner, gate and sign off the whole
# build, write the committed Liberty and record its sha256
release:
	$(MAKE) -j3 characterize
	$(TCLSH) scripts/summary.tcl $(CORNERS)
	$(MAKE) liberty
	$(MAKE) constraints signoff pending
	$(TCLSH) scripts/report.tcl "\`make release\` on $$(env -u OMP_NUM_THREADS nproc) cores"

characterize: $(LIBERTY)

# Rebuild a corner whenever its scope changes between the whole kit and a sample
build/liberty/xd_%.scope: FORCE
	@mkdir -p build/liberty
	@echo "$(SAMPLE)" | cmp -s - $@ || echo "$(SAMPLE)" > $@

build/liberty/xd_%.lib: $(SOURCES) build/liberty/xd_%.scope $(SAMPLE)
	$(TCLSH) scripts/characterize.tcl $* $(if $(SAMPLE),-sample $(SAMPLE))

# Characterise the corners side by side, since each waits on its own rounds,
# and time each step for the budget report
TIMED = bash scripts/timed.sh
CHECKED = SAMPLE=$(CI_SAMPLE) CORNERS="$(CI_CORNERS)"
check:
	$(TIMED) unit $(MAKE) unit
	$(TIMED) record $(MAKE) record
	$(TIMED) characterisation $(MAKE) -j2 $(CI_SAMPLED:%=build/liberty/xd_%.lib) SAMPLE=$(CI_SAMPLE)
	$(TIMED) map $(MAKE) map $(CHECKED)
	$(TIMED) constraints $(MAKE) constraints $(CHECKED)
	$(TIMED) formats $(MAKE) formats $(CHECKED)
	$(TIMED) wires $(MAKE) wires $(CHECKED)
	$(TIMED) paths $(MAKE) paths $(CHECKED)
	$(TIMED) signoff $(MAKE) signoff $(CHECKED)
	$(TIMED) playback $(MAKE) playback $(CHECKED)
	$(TIMED) pending $(MAKE) pending $(CHECKED)

unit:
	$(TCLSH) tests/all.tcl

# Compare each committed Liberty with the sha256 that the release run recorded
record:
	$(TCLSH) scripts/check_record.tcl

map: characterize
	$(TCLSH) scripts/gate_map.tcl $(CORNERS)

# Search the signed-off constraint tables again at off-grid slews
constraints: characterize
	$(TCLSH) scripts/gate_constraints.tcl $(SIGNED_OFF)

# Read every written SPEF into sta with the committed Liberty
formats:
	$(TCLSH) scripts/gate_spef.tcl

# Give n3 of the client's ladder a figure by every wire model inside sta,
# gate the committed wire model on the held-out nets, run the CI sample of
# the wire study and print its histograms inside sta
wires:
	sta -no_splash -exit scripts/wire_sample.tcl
	$(TCLSH) scripts/gate_wires.tcl
	$(TCLSH) scripts/study_wires.tcl -sample
	sta -no_splash -exit scripts/histograms.tcl

# Correlate each kit's path with ngspice inside sta and gate it; the
# lowest sky130 corner stands outside the sign-off and is timed with its
# built Liberty
PATH_LIBERTY = build/liberty/xd_sky130_ss_n40C_1v28.lib
paths: $(PATH_LIBERTY)
	sta -no_splash -exit scripts/gate_paths.tcl

# Run the path gate and write reports/paths.md
paths-report: $(PATH_LIBERTY)
	XD_PATHS_REPORT=reports/paths.md XD_PATHS_RUN="make paths-report$(if $(SAMPLE), SAMPLE=$(SAMPLE))" \
		sta -no_splash -exit scripts/gate_paths.tcl

# Write what [[rebuilt]] compares: the sample's subset of the committed
# Liberty, or all of it for a whole build
subset:
	$(TCLSH) scripts/liberty_subset.tcl $(if $(SAMPLE),-sample $(SAMPLE)) $(SIGNED_OFF)

# Run each sign-off whole; SIGNOFF OPEN exits 0 and SIGNOFF FAIL or ERROR does not
signoff: characterize subset
	signoff run signoff/sky130.toml
	signoff run signoff/sg13g2.toml

# Fit and play back the CI sample arcs inside sta
playback: $(PLAYBACK_CORNERS:%=build/liberty/xd_%.lib)
	sta -no_splash -exit scripts/playback_sample.tcl

# Fit and play back every delay arc of the study cells
study: characterize
	$(TCLSH) scripts/study_cells.tcl

# Run every wire model on the whole net set, and write reports/wires.md
study-wires:
	$(TCLSH) scripts/study_wires.tcl

# Choose the wire model again and write tests/cases/recommended.tcl
recommend:
	$(TCLSH) scripts/study_wires.tcl -recommend

# Run the wire runs of the CI nets again ten times finer, and write reports/wire_step.md
step-proof:
	$(TCLSH) scripts/prove_step.tcl

# Time the moment engine and the wire models on trees of 10^2 to 10^4 nodes
bench:
	$(TCLSH) scripts/bench_moments.tcl
	$(TCLSH) scripts/bench_wires.tcl

pending: characterize
	$(TCLSH) scripts/check_pending.tcl signoff/pending $(CORNERS)

# Copy the signed-off corners to the committed Liberty
liberty: characterize
	cp $(SIGNED_OFF:%=build/liberty/xd_%.lib) liberty/

clean:
	rm -rf build
