# ----------------------------------------------------------------------------
# Makefile  tests, sign-off and recorded long runs
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN    := signoff/ook_wake.toml

.PHONY: test pytest signoff stim sens fast pending offset-packets sens-direct strong-packets offset-ff-hot noise-fast plots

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
	signoff sim $(MAIN) offset --corner ff_hot --out build/records/offset_ff_hot

noise-fast:
	signoff sim $(MAIN) snr --corner ss_cold --at fast=1 --out build/records/noise_fast_ss_cold

# datasheet curves (needs matplotlib)
plots:
	signoff sim $(MAIN) packet_fast --corner tt --out build/plots/packet_fast
	signoff sim $(MAIN) bb_ac --corner tt --out build/plots/bb_ac
	$(PYTHON) scripts/plot_datasheet.py
