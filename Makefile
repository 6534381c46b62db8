PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON ?= python3
CELLS := bias infollow mixer_core lo_buffer out_driver probe_mux
CORNERS := tt ss_cold ff_hot
CROSSINGS := ss_hot_lv_rlow ff_hot_lv ss_cold_rlow ff_hot_rhigh
COMBINED := $(PDK_ROOT)/$(PDK)/libs.tech/combined
# kit standard cells, whose buffers drive the probe mux lines in the benches
STD_CELLS := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all netlists corners block sim model schematic_run plots signoff_run test mismatch crossings crossing_chain layout clean

all: netlists corners

# NETLISTS
netlists: $(CELLS:%=build/xschem/%.spice) build/std_cells.spice

build/std_cells.spice:
	@mkdir -p build
	@test -s $(STD_CELLS) || { echo "no kit standard cells at $(STD_CELLS)"; exit 1; }
	ln -sf $(STD_CELLS) $@

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; cat build/xschem/$*.log; exit 1; }

# LAYOUT
# Each script runs in build/layout and writes CELL.gds there, from the kit's
# devices placed by Magic's own generators.
DRAWN := infollow mixer_core
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > $*.log 2>&1 < /dev/null || { tail -30 $*.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; tail -30 build/layout/$*.log; exit 1; }

# CORNER HEADERS FOR BLOCK DECKS
corners: $(CORNERS:%=build/corners/%.spice) $(CROSSINGS:%=build/corners/%.spice)

build/corners/tt.spice: FET = tt
build/corners/tt.spice: RC = res_typical__cap_typical
build/corners/tt.spice: PAR = res_nom cap_nom
build/corners/tt.spice: COND = 27 1.8
build/corners/ss_cold.spice: FET = ss
build/corners/ss_cold.spice: RC = res_high__cap_high
build/corners/ss_cold.spice: PAR = res_high cap_high
build/corners/ss_cold.spice: COND = -40 1.62
build/corners/ff_hot.spice: FET = ff
build/corners/ff_hot.spice: RC = res_low__cap_low
build/corners/ff_hot.spice: PAR = res_low cap_low
build/corners/ff_hot.spice: COND = 105 1.98

build/corners/ss_hot_lv_rlow.spice: FET = ss
build/corners/ss_hot_lv_rlow.spice: RC = res_low__cap_low
build/corners/ss_hot_lv_rlow.spice: PAR = res_low cap_low
build/corners/ss_hot_lv_rlow.spice: COND = 105 1.62
build/corners/ff_hot_lv.spice: FET = ff
build/corners/ff_hot_lv.spice: RC = res_low__cap_low
build/corners/ff_hot_lv.spice: PAR = res_low cap_low
build/corners/ff_hot_lv.spice: COND = 105 1.62
build/corners/ss_cold_rlow.spice: FET = ss
build/corners/ss_cold_rlow.spice: RC = res_low__cap_low
build/corners/ss_cold_rlow.spice: PAR = res_low cap_low
build/corners/ss_cold_rlow.spice: COND = -40 1.62
build/corners/ff_hot_rhigh.spice: FET = ff
build/corners/ff_hot_rhigh.spice: RC = res_high__cap_high
build/corners/ff_hot_rhigh.spice: PAR = res_high cap_high
build/corners/ff_hot_rhigh.spice: COND = 105 1.98

