PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := cg s11 iip3 idd tia_loop startup testmode nf loif

.PHONY: all deps test pytest signoff lock $(addprefix sim-,$(BENCHES))

all: signoff

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

pytest: deps
	$(PYTHON) -m pytest -q

signoff: deps
	@set -e; for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config; done

test: pytest signoff

lock:
	signoff lock

$(addprefix sim-,$(BENCHES)): sim-%: deps
	signoff sim signoff/rapmix.toml $* --corner $(CORNER)
