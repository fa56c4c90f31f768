PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM := build/cosim/xo_cal_cosim.so
RTL := rtl/xo_cal.sv rtl/xo_cal_cosim.sv
MODEL := build/model/xo_envelope.osdi
BUILT := cosim model layout

.PHONY: all cosim model test signoff layout flow reset-ringing hold crossings threshold-300 settle-long mean-lag code-step noise clean

all: $(BUILT)
	$(SIGNOFF) sim signoff/xo32k.toml top --corner tt

cosim: $(COSIM)

model: $(MODEL)

$(MODEL): model/xo_envelope.va
	mkdir -p build/model
	openvaf $< -o $@

# vlnggen names its library after a .v source and finds none among .sv files,
# so the unnamed result is renamed here. --x-initial-edge lets a reset that is
# low from time zero act, as it does in silicon.
$(COSIM): $(RTL) Makefile
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --x-initial-edge --top-module xo_cal_cosim $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1
	test -f build/cosim/.so || { tail -20 build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $@

test: cosim model
	$(PYTHON) -m pytest -q tests
	$(MAKE) signoff

signoff: $(BUILT)
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

flow:
	$(PYTHON) -m xo32k.flow

layout:
	mkdir -p build/layout
	$(PYTHON) layout/xo_core.py build/layout/xo_core.gds

# recorded outside CI, see doc/records/reset_ringing.md
reset-ringing: $(BUILT)
	for corner in tt ss_cold ff_hot; do $(SIGNOFF) sim signoff/xo32k.toml reset_ringing --corner $$corner --out build/reset_ringing/$$corner || exit 1; done

# one dwell at k_s + 2 and at the top code, see doc/records/hold.md
hold: $(BUILT)
	printf '%s\n' tt ss_cold ff_hot | xargs -P 3 -I {} $(SIGNOFF) sim signoff/xo32k.toml hold --corner {} --out build/hold/{}

# crossed corners, each block's shortest bench, see doc/records/crossings.md
CROSSINGS := ff_hot_low_supply ss_cold_low_passives ff_hot_high_passives
CROSSING_BENCHES := rneg bias_resistor stability threshold duty top clk_hold servo_stability pin_leakage
crossings: $(BUILT)
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim bench/crossings.toml $$bench --corner $$corner --samples 0 -j 1 --out build/crossings/$$corner.$$bench || exit 1; \
	done; done

# see doc/records/threshold_300.md
threshold-300: $(BUILT)
	$(SIGNOFF) sim signoff/xo32k.toml threshold --corner tt --samples 300 --out build/threshold_300

# see doc/records/settle_long.md
settle-long: $(BUILT)
	$(SIGNOFF) sim signoff/xo32k.toml settle_long --corner tt --out build/settle_long

# see doc/records/mean_lag.md
mean-lag: $(BUILT)
	$(SIGNOFF) sim signoff/xo32k.toml mean_lag --corner ss_cold --at reset_code=31,8 --out build/mean_lag

# phase-noise estimate, see the datasheet
noise: $(BUILT)
	for corner in tt ss_cold ff_hot; do $(SIGNOFF) sim signoff/xo32k.toml noise --corner $$corner --out build/noise_$$corner || exit 1; done

# see doc/records/code_step.md
code-step: $(BUILT)
	$(SIGNOFF) sim signoff/xo32k.toml mean_lag -j 1 --corner tt --at reset_code=31 --at dwell_code=7 --at preset=0.11462 --out build/code_step/tt
	$(SIGNOFF) sim signoff/xo32k.toml mean_lag -j 1 --corner ss_cold --at reset_code=31 --at dwell_code=8 --at preset=0.11271 --out build/code_step/ss_cold
	$(SIGNOFF) sim signoff/xo32k.toml mean_lag -j 1 --corner tt --at reset_code=7 --at dwell_code=7 --at preset=0.11462 --out build/code_step/tt_settled
	$(SIGNOFF) sim signoff/xo32k.toml mean_lag -j 1 --corner ss_cold --at reset_code=8 --at dwell_code=8 --at preset=0.11271 --out build/code_step/ss_cold_settled

clean:
	rm -rf build
