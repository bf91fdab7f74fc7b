# KOTIA build: xschem leaf netlists, PRBS stimulus, tests and sign-off runs.
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
LEAVES := tia_core fb_gate gate_buf tia_dummy track_ref track_ota gate_pump out_stage bias_gen gain_shunts shunt_gate shunt_drive gain_load gain_cancel ovl_clamp
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIG := signoff/kotia.toml

.PHONY: all setup netlists stim oxide layout layout-plot test prbs-tt signoff plots clean sweeps eye15 powerup gain-settle gain-overload overload overload-mismatch overload-steps gain-tables
all: setup netlists stim oxide layout

# Tools: the EDA tools and signoff come with the machine; tclsh and make are Debian's.
setup:
	@for tool in ngspice xschem magic signoff; do command -v $$tool >/dev/null || { echo "$$tool is needed and is not on PATH"; exit 1; }; done
	@command -v tclsh >/dev/null || { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq tcl; }

netlists: $(NETLISTS)

# xschem needs ~/.xschem, and in-memory undo when several run at once.
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* (see build/xschem/$*.log)"; exit 1; }

# The thin-oxide check of the benches of the running TIA: every 1.8 V device on a net of the pumped rail's domain,
# and every one in the canceller (gain_cancel, on the word's edges), found in the netlists, so that a device added
# to the circuit is checked without a list to keep.
OXIDE_SOURCES := cells/kotia.spice cells/gain_ctrl.spice cells/ovl_clamp_wired.spice cells/junctions.spice cells/out_stage_wells.spice $(NETLISTS)
oxide: build/oxide/oxide_meas.inc
build/oxide/oxide_meas.inc: scripts/oxide_list.tcl $(OXIDE_SOURCES)
	tclsh scripts/oxide_list.tcl build/oxide $(OXIDE_SOURCES)

# 381 bits: dark until 0.3 us (offset), one PRBS7 period to settle the data path, two periods scored.
stim: build/stim/prbs7.spice build/stim/cid.spice build/stim/prbs7_unit.spice build/stim/cid_unit.spice build/stim/overload.spice \
  build/stim/recovery.spice
build/stim/prbs7.spice: scripts/prbs.tcl
	@mkdir -p build/stim
	tclsh scripts/prbs.tcl build/stim -name prbs7 -bits 381 -score_from 127 -t0 0.3e-6

# The stepped benches' unit PRBS7, scaled in the deck: dark until 50 ns, one period to settle, one scored.
build/stim/prbs7_unit.spice: scripts/prbs.tcl
	@mkdir -p build/stim
	tclsh scripts/prbs.tcl build/stim -name prbs7_unit -bits 254 -score_from 127 -t0 0.05e-6 -high 1

# Overload: PRBS7 at -8 dBm (230 uA p-p) for two periods and a bit (255 bits, ending on a zero), then the
# recovery: PRBS7 at 10 uA p-p from the next bit boundary for two periods, every bit scored from the first.
build/stim/overload.spice: scripts/prbs.tcl
	@mkdir -p build/stim
	tclsh scripts/prbs.tcl build/stim -name overload -bits 255 -score_from 127 -t0 0.3e-6 -high 230e-6

build/stim/recovery.spice: scripts/prbs.tcl
	@mkdir -p build/stim
	tclsh scripts/prbs.tcl build/stim -name recovery -bits 254 -score_from 0 -t0 1.939660493827e-6

# 72 ones then 72 zeros inside the scored part of the second PRBS7 period: 398 bits in all.
build/stim/cid.spice: scripts/prbs.tcl
	@mkdir -p build/stim
	tclsh scripts/prbs.tcl build/stim -name cid -bits 254 -score_from 127 -t0 0.3e-6 -cid 72 -cid_at 190

# The same at a unit amplitude, scaled in the stepped CID deck (gain_cid).
build/stim/cid_unit.spice: scripts/prbs.tcl
	@mkdir -p build/stim
	tclsh scripts/prbs.tcl build/stim -name cid_unit -bits 254 -score_from 127 -t0 0.3e-6 -cid 72 -cid_at 190 -high 1

# tia_core's layout from its Magic Tcl script, with Magic's DRC count (a few seconds); signoff judges it.
layout:
	@mkdir -p build/gds; rm -f build/gds/tia_core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc layout/tia_core.tcl > build/gds/tia_core.log 2>&1
	@grep "Magic DRC" build/gds/tia_core.log; test -s build/gds/tia_core.gds

