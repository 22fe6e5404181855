# Kept cases and corner crossings, outside CI

CASES := cases/tavio_cases.toml
CASE_SIM = $(SIGNOFF) sim $(CASES) -j 1

.PHONY: vdd_ramp_case vdd_ramp_count_case vdd_loss_case overrun_case long_burst_case crossings

# power-on reset on 1 us and 1 ms VDD ramps, supply block with its always-on flip-flops
vdd_ramp_case: setup seq
	@mkdir -p build/cases
	for corner in tt ss_cold ff_hot; do \
	  $(CASE_SIM) vdd_step --corner $$corner --out build/cases/vdd_step_$$corner | tee build/cases/vdd_step_$$corner.log; \
	  $(CASE_SIM) vdd_ramp --corner $$corner --out build/cases/vdd_ramp_$$corner | tee build/cases/vdd_ramp_$$corner.log; \
	done
	$(CASE_SIM) vdd_step_unreset --corner tt --out build/cases/vdd_step_unreset_tt | tee build/cases/vdd_step_unreset_tt.log

# wake count after a 1 ms VDD ramp, supply block and sequencer
vdd_ramp_count_case: setup seq
	@mkdir -p build/cases
	$(CASE_SIM) vdd_ramp_count --corner tt --out build/cases/vdd_ramp_count_tt | tee build/cases/vdd_ramp_count_tt.log

# battery switches after VDD is lost while awake
vdd_loss_case: setup seq
	@mkdir -p build/cases
	for corner in tt ss_cold ff_hot; do \
	  $(CASE_SIM) vdd_loss --corner $$corner --out build/cases/vdd_loss_$$corner | tee build/cases/vdd_loss_$$corner.log; \
	done

# whole macro from power-down: a stuck 5 us enable and the 100-clock hold
overrun_case: setup seq
	@mkdir -p build/cases
	$(CASE_SIM) overrun --corner tt --out build/cases/overrun_tt | tee build/cases/overrun_tt.log

# whole macro from power-down: two 1320 ns enables 250 us apart at ff_hot
long_burst_case: setup seq
	@mkdir -p build/cases
	$(CASE_SIM) long_burst --corner ff_hot --out build/cases/long_burst_ff_hot | tee build/cases/long_burst_ff_hot.log

# shortest bench of each block at the crossing corners, into doc/crossings.md
crossings: setup seq
	python3 scripts/crossings.py --benches $(CROSSING_BENCHES) --jobs $(CROSSING_JOBS)

CROSSING_BENCHES ?= burst burst_low timer pd
CROSSING_JOBS ?= 1
