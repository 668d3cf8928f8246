# ----------------------------------------------------------------------------
# Makefile  tests, sign-off and recorded long runs
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN    := signoff/ook_wake.toml

.PHONY: test pytest signoff gds stim sens fast pending offset-packets sens-direct strong-packets offset-ff-hot noise-fast plots layout-plots \
        crossings sequences idle-mismatch seq-thr-rail seq-range seq-en-drop sens-corners fast-long fast-mismatch

# unit tests, then the whole sign-off
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q

signoff: pending
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    start=$$(date +%s); \
	    signoff run $$config || exit 1; \
	    echo "wall time of signoff run $$config: $$(( $$(date +%s) - start )) s"; \
	done

pending:
	@echo "---- signoff/pending"; cat signoff/pending; echo "----"

# drawn cells: kit units from Magic, then the gdstk script
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

gds:
	mkdir -p build/gds/units
	cd build/gds/units && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/units.tcl > magic.log
	$(PYTHON) layout/draw.py

# PNG views of the drawn cells, doc/plots/CELL_layout.png from build/gds/CELL.gds
# (needs KLayout's Python module, klayout.lay)
layout-plots: gds
	$(PYTHON) scripts/plot_layout.py

# generated stimuli and cases
stim:
	$(PYTHON) scripts/packet_stim.py
	$(PYTHON) tests/cases/make_chip_cases.py

# single benches while designing
sens:
	signoff sim $(MAIN) packet_sens --corner tt

fast:
	signoff sim $(MAIN) packet_fast --corner tt

# recorded long runs
offset-packets:
	for corner in ss_cold ff_hot; do \
	    signoff sim $(MAIN) packet_fast_offset --corner $$corner --at det_offset=0.02,-0.02 -j 2 \
	        --out build/records/offset_$$corner || exit 1; \
	done

sens-direct:
	signoff sim $(MAIN) packet_sens_direct --corner tt --out build/records/sens_direct

strong-packets:
	signoff sim $(MAIN) packet_fast --corner ss_cold --at amp=0.04,0.3 --out build/records/strong_ss_cold

offset-ff-hot:
	signoff sim $(MAIN) offset --corner ff_hot --out build/records/offset_mc_ff_hot

noise-fast:
	signoff sim $(MAIN) snr --corner ss_cold --at fast=1 --out build/records/noise_fast_ss_cold

# decision noise by block at every corner, both ranges
.PHONY: noise-split

noise-split:
	for corner in tt ss_cold ff_hot; do \
	    signoff sim $(MAIN) noise_split --corner $$corner --out build/records/noise_split_$$corner || exit 1; \
	done

# crossed corners, each block's shortest benches, outside CI
CROSSINGS := ff_70c_1v62 ss_0c_1v98 tt_0c tt_70c ss_rc_low ff_rc_high
BLOCK_BENCHES := det_gain bb_ac avg_dc stab slicer_dc offset bias_op idd

crossings:
	for corner in $(CROSSINGS); do \
	    for bench in $(BLOCK_BENCHES); do \
	        signoff sim bench/crossings.toml $$bench --corner $$corner \
	            --out build/records/crossings/$$corner/$$bench || exit 1; \
	    done; \
	done

# sequences on the whole channel
sequences: seq-thr-rail seq-range seq-en-drop sens-corners fast-long fast-mismatch

# idle channel without noise over 10 mismatch samples at the extreme corners
# (the signoff run takes 30 samples at tt)
idle-mismatch:
	for corner in ss_cold ff_hot; do \
	    signoff sim $(MAIN) idle_mismatch --corner $$corner --samples 10 -j 2 \
	        --out build/records/idle_mismatch_$$corner || exit 1; \
	done

seq-thr-rail:
	signoff sim $(MAIN) seq_thr_rail --corner tt --at thr_level=0,1 --out build/records/thr_rail

seq-range:
	signoff sim $(MAIN) seq_range_to_sens --corner tt --out build/records/range_to_sens
	signoff sim $(MAIN) seq_range_to_fast --corner tt --out build/records/range_to_fast

