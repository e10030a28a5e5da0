CORNER ?= tt
TEMP ?= 27
CONFIG := signoff/pomtic.toml
COSIM := build/cosim/pomtic_ctrl.vvp

.PHONY: all cosim sim sweep mc test layout pex model logic

all: cosim

cosim: $(COSIM)

$(COSIM): rtl/pomtic_ctrl.sv benches/pomtic_ctrl_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s pomtic_ctrl_cosim $^

sim: cosim
	signoff sim $(CONFIG) sensor --corner $(CORNER) --at temp=$(TEMP)

sweep:
	signoff sim $(CONFIG) sweep --corner $(CORNER)

mc:
	signoff sim $(CONFIG) period --corner tt --samples 100

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# pending is printed whatever the verdict
test: cosim
	python3 -m pytest -q tests
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

layout pex model logic:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@exit 1
