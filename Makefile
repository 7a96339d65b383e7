PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := romtau_apcell romtau_bias romtau_inbias romtau_level romtau_load romtau_reg
NETLISTS := $(CELLS:%=build/xschem/%.spice)
LAYOUT := build/layout/romtau_apcell.gds
CONFIGS := $(wildcard signoff/*.toml)
PYTHON ?= python3

.PHONY: all netlists layout function test pytest signoff model-check plots results sweep-rlin ratio crossed clean

all: function

netlists: $(NETLISTS)

# undo_type memory keeps parallel xschem runs from cutting each other's netlists
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || (echo "no .subckt $* in $@"; rm -f $@; exit 1)

# magic exits 0 on a failed script, so the script ends itself with exit 1 on any error
layout: $(LAYOUT)

$(LAYOUT): layout/romtau_apcell.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/romtau_apcell.tcl </dev/null
	@test -s $@ || (echo "no GDS from layout/romtau_apcell.tcl"; exit 1)

function: $(NETLISTS) $(LAYOUT)
	signoff sim signoff/romtau.toml function --corner tt

test: pytest signoff

pytest: $(NETLISTS)
	$(PYTHON) -m pytest -q tests

signoff: $(NETLISTS) $(LAYOUT)
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# the model's self-checking testbench in Icarus, with its other tests
model-check:
	$(PYTHON) -m pytest -q tests/test_model.py

# datasheet curves and tables from the last whole run (plots need matplotlib)
RUN := build/signoff/romtau/spec
plots:
	$(PYTHON) doc/plots.py $(RUN) doc

results:
	$(PYTHON) doc/results.py $(RUN) 'build/signoff/schem.*/spec' $$(date -r $(RUN)/values.csv +%F) > build/results.rst
	mv build/results.rst doc/results.rst

# the cell's netlist with R_lin's drawn length turned into the parameter rlin_l
build/sweep/romtau_apcell.spice: build/xschem/romtau_apcell.spice
	@mkdir -p build/sweep
	length=$$(sed -n 's/^XRlin .* l=\([^ ]*\) .*/\1/p' $<); test -n "$$length"; \
	sed -e "/^\.subckt romtau_apcell /s/\$$/ rlin_l=$$length/" -e '/^XRlin /s/ l=[^ ]*/ l={rlin_l}/' $< > $@
	grep -q 'l={rlin_l}' $@

# every corner is run and recorded, failed ones too
sweep-rlin: $(NETLISTS) build/sweep/romtau_apcell.spice
	@for corner in ss_hot ss_cold ff_cold tt; do \
	  signoff sim sweeps/rlin.toml rlin --corner $$corner > build/sweep/rlin_$$corner.log 2>&1; \
	  echo "R_lin sweep at $$corner:"; \
	  cat build/signoff/romtau-rlin.sim.rlin/spec/rlin/$$corner/rlin_sweep.csv 2>/dev/null \
	    || echo "  no table; see build/sweep/rlin_$$corner.log"; \
	done

# each cell's low-pass current gain k at 10 MHz and cell 4's margins, from device figures on the schematic only
ratio: $(NETLISTS)
	@for corner in tt ss_cold ss_hot ff_cold ff_hot; do \
	  signoff sim signoff/romtau.toml delay --corner $$corner --samples 0 --schematic --at ratio_probe=1 \
	    --out build/signoff/ratio.$$corner | grep -E '^delay ' | tr ',' '\n' | grep -E '^delay|k_10m|margin'; \
	done

# the line's short benches at crossings beyond the locked corners (not part of CI), all in one run
CROSSED := ss_cold_hv ff_hot_lv ff_hot_lv_wcs ss_cold_bcs ff_cold_wcs sf_cold fs_cold tt_hot_hv ff_hot_wcs
comma := ,
empty :=
space := $(empty) $(empty)
crossed: $(NETLISTS) $(LAYOUT)
	@mkdir -p build/crossed
	-signoff sim sweeps/crossed.toml delay loop supply --corner $(subst $(space),$(comma),$(CROSSED)) --samples 0 \
	  --out build/signoff/crossed > build/crossed/crossed.log 2>&1
	@grep -E '^(delay|loop|supply) ' build/crossed/crossed.log || echo "no figures, see build/crossed/crossed.log"

clean:
	rm -rf build