# Datasheet picture of that layout, doc/plots/tia_core_layout.png (ImageMagick's convert renders the SVG).
layout-plot: layout
	@mkdir -p build/plot
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc layout/plot_tia_core.tcl > build/plot/tia_core_layout.log 2>&1
	@grep "tia_core layout" build/plot/tia_core_layout.log

# Every suite runs, and the target fails if any did.
test: setup
	@status=0; for suite in tests/*.test; do echo "== $$suite"; tclsh $$suite || status=1; done; exit $$status

# The main job: the PRBS7 run of the whole TIA at the typical corner, with its figures. signoff sim words its rows
# "on the schematic" because the other leaves are schematics; the line after it says what tia_core ran from.
prbs-tt: all
	@started=$$(date +%s); signoff sim $(CONFIG) prbs --corner tt --out build/prbs-tt || exit 1; \
	grep -q 'extracted by Magic' build/prbs-tt/netlists/tia_core.spice || { echo "prbs-tt: tia_core did not run from its layout"; exit 1; }; \
	echo "prbs-tt: tia_core from its extracted layout (build/prbs-tt/netlists/tia_core.spice), the other leaves schematic; $$(( $$(date +%s) - started )) s"

# Datasheet: the power-up time to 0.1 % and 1 % of the settled feedback ratio at the five corners, after the
# supply's 0.1 us ramp and the bias's step.
powerup: all
	signoff sim $(CONFIG) powerup --samples 0 --out build/powerup

# The lowest step's overload: PRBS7 at step 7 at 1, 1.5, 2 and 3 mA p-p (the shares of its 1.28 mA full scale) at
# the five corners, two runs at a time; the largest amplitude each corner takes with every smaller one (aim 3 mA).
# signoff sim exits non-zero on the rows' misses, which are the point here; a crashed run has no result line.
OVERLOAD_UA := 1000,1500,2000,3000
OVERLOAD_SHARES := 0.78125,1.171875,1.5625,2.34375
OVERLOAD_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
gain-overload: all
	tclsh tests/gain_overload.test
	-signoff sim -j 2 $(CONFIG) gain_prbs --corner $(OVERLOAD_CORNERS) --samples 0 --at step=7 --at fs_share=$(OVERLOAD_SHARES) \
	  --out build/gain-overload > build/gain-overload.log
	tclsh scripts/gain_overload.tcl build/gain-overload.log $(OVERLOAD_CORNERS) $(OVERLOAD_UA)

# Light too strong for the selected step (benches/overload.sp): the top step at -8 dBm, then 10 uA p-p, at the five
# corners, two at a time: Mfb's gate-source, the thin oxide, the clamp's state and the recovery.
overload: all
	tclsh tests/overload.test
	-signoff sim -j 2 $(CONFIG) overload --samples 0 --out build/overload > build/overload.log
	@grep -h "^overload\|^row" build/overload.log || { echo "overload: no result line (see build/overload.log)"; exit 1; }

# The same -8 dBm case over 12 fixed-seed mismatch samples a corner (not in CI, about 90 s of CPU a sample), two at a
# time. The overload rows have no samples of their own, so the row lines judge each corner's nominal run only; the
# samples' ranges (Mfb, the oxide, the switch's gate, the margin) are the "overload ... mismatch:" lines, printed here
# to be read, not judged, and every sample's log is under build/overload-mismatch/spec/overload.
OVERLOAD_MISMATCH_CORNERS ?= ss_cold,ss_hot,ff_cold,ff_hot
overload-mismatch: all
	tclsh tests/overload.test
	-signoff sim -j 2 $(CONFIG) overload --corner $(OVERLOAD_MISMATCH_CORNERS) --samples 12 --out build/overload-mismatch > build/overload-mismatch.log
	@grep -h "^overload .* mismatch:" build/overload-mismatch.log || { echo "overload-mismatch: no mismatch line (see build/overload-mismatch.log)"; exit 1; }
	@grep -h "^row" build/overload-mismatch.log

# Light too strong for the lower steps, where the clamp is not armed (design notes, "The overload clamp at the lower
# steps"): -8 dBm at steps 1-3 and 2 x full scale (20 uA x 2^s p-p) at steps 1-5, at ff_hot and ss_hot; and the top
# step at 2-7 x full scale at ff_hot, between its full scale and -8 dBm. Two at a time, about 90 s of CPU a run (23
# runs). Not in CI: these cases are open (gain_clamps in signoff/pending).
overload-steps: all
	tclsh tests/overload.test
	-signoff sim -j 2 $(CONFIG) overload --corner ff_hot,ss_hot --samples 0 --at step=1,2,3 \
	  --out build/overload-steps/dbm8 > build/overload-steps-dbm8.log
	-for s in 1 2 3 4 5; do signoff sim -j 2 $(CONFIG) overload --corner ff_hot,ss_hot --samples 0 --at step=$$s \
	  --at light=$$((20 << s))e-6 --out build/overload-steps/fs2_$$s > build/overload-steps-fs2_$$s.log; done
	-signoff sim -j 2 $(CONFIG) overload --corner ff_hot --samples 0 --at step=0 \
	  --at light=20e-6,25e-6,30e-6,35e-6,40e-6,45e-6,70e-6 --out build/overload-steps/top_mid > build/overload-steps-top_mid.log
	@grep -h "^overload" build/overload-steps-*.log || { echo "overload-steps: no result line (see build/overload-steps-*.log)"; exit 1; }

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build

# Datasheet curves (committed in doc/plots with their generator, scripts/plots.tcl).
plots: all
	@command -v gnuplot >/dev/null || { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox; }
	signoff sim $(CONFIG) ac prbs model --samples 0 --out build/plots-run
	tclsh scripts/plots.tcl build/plots-run doc/plots

# The datasheet's gain-control tables (scripts/gain_tables.tcl) from a sign-off run's folders, by default the last
# `make signoff` or CI run; REF = a folder of reference runs (r_ac_C, r_nz_C, r_dc_C) adds the top step against them.
SPEC_RUN ?= build/signoff/kotia/spec
gain-tables:
	tclsh tests/gain_tables.test
	tclsh scripts/gain_tables.tcl $(SPEC_RUN) $(REF) > build/gain_tables.md
	@echo "gain-tables: build/gain_tables.md"

# Records too long for CI (scripts/sweeps.tcl): linearity to 10 uA at the corners, Zt against temperature from
# the model, input noise to 1 GHz; tables in build/sweeps, PNGs in doc/plots, figures against their limits.
sweeps: all
	@command -v gnuplot >/dev/null || { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox; }
	tclsh tests/sweeps.test
	tclsh scripts/sweeps.tcl

# The gain walk held 10 us at every step, dark (scripts/gain_walk.tcl settle): each switch's dip and the time until
# the shunts' line, Mfb's gate and the output stay within 2 mV; two corners at a time, each in build/gain_settle/CORNER
# (its log beside it, CORNER.txt).
GAIN_SETTLE_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
gain-settle: all
	rm -rf build/gain_settle
	$(MAKE) --no-print-directory -j2 $(GAIN_SETTLE_CORNERS:%=build/gain_settle/%.txt)
	@for c in $(GAIN_SETTLE_CORNERS); do echo "== $$c"; grep -h "settle_max_us\|: switch" build/gain_settle/$$c/spec/gain_settle/$$c/command.log; done
	tclsh scripts/gain_tables.tcl -settle build/gain_settle

build/gain_settle/%.txt:
	@mkdir -p build/gain_settle
	signoff sim $(CONFIG) gain_settle --corner $* --samples 0 --out build/gain_settle/$* > $@.tmp 2>&1 || { cat $@.tmp; exit 1; }
	mv $@.tmp $@

# The Verilog-A model through all of PRBS15 at tt, ss_cold and ff_hot, parameters fitted from this run's block
# runs, with its .noise density added as a seeded current: eye figures per corner, doc/plots/eye15.png.
# Two corners at a time; build/eye15/CORNER holds each corner's decks, logs and waveform.
EYE15_CORNERS := tt ss_cold ff_hot
eye15: all
	@command -v gnuplot >/dev/null || { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox; }
	tclsh tests/eye.test
	rm -rf build/eye15
	$(MAKE) --no-print-directory -j2 $(EYE15_CORNERS:%=build/eye15/%/figures.txt)
	tclsh scripts/eye15.tcl plot build/eye15 doc/plots/eye15.png $(EYE15_CORNERS)

build/eye15/%/figures.txt:
	tclsh scripts/eye15.tcl corner $* build/eye15/$*