seq-en-drop:
	signoff sim $(MAIN) seq_en_drop --corner tt --out build/records/en_drop

sens-corners:
	for corner in ss_cold ff_hot; do \
	    signoff sim $(MAIN) packet_sens --corner $$corner --out build/records/sens_$$corner || exit 1; \
	done

fast-long:
	signoff sim $(MAIN) packet_fast_long --corner tt --out build/records/fast_long

fast-mismatch:
	for corner in ss_cold ff_hot; do \
	    signoff sim $(MAIN) packet_fast --corner $$corner --samples 5 -j 3 \
	        --out build/records/fast_mismatch_$$corner || exit 1; \
	done

# noisy packets against the model: the model picks two amplitudes a corner
# (about 8 % and 3 % bit-error rate), the noisy packet bench runs at each,
# and each decoded error count is compared with the model's expectation.
# Fast range at every model corner, sensitive range at tt over SENS_SEEDS
# packets. Every run has its own folder, so make -j spreads them over cores.
NOISY         := build/records/noisy
NOISY_CORNERS := tt ss_cold ff_hot
NOISY_LEVELS  := 8pct 3pct
SENS_SEEDS    ?= 2

NOISY_CASES   := $(foreach corner,$(NOISY_CORNERS),$(foreach level,$(NOISY_LEVELS),fast/$(corner)/$(level))) \
                 $(foreach level,$(NOISY_LEVELS),sens/tt/$(level))
NOISY_TABLES  := $(NOISY_CASES:%=$(NOISY)/%.csv)

model_channel  = build/records/model_extracted_$(1)/spec/model/$(1)/channel.json
noisy_seeds    = $(if $(filter sens,$(1)),$(shell seq $(SENS_SEEDS)),1)
noisy_part     = $(word $(1),$(subst /, ,$*))

.PHONY: noisy-packets

noisy-packets: $(NOISY_TABLES)
	$(PYTHON) -m ookwake.noisy summary $^ --out $(NOISY)/summary.csv

# case RANGE/CORNER/LEVEL: model, amplitudes, runs, comparison
$(foreach case,$(NOISY_CASES), \
    $(eval $(NOISY)/$(dir $(case))amplitudes.txt: $(call model_channel,$(word 2,$(subst /, ,$(case))))) \
    $(foreach seed,$(call noisy_seeds,$(firstword $(subst /, ,$(case)))), \
        $(eval $(NOISY)/$(case)/s$(seed).log: $(NOISY)/$(dir $(case))amplitudes.txt) \
        $(eval $(NOISY)/$(case).csv: $(NOISY)/$(case)/s$(seed).log)))

# model parameters of a corner, kept from model-records where present
build/records/model_extracted_%/channel.json:
	signoff sim $(MAIN) model --corner $(firstword $(subst /, ,$*)) \
	    --out build/records/model_extracted_$(firstword $(subst /, ,$*))

# RANGE/CORNER/amplitudes.txt
$(NOISY)/%/amplitudes.txt:
	$(PYTHON) -m ookwake.noisy choose $< --range $(*D) --out $@

# RANGE/CORNER/LEVEL/sSEED.log, beside the run's folder
$(NOISY)/%.log:
	mkdir -p $(@D)
	amplitude=$$(sed -n 's/^amp_$(call noisy_part,3) = //p' $<); \
	test -n "$$amplitude" || { echo "no amp_$(call noisy_part,3) in $<" >&2; exit 1; }; \
	signoff sim $(MAIN) packet_noisy_$(call noisy_part,1) --corner $(call noisy_part,2) -j 1 \
	    --at amp=$$amplitude --at seed=$(patsubst s%,%,$(*F)) --out $(NOISY)/$* > $@.part
	mv $@.part $@
	grep -h '^packet_noisy' $@