build/corners/%.spice: Makefile
	@mkdir -p build/corners
	@{ echo "* corner $* for block decks"; \
	  echo ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"; \
	  echo ".include $(COMBINED)/continuous/parameters_fet_$(FET).spice"; \
	  for p in $(PAR); do echo ".include $(COMBINED)/continuous/parameters_$$p.spice"; done; \
	  for m in global fet bjt diodes resistors capacitors; do echo ".include $(COMBINED)/continuous/models_$$m.spice"; done; \
	  echo ".include $(COMBINED)/corners/$(FET).spice"; \
	  echo ".include $(COMBINED)/corners/$(FET)/specialized_cells.spice"; \
	  echo ".include $(COMBINED)/rescap/$(RC).spice"; \
	  echo ".include $(COMBINED)/rescap/$(RC)__lin.spice"; \
	  set -- $(COND); echo ".temp $$1"; echo ".param vdd=$$2"; } > $@

clean:
	rm -rf build

# BLOCK DECKS
# make block DECK=bias_op CORNER=tt runs bench/blocks/bias_op.spice in build/blocks/bias_op/tt.
# NGVARS=name sets an ngspice variable that a deck may test (noise_held: bias_bypass).
DECK ?= bias_op
CORNER ?= tt
NGVARS ?=
RUN_DIR = build/blocks/$(DECK)/$(CORNER)

# scripts run after a deck, in its folder, and the figures that it must print
BLOCK_POST_noise_held = $(PYTHON) $(CURDIR)/bench/noise.py noise_a noise_b
BLOCK_FIGURES_noise_held = onoise_uv_a onoise_uv_b onoise_uv density_nv mixer_load_uv poly_uv
BLOCK_FIGURES_probe_mux_ac = idvdd_ua idd_ma r_series_ohm c_psel_ff loss_135m_db loss_1g_db pole_ghz pole_50_ghz \
  isolation_1g_db isolation_135m_db isolation_psel_1g_db isolation_psel_135m_db switch_noise_nv psel_noise_nv \
  tap_leak_na match_1g_db match_1g_deg
BLOCK_FIGURES_substrate_ac = z_inj0_tap0_135m_ohm z_inj0_tap1_135m_ohm z_inj0_tap2_135m_ohm z_inj0_tap3_135m_ohm \
  z_inj0_sub_135m_ohm z_inj0_tap0_1g_ohm z_inj0_tap1_1g_ohm z_inj0_tap2_1g_ohm z_inj0_tap3_1g_ohm z_inj0_sub_1g_ohm \
  z_inj1_tap0_135m_ohm z_inj1_tap1_135m_ohm z_inj1_tap2_135m_ohm z_inj1_tap3_135m_ohm z_inj1_sub_135m_ohm \
  z_inj1_tap0_1g_ohm z_inj1_tap1_1g_ohm z_inj1_tap2_1g_ohm z_inj1_tap3_1g_ohm z_inj1_sub_1g_ohm \
  zin_inj0_135m_ohm zin_inj0_1g_ohm zin_inj1_135m_ohm zin_inj1_1g_ohm \
  ratio_tap1_tap2_inj0_135m_db ratio_tap1_tap2_inj0_1g_db ratio_tap1_tap2_inj0_change_db \
  ratio_tap2_tap3_inj0_135m_db ratio_tap2_tap3_inj0_1g_db ratio_tap2_tap3_inj0_change_db \
  ratio_tap1_tap2_inj1_135m_db ratio_tap1_tap2_inj1_1g_db ratio_tap1_tap2_inj1_change_db \
  ratio_tap2_tap3_inj1_135m_db ratio_tap2_tap3_inj1_1g_db ratio_tap2_tap3_inj1_change_db \
  depth_tap0_db depth_tap1_db depth_tap2_db depth_tap3_db depth_sub_db

block: build/corners/$(CORNER).spice
	@mkdir -p $(RUN_DIR)
	@ln -sf $(CURDIR)/build/corners/$(CORNER).spice $(RUN_DIR)/corner.spice
	@ln -sf $(STD_CELLS) $(RUN_DIR)/std_cells.spice
	@printf 'set num_threads=1\nset ngbehavior=hsa\n$(foreach v,$(NGVARS),set $(v)\n)' > $(RUN_DIR)/.spiceinit
	cd $(RUN_DIR) && ngspice -b $(CURDIR)/bench/blocks/$(DECK).spice > run.log 2>&1 || { tail -20 run.log; exit 1; }
	$(if $(BLOCK_POST_$(DECK)),cd $(RUN_DIR) && $(BLOCK_POST_$(DECK)) >> run.log 2>&1 || { tail -5 run.log; exit 1; })
	@for figure in $(BLOCK_FIGURES_$(DECK)); do \
	  grep -Eq "^$$figure += +[-+0-9.eE]+$$" $(RUN_DIR)/run.log || { echo "$(DECK) printed no $$figure"; exit 1; }; done
	@grep -E '^[a-z_0-9]+ += +[^ ]+$$' $(RUN_DIR)/run.log || { echo "$(DECK) printed no figures"; exit 1; }

# MAIN JOB AND TESTS
sim: netlists layout
	signoff sim signoff/submon.toml chain --corner tt

# the error and noise model at one corner, on the extracted core
model: netlists layout
	signoff sim signoff/submon.toml model --corner $(CORNER) --out build/signoff/model_$(CORNER)

# every row on the schematic netlists alone, for the datasheet's side-by-side table
SCHEMATIC_CONFIG := build/submon_schematic.toml
schematic_run: netlists
	@mkdir -p build
	$(PYTHON) doc/schematic_config.py signoff/submon.toml $(SCHEMATIC_CONFIG)
	@$(STAMP) > build/signoff/$(basename $(notdir $(SCHEMATIC_CONFIG))).run
	signoff run $(SCHEMATIC_CONFIG) --only spec

# datasheet plots from a whole run (RUN; its stamp names it unless LABEL is given)
# and its model run at tt (NOISE)
RUN ?= build/signoff/submon/spec
NOISE ?= $(RUN)/model/tt/noise_estimate.csv
LABEL ?=
plots: layout
	$(PYTHON) doc/plots.py --run $(RUN) $(if $(LABEL),--label "$(LABEL)") --noise $(NOISE)

# The stamp beside each run's folder names the commit, the count of
# uncommitted changes and the start, because signoff empties the folder and
# the tables in the documents must name the run that they come from.
STAMP = mkdir -p build/signoff && { echo "commit $$(git rev-parse --short HEAD)"; \
	  echo "changes $$(git status --porcelain --untracked-files=no | wc -l)"; \
	  echo "started $$(date -u '+%Y-%m-%d %H:%M')"; }

CONFIG ?= signoff/submon.toml
signoff_run: netlists layout
	@$(STAMP) > build/signoff/$(basename $(notdir $(CONFIG))).run
	signoff run $(CONFIG)

test: netlists layout
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  name=$$(basename $$config .toml); $(STAMP) > build/signoff/$$name.run; \
	  signoff run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# MISMATCH RECORD
# The LO feedthrough bench with fixed-seed mismatch samples at tt, outside CI.
# MISMATCH_SAMPLES=4 MISMATCH_DOC=build/mismatch.md tries the target quickly.
MISMATCH_SAMPLES ?= 100
MISMATCH_DOC ?= doc/mismatch.md
SIM_JOBS ?= 2
MISMATCH_COMMAND = signoff sim signoff/submon.toml loft --corner tt --samples $(MISMATCH_SAMPLES) -j $(SIM_JOBS) --out build/mismatch
mismatch: netlists layout
	@status=0; $(MISMATCH_COMMAND) > build/mismatch.log 2>&1 || status=1; \
	tail -4 build/mismatch.log; \
	$(PYTHON) doc/mismatch_record.py --run build/mismatch --log build/mismatch.log \
	  --samples $(MISMATCH_SAMPLES) --command "$(MISMATCH_COMMAND)" --out $(MISMATCH_DOC) || status=1; \
	echo "wrote $(MISMATCH_DOC)"; exit $$status

# CROSSINGS
# Each block's shortest bench once at each crossing, outside CI. The chain
# bench runs in a wrapper of its own, because signoff sim moves only temp and
# vdd of a locked corner.
CROSSING_DECKS := bias_op infollow_ac lo_buffer_tran out_driver_ac headroom_op
CROSSINGS_DOC ?= doc/crossings.md
CASE ?= ss_hot_lv_rlow
CHAIN_POST = $(shell $(PYTHON) -c 'import tomllib; print(next(b["post"] for b in tomllib.load(open("signoff/submon.toml", "rb"))["bench"] if b["name"] == "chain"))')

crossings: netlists corners
	@status=0; for case in $(CROSSINGS); do \
	  rm -f $(CROSSING_DECKS:%=build/blocks/%/$$case/run.log) build/crossings/$$case/figures.log; \
	  for deck in $(CROSSING_DECKS); do \
	    $(MAKE) -s block DECK=$$deck CORNER=$$case > /dev/null || { echo "$$deck did not run at $$case"; status=1; }; \
	  done; \
	  $(MAKE) -s crossing_chain CASE=$$case > /dev/null || { echo "chain did not run at $$case"; status=1; }; \
	done; \
	$(PYTHON) doc/crossings_record.py --command "make crossings" --out $(CROSSINGS_DOC) $(CROSSINGS) || status=1; \
	echo "wrote $(CROSSINGS_DOC)"; exit $$status

# The chain at a crossing takes the drawn cells from their extraction
# (capacitance only), as the signoff runs do.
EXTRACTED := $(DRAWN:%=build/extracted/%.spice)

build/extracted/%.spice: build/layout/%.gds signoff/%.toml
	@mkdir -p build/extracted
	signoff extract signoff/$*.toml $* --to build/extracted > build/extracted/$*.log 2>&1 || { tail -20 build/extracted/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; exit 1; }

crossing_chain: netlists layout $(EXTRACTED) build/corners/$(CASE).spice
	@mkdir -p build/crossings/$(CASE)
	@{ echo "* chain at $(CASE)"; \
	  echo ".include $(CURDIR)/build/corners/$(CASE).spice"; \
	  echo ".include $(CURDIR)/build/std_cells.spice"; \
	  for cell in $(filter-out $(DRAWN),$(CELLS)); do echo ".include $(CURDIR)/build/xschem/$$cell.spice"; done; \
	  for cell in $(DRAWN); do echo ".include $(CURDIR)/build/extracted/$$cell.spice"; done; \
	  sed -e 1d -e 's#^\.include #.include $(CURDIR)/#' bench/chain.spice; } > build/crossings/$(CASE)/chain.spice
	@printf 'set num_threads=1\nset ngbehavior=hsa\n' > build/crossings/$(CASE)/.spiceinit
	cd build/crossings/$(CASE) && ngspice -b chain.spice > run.log 2>&1 || { tail -20 run.log; exit 1; }
	SIGNOFF_DIR=build/crossings/$(CASE) $(CHAIN_POST) > build/crossings/$(CASE)/figures.log
	@cat build/crossings/$(CASE)/figures.log
