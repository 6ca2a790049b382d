# derelax build and tests

PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/trim_ctrl.sv rtl/trim_ctrl_cosim.sv

.PHONY: all test pytest logic pending signoff trim clean

all: build/trim_ctrl.vvp

# Build the co-simulated logic
build/trim_ctrl.vvp: $(RTL)
	@mkdir -p build
	iverilog -g2012 -s trim_ctrl_cosim -o $@ $(RTL)

build/tb_trim_ctrl.vvp: rtl/trim_ctrl.sv tests/logic/tb_trim_ctrl.sv
	@mkdir -p build
	iverilog -g2012 -s tb_trim_ctrl -o $@ $^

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