# RANGE/CORNER/LEVEL.csv from the decoded runs of the case
$(NOISY)/%.csv:
	amplitude=$$(sed -n 's/^amp_$(*F) = //p' $(NOISY)/$(*D)/amplitudes.txt); \
	test -n "$$amplitude" || { echo "no amp_$(*F) in $(NOISY)/$(*D)/amplitudes.txt" >&2; exit 1; }; \
	$(PYTHON) -m ookwake.noisy compare $(call model_channel,$(call noisy_part,2)) --range $(call noisy_part,1) \
	    --amplitude $$amplitude --decoded $(patsubst %.log,%/spec/*/*/post.log,$^) \
	    --sent bench/stim/packet_noisy_$(call noisy_part,1).bits --corner $(call noisy_part,2) --out $@

# glitches of noisy fast packets 2 dB above the model's sensitivity at each
# corner, after the model runs of noisy-packets or model-records
.PHONY: noisy-glitches

noisy-glitches:
	mkdir -p $(NOISY)/glitches
	for corner in $(NOISY_CORNERS); do \
	    log=build/records/model_extracted_$$corner/spec/model/$$corner/command.log; \
	    sens=$$(sed -n 's/^sens_fast_mv = //p' $$log); \
	    test -n "$$sens" || { echo "no sens_fast_mv in $$log" >&2; exit 1; }; \
	    amplitude=$$(python3 -c "print(f'{$$sens * 10 ** (2 / 20) * 1e-3:.5f}')"); \
	    signoff sim $(MAIN) packet_noisy_fast --corner $$corner -j 1 --at amp=$$amplitude --at seed=1 \
	        --out $(NOISY)/glitches/$$corner > $(NOISY)/glitches_$$corner.log & \
	done; wait
	for corner in $(NOISY_CORNERS); do \
	    grep -h '^packet_noisy_fast.*glitches=' $(NOISY)/glitches_$$corner.log || exit 1; \
	done

# idle chip rate with noise against the model: the model picks a rest shift
# of bbp - thr that brings its rate to about 10^3 edges a second, the
# idle_rate bench shifts the averager by that much and counts CHIP edges,
# and the count is compared with the model's expectation. One run a corner
# and range, each in its own folder, so make -j spreads them over cores.
# The model run of the corner is reused, and the comparison stops if its
# .noise figure is not the run's, as after a change in ip/.
IDLE_RATE         := build/records/idle_rate
IDLE_RATE_CORNERS := tt ss_cold ff_hot
IDLE_RATE_CASES   := $(foreach corner,$(IDLE_RATE_CORNERS),fast/$(corner) sens/$(corner))
IDLE_RATE_TABLES  := $(IDLE_RATE_CASES:%=$(IDLE_RATE)/%.csv)

.PHONY: idle-rate

idle-rate: $(IDLE_RATE_TABLES)
	$(PYTHON) -m ookwake.idle_rate summary $^ --out $(IDLE_RATE)/summary.csv

$(foreach case,$(IDLE_RATE_CASES), \
    $(eval $(IDLE_RATE)/$(case).log: $(call model_channel,$(notdir $(case)))) \
    $(eval $(IDLE_RATE)/$(case).csv: $(IDLE_RATE)/$(case).log))

# RANGE/CORNER.log: shift from the model, then the run
$(IDLE_RATE)/%.log:
	mkdir -p $(@D)
	$(PYTHON) -m ookwake.idle_rate choose $< --range $(*D) --out $(IDLE_RATE)/$*.shift
	shift=$$(sed -n 's/^shift = //p' $(IDLE_RATE)/$*.shift); \
	test -n "$$shift" || { echo "no shift in $(IDLE_RATE)/$*.shift" >&2; exit 1; }; \
	echo "circuit: commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- ip || echo ', ip/ changed since')" > $@.part; \
	rm -rf $(IDLE_RATE)/$*; \
	start=$$(date +%s); \
	signoff sim $(MAIN) idle_rate --corner $(*F) -j 1 --at fast=$(if $(filter fast,$(*D)),1,0) \
	    --at shift=$$shift --out $(IDLE_RATE)/$* >> $@.part || exit 1; \
	echo "wall time: $$(( $$(date +%s) - start )) s" >> $@.part
	mv $@.part $@
	grep -h '^idle_rate\|^wall time' $@

