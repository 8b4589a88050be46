# leaf cells, listed once in the sign-off configuration
CELLS := $(shell python3 -c 'import tomllib; print(*tomllib.load(open("signoff/topsram8.toml", "rb"))["library"]["cells"])')

XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLIST_DIR = build/netlist
NETLISTS = $(CELLS:%=$(NETLIST_DIR)/%.spice)

.PHONY: netlists setup test smoke pattern pattern-all column strobe signoff clean layout extracted trim-check draw-check

# the drawn column's LVS takes its cells without the wire that only the schematic columns carry
LVS_DIR = build/lvs
LVS_NETLISTS = $(LVS_DIR)/sense.spice

netlists: $(NETLISTS) $(LVS_NETLISTS)

# xschem wants a writable config directory under HOME
# $(1): folder, $(2): more Tcl settings
define xschem_netlist
	@mkdir -p $(HOME)/.xschem $(1)
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
		--tcl 'set top_is_subckt 1; set undo_type memory$(2)' \
		-o $(CURDIR)/$(1) $<
	@test -s $@ || { echo "$@: empty netlist"; rm -f $@; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $* line"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "$@: missing symbol"; rm -f $@; exit 1; }
endef

$(NETLIST_DIR)/%.spice: xschem/%.sch
	$(call xschem_netlist,$(NETLIST_DIR),)

$(LVS_DIR)/%.spice: xschem/%.sch
	$(call xschem_netlist,$(LVS_DIR),; set lvs_ignore 1)
	@! grep -q '^C' $@ || { echo "$@: a capacitor left in the LVS netlist"; rm -f $@; exit 1; }

setup:
	python3 -m pip install -r requirements.txt

test: netlists
	python3 -m pytest -q tests

smoke: netlists extracted
	python3 -m topsram8.smoke

pattern: netlists
	signoff sim signoff/topsram8.toml pattern --corner tt --at vdd=1.2 --at period_ns=10 --at part=1,2

# all twelve runs of the pattern rows, six side by side
pattern-all: netlists
	signoff sim signoff/topsram8.toml pattern -j 6

column: netlists
	signoff sim signoff/topsram8.toml column --corner ss --at temp=0,85 --samples 0

signoff: netlists
	signoff run signoff/topsram8.toml

clean:
	rm -rf build

strobe: netlists extracted
	python3 -m topsram8.strobe --jobs 6

# the read-path trim against the full slice at every corner and for two mismatch samples at each,
# two trims at once, recorded in doc/trim_check.rst
trim-check: netlists extracted
	python3 -m topsram8.trimcheck

# the mismatch draws of the read path against those of the slice, two samples at every corner,
# recorded in doc/draw_check.rst
draw-check: netlists extracted
	python3 -m topsram8.draws --jobs 2

# the critical column's layout, drawn from nothing into build/layout; Magic's own output goes to a log
layout:
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
		layout/column.tcl </dev/null >build/layout.log 2>&1 || { tail -40 build/layout.log; exit 1; }
	@test -s build/layout/column.mag || { tail -40 build/layout.log; echo "no build/layout/column.mag"; exit 1; }

# the drawn column's extraction, which runs outside sign-off take for column 15
extracted: layout
	signoff extract signoff/column.toml column
