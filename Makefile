PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := romtau_apcell romtau_bias romtau_inbias romtau_load
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
PYTHON ?= python3

.PHONY: all netlists function test pytest signoff sweep-rlin clean

all: function

netlists: $(NETLISTS)

# undo_type memory keeps parallel xschem runs from cutting each other's netlists
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || (echo "no .subckt $* in $@"; rm -f $@; exit 1)

function: $(NETLISTS)
	signoff sim signoff/romtau.toml function --corner tt

test: pytest signoff

pytest: $(NETLISTS)
	$(PYTHON) -m pytest -q tests

signoff: $(NETLISTS)
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# every corner is run and recorded, failed ones too
sweep-rlin: $(NETLISTS)
	@mkdir -p build/sweep
	@for corner in ss_hot ff_cold tt; do \
	  signoff sim sweeps/rlin.toml rlin --corner $$corner > build/sweep/rlin_$$corner.log 2>&1; \
	  echo "R_lin sweep at $$corner:"; \
	  cat build/signoff/romtau-rlin.sim.rlin/spec/rlin/$$corner/rlin_sweep.csv 2>/dev/null \
	    || echo "  no table; see build/sweep/rlin_$$corner.log"; \
	done

clean:
	rm -rf build
