# derelax build and tests

PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/trim_ctrl.sv rtl/trim_ctrl_cosim.sv

.PHONY: all test pytest logic pending signoff trim crossings drift-dc-check clean

all: build/trim_ctrl.vvp

# Build the co-simulated logic
build/trim_ctrl.vvp: $(RTL)
	@mkdir -p build
	iverilog -g2012 -s trim_ctrl_cosim -o $@ $(RTL)

build/tb_trim_ctrl.vvp: rtl/trim_ctrl.sv tests/logic/tb_trim_ctrl.sv
	@mkdir -p build
	iverilog -g2012 -s tb_trim_ctrl -o $@ $^

# Draw the multivibrator core
# The kit's PCells need the klayout module, which the CI venv does not carry.
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
.PHONY: layout
all: layout
layout: build/layout/mvib_core.gds

build/layout/mvib_core.gds: layout/mvib_core.py
	$(LAYOUT_PYTHON) layout/mvib_core.py --gds $@

doc/mvib_core_layout.png: layout/mvib_core.py
	$(LAYOUT_PYTHON) layout/mvib_core.py --gds build/layout/mvib_core.gds --png $@

# Check the drawn core with the kit's KLayout LVS deck, then extract it
.PHONY: lvs extract
all: extract
lvs: build/lvs/mvib_core.match
extract: build/extracted/mvib_core.spice

build/lvs/mvib_core.match: build/layout/mvib_core.gds netlist/mvib_core.sp layout/lvs.py
	$(LAYOUT_PYTHON) layout/lvs.py --gds $< --schematic netlist/mvib_core.sp --folder build/lvs

build/extracted/mvib_core.spice: build/lvs/mvib_core.match layout/extract.py
	$(LAYOUT_PYTHON) layout/extract.py --gds build/layout/mvib_core.gds --lvsdb build/lvs/mvib_core.lvsdb --out $@

# Run every test, then sign off
test: all pytest logic pending signoff

pytest:
	$(PYTHON) -m pytest -q tests

logic: build/tb_trim_ctrl.vvp
	vvp -n $<

pending:
	@echo "signoff/pending (figures not met yet, and parts not built yet):"
	@grep -vE '^\s*(#|$$)' signoff/pending | sed 's/^/  /'

signoff: all
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# One whole search at one corner
trim: all
	signoff sim signoff/derelax.toml trim --corner $(CORNER)

clean:
	rm -rf build spec

# Operating point over temperature at every corner, outside CI
.PHONY: opsweep
opsweep: all
	$(PYTHON) -m derelax.op_sweep --jobs 2

# Each block's shortest bench at the crossings, outside CI
crossings: all
	signoff sim bench/crossings.toml osc startup pd dac -j 4 --out build/crossings

# DC drift against transient drift for the same mismatch samples, outside CI
drift-dc-check: all
	signoff sim bench/drift_check.toml drift drift_dc --corner tt -j 4 --out build/drift_dc_check
	$(PYTHON) -m derelax.drift_check build/drift_dc_check --samples 8
