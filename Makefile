PYTHON ?= python3
CORNER ?= tt
JOBS ?= 4
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
ANALOG := $(shell grep -l '^kind = "analog"' $(CONFIGS))
BENCHES := cg s11 iip3 idd tia_loop bias_loop lo_loop park_loop core_loop startup testmode testmode_samples nf loif model seq_sim seq_flow
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/rapmix_*.tcl))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
COSIM := build/cosim/rapmix_seq_cosim.so
MODEL_OSDI := build/model/rapmix.osdi

.PHONY: all deps test pytest signoff lock layout extract cosim model model-records crossings headroom tester-copy tester-limits plot $(addprefix sim-,$(BENCHES))

all: signoff

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

pytest: deps extract
	$(PYTHON) -m pytest -q

layout: $(LAYOUTS)

extract: layout
	@set -e; for config in $(ANALOG); do signoff extract $$config --out build/extract/$$(basename $$config .toml); done

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< < /dev/null > $*.log 2>&1 || { tail -n 20 $*.log; exit 1; }
	test -s $@

cosim: $(COSIM)

# vlnggen ends with status 0 even when verilator or g++ fails, so the library is checked
$(COSIM): rtl/rapmix_seq.sv tb/rapmix_seq_cosim.v
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module rapmix_seq_cosim ../../rtl/rapmix_seq.sv ../../tb/rapmix_seq_cosim.v > vlnggen.log 2>&1 || { tail -n 20 vlnggen.log; exit 1; }
	test -s $@ || { tail -n 20 build/cosim/vlnggen.log; exit 1; }

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/rapmix.va
	mkdir -p build/model
	openvaf $< -o $@

model-records: deps layout $(MODEL_OSDI)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r doc/requirements.txt
	signoff sim signoff/rapmix.toml model --corner tt --out build/model/records
	$(PYTHON) -m model.records --parameters build/model/records/spec/model/tt/model_parameters.json --out build/model/records

signoff: deps layout cosim $(MODEL_OSDI)
	@set -e; for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config; done

test: pytest signoff

lock:
	signoff lock

$(addprefix sim-,$(BENCHES)): sim-%: deps layout cosim $(MODEL_OSDI)
	signoff sim signoff/rapmix.toml $* --corner $(CORNER)

# a row missed at a crossing is the record's finding, so every run is made before the status is returned
CROSSINGS := ss_cold,ff_hot_low,ss_passive_low,ff_passive_high
crossings: deps layout cosim
	mkdir -p build/crossings
	status=0; \
	signoff sim benches/crossings.toml s11 cg tia_loop testmode -j $(JOBS) --samples 0 --corner $(CROSSINGS) --out build/crossings/blocks > build/crossings/blocks.txt 2>&1 || status=1; \
	cat build/crossings/blocks.txt; \
	signoff sim benches/crossings.toml testmode -j $(JOBS) --samples 0 --corner tt_low,tt_high --out build/crossings/supply > build/crossings/supply.txt 2>&1 || status=1; \
	cat build/crossings/supply.txt; \
	signoff sim benches/crossings.toml startup bias_loop lo_loop park_loop core_loop -j $(JOBS) --samples 0 --corner $(CROSSINGS),tt_low,tt_high --out build/crossings/bias > build/crossings/bias.txt 2>&1 || status=1; \
	cat build/crossings/bias.txt; \
	test $$status -eq 0 || { echo "a run above failed or a row missed at a crossing"; exit 1; }

headroom: deps
	signoff sim benches/design.toml headroom --schematic -j $(JOBS) --corner tt,ss_hot,ss_cold,ff_cold --out build/headroom

plot: layout
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r doc/requirements.txt
	klayout -zz -r doc/plot_layout.py
	PYTHONPATH=. $(PYTHON) doc/plot_datasheet.py build/signoff/rapmix

# the copy window comes from its own draw of samples (seed 2), not from the sign-off's, whose row judges against it
COPY_SEED ?= 2
COPY_RUN = signoff sim benches/tester_copy.toml bias_copy -j $(JOBS) --seed $(COPY_SEED) --samples 10 --corner tt,ss_test,ff_test --out build/tester-limits/bias_copy > build/tester-limits/bias_copy.txt 2>&1

# signoff sim also exits non-zero on a missed row, so its status waits until measure.limits, which refuses any missing sample, has run
tester-copy: deps layout
	rm -rf build/tester-limits/bias_copy && mkdir -p build/tester-limits
	status=0; \
	$(COPY_RUN) || status=1; \
	cat build/tester-limits/bias_copy.txt; \
	$(PYTHON) -m measure.limits --bias-copy build/tester-limits/bias_copy --out build/tester-limits/copy.md || exit 1; \
	signoff sim benches/tester_copy.toml bias_copy -j $(JOBS) --seed $(COPY_SEED) --samples 10 --corner tt,ss_hot,ss_cold,ff_cold --out build/tester-limits/bias_copy_corners > build/tester-limits/bias_copy_corners.txt 2>&1 || status=1; \
	grep ib_copy_corners_ua build/tester-limits/bias_copy_corners.txt; \
	test $$status -eq 0 || { echo "signoff sim above failed a run or missed a row"; exit 1; }

tester-limits: deps layout cosim
	rm -rf build/tester-limits && mkdir -p build/tester-limits
	status=0; \
	signoff sim benches/tester.toml testmode_samples -j $(JOBS) --seed $(COPY_SEED) --samples 10 --corner tt,ss_test,ff_test,ss_hot,ss_cold,ff_cold --out build/tester-limits/testmode > build/tester-limits/testmode.txt 2>&1 || status=1; \
	cat build/tester-limits/testmode.txt; \
	$(COPY_RUN) || status=1; \
	cat build/tester-limits/bias_copy.txt; \
	$(PYTHON) -m measure.limits --testmode build/tester-limits/testmode --bias-copy build/tester-limits/bias_copy --out build/tester-limits/limits.md || exit 1; \
	test $$status -eq 0 || { echo "signoff sim above failed a run or missed a row"; exit 1; }
