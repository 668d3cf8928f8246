# ----------------------------------------------------------------------------
# Makefile  tests, sign-off and recorded long runs
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN    := signoff/ook_wake.toml

.PHONY: test pytest signoff gds stim sens fast pending offset-packets sens-direct strong-packets offset-ff-hot noise-fast plots \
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
	    signoff sim $(MAIN) packet_fast_offset --corner $$corner --at det_offset=0.02,-0.02 \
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

idle-mismatch:
	signoff sim $(MAIN) idle --corner tt --samples 5 --out build/records/idle_mismatch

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
	    signoff sim $(MAIN) packet_fast --corner $$corner --samples 5 \
	        --out build/records/fast_mismatch_$$corner || exit 1; \
	done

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
