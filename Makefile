PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM := build/cosim/xo_cal_cosim.so
RTL := rtl/xo_cal.sv rtl/xo_cal_cosim.sv

.PHONY: all cosim test signoff reset-ringing clean

all: cosim
	$(SIGNOFF) sim signoff/xo32k.toml top --corner tt

cosim: $(COSIM)

# vlnggen names its library after a .v source and finds none among .sv files,
# so the unnamed result is renamed here. --x-initial-edge lets a reset that is
# low from time zero act, as it does in silicon.
$(COSIM): $(RTL) Makefile
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --x-initial-edge --top-module xo_cal_cosim $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1
	test -f build/cosim/.so || { tail -20 build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $@

test: cosim
	$(PYTHON) -m pytest -q tests
	$(MAKE) signoff

signoff: cosim
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# recorded outside CI, see doc/records/reset_ringing.md
reset-ringing:
	for corner in tt ss_cold ff_hot; do $(SIGNOFF) sim signoff/xo32k.toml reset_ringing --corner $$corner || exit 1; done

clean:
	rm -rf build
