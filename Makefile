PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt

include rtl/Makefile.inc
include model/Makefile.inc

.PHONY: all setup build budget layout sim crossed datasheet test clean

all: build

# SET-UP
setup:
	$(PYTHON) -m pip install --quiet pytest numpy
	@for tool in ngspice yosys magic iverilog vvp openvaf $(SIGNOFF); do \
		command -v $$tool >/dev/null || { echo "setup: $$tool is not installed" >&2; exit 1; }; \
	done

# BUILD
build: ctrl layout model

# LAYOUT
# Each drawn cell is one Magic script under layout/, run in build/layout, with the
# drawing primitives that every script sources from layout/draw.tcl.
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := $(filter-out draw,$(basename $(notdir $(wildcard layout/*.tcl))))

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl </dev/null >$*.log 2>&1 \
		|| { tail -n 20 $*.log >&2; exit 1; }
	test -s $@

budget:
	$(PYTHON) budget/nilecho_budget.py

# WHOLE LNA AT TYPICAL
sim: build
	@command -v $(SIGNOFF) >/dev/null || { echo "sim: $(SIGNOFF) is not installed" >&2; exit 1; }
	$(SIGNOFF) sim signoff/nilecho.toml cycle --corner $(CORNER) --samples 0
	$(SIGNOFF) sim signoff/nilecho.toml ac --corner $(CORNER) --samples 0
	$(SIGNOFF) sim signoff/nilecho.toml noise --corner $(CORNER) --samples 0

# CROSSED CORNERS
# Every bench once at the crossings that the specification's ranges allow, outside CI.
crossed: build
	$(PYTHON) crossed/crossed.py --jobs 4 --output doc/crossed_corners.md

# DATASHEET
# Tables and curves from the signoff runs that the last make test left in build/signoff.
datasheet:
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) datasheet/datasheet.py

# TESTS AND SIGN-OFF
test: setup build budget
	$(PYTHON) -m pytest -q tests
	@status=0; for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		$(SIGNOFF) run $$config | tee build/signoff-$$(basename $$config .toml).log; \
		verdict=$$(tail -n 1 build/signoff-$$(basename $$config .toml).log); \
		case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	done; exit $$status

clean: ctrl-clean model-clean
	rm -rf build