# RANGE/CORNER.csv: the run against the model
$(IDLE_RATE)/%.csv:
	$(PYTHON) -m ookwake.idle_rate compare $(call model_channel,$(*F)) --range $(*D) \
	    --run $(IDLE_RATE)/$* --corner $(*F) --out $@

# datasheet curves (needs matplotlib), after make model-records
plots:
	signoff sim $(MAIN) packet_fast --corner tt --out build/plots/packet_fast
	signoff sim $(MAIN) bb_ac --corner tt --out build/plots/bb_ac
	for corner in tt ss_cold ff_hot; do \
	    signoff sim $(MAIN) det_gain --corner $$corner --out build/plots/det_gain_$$corner || exit 1; \
	done
	$(PYTHON) scripts/plot_datasheet.py

# model: parameters at each corner, then its long bit-error records, with
# sq_det and bb_amp extracted and again with every block as schematic
MODEL_CORNERS := tt ss_cold ff_hot

.PHONY: model-records

model-records:
	for corner in $(MODEL_CORNERS); do \
	    for view in extracted schematic; do \
	        flag=$$( [ $$view = schematic ] && echo --schematic ); \
	        signoff sim $(MAIN) model --corner $$corner $$flag --out build/records/model_$${view}_$$corner || exit 1; \
	        $(PYTHON) -m ookwake.model_records build/records/model_$${view}_$$corner/spec/model/$$corner/channel.json \
	            --out build/records/model_ber_$${view}_$$corner.csv || exit 1; \
	    done; \
	done

# ---------------------------------------------------------------- acquisition
# End of the first preamble mark: strong and offset fast packets at the
# extreme corners, the fast packet under mismatch (fast-mismatch), and the
# quick and direct sensitive starts. Each target prints the circuit it ran on
# and the wall time of each run, from its run folder.
ACQUIRE := build/records/acquire

# 1 dB above the sensitive-range sensitivity at tt (5.63 mV)
SENS_START_AMP ?= 0.00632

circuit_state = echo "circuit: commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- ip || echo ', ip/ changed since')"
# The simulator's own time: run.log is opened once the run has its core.
run_times     = for run in $(1)/spec/*/*/; do \
                    echo "wall time of $$run: $$(( $$(stat -c %Y $$run/run.log) - $$(stat -c %W $$run/run.log) )) s"; \
                done

.PHONY: acquisition acquire-strong acquire-sens

acquisition: acquire-strong fast-mismatch acquire-sens

# A missed row stops make only after the wall times are printed.
acquire-strong:
	@$(circuit_state)
	signoff sim $(MAIN) packet_fast_offset --corner ss_cold,ff_hot -j 3 \
	    --at amp=0.3,1 --at det_offset=0.02,-0.02 --out $(ACQUIRE)/strong; \
	status=$$?; $(call run_times,$(ACQUIRE)/strong); exit $$status

# Both starts at tt on one core beside both extremes on two, three in all.
acquire-sens:
	@$(circuit_state)
	mkdir -p $(ACQUIRE)
	signoff sim $(MAIN) packet_sens packet_sens_direct --corner tt -j 1 --at amp=$(SENS_START_AMP) \
	    --out $(ACQUIRE)/sens_tt > $(ACQUIRE)/sens_tt.log & typical=$$!; \
	signoff sim $(MAIN) packet_sens packet_sens_direct --corner ss_cold,ff_hot -j 2 \
	    --out $(ACQUIRE)/sens_extremes > $(ACQUIRE)/sens_extremes.log & extremes=$$!; \
	wait $$typical; first=$$?; wait $$extremes; second=$$?; \
	cat $(ACQUIRE)/sens_tt.log $(ACQUIRE)/sens_extremes.log; \
	$(call run_times,$(ACQUIRE)/sens_tt); $(call run_times,$(ACQUIRE)/sens_extremes); \
	test $$first = 0 && test $$second = 0
