CORNER ?= tt
TEMP ?= 27
CONFIG := signoff/pomtic.toml
CORE_CONFIG := signoff/pomtic_core.toml
COSIM := build/cosim/pomtic_ctrl.vvp
GDS := build/gds/pomtic_core.gds
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all cosim gds sim sweep mc crossings test layout pex picture model logic

all: cosim gds

cosim: $(COSIM)

$(COSIM): rtl/pomtic_ctrl.sv benches/pomtic_ctrl_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s pomtic_ctrl_cosim $^

gds: $(GDS)

$(GDS): layout/pomtic_core.py
	mkdir -p $(dir $@)
	$(KLAYOUT) -rd output=$@ -r layout/pomtic_core.py

sim: all
	signoff sim $(CONFIG) sensor --corner $(CORNER) --at temp=$(TEMP)

sweep: all
	signoff sim $(CONFIG) sweep --corner $(CORNER)

mc: all
	signoff sim $(CONFIG) period --corner tt --samples 200

# crossings of the ranges outside the locked corners, each bench once, outside CI (VIEW=--schematic for the
# schematic core)
CROSSINGS := ss:vdd=1.32 ff:vdd=1.08 sf:temp=0 sf:temp=70 fs:temp=0 fs:temp=70 tt_worst_passives: \
	tt_best_passives: ss_best_passives: ff_worst_passives:
CROSSING_BENCHES ?= bias vtgen v2i comp latch startup sweep supply

crossings: all
	@mkdir -p build/crossings; for crossing in $(CROSSINGS); do \
	  corner=$${crossing%%:*}; at=$${crossing#*:}; folder=build/crossings/$$corner$${at:+_$$at}; \
	  echo "== $$corner $$at"; \
	  signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $$corner $${at:+--at $$at} $(VIEW) \
	    -j $(or $(JOBS),2) --out $$folder > $$folder.log 2>&1 || echo "failed, see $$folder.log"; \
	  grep -E "^(bias|vtgen|v2i|comp|latch|startup|sweep|supply) " $$folder.log; \
	done

layout: gds
	signoff run $(CORE_CONFIG) --only drc,lvs
	python3 layout/rules.py $(GDS)

pex: all
	signoff extract $(CORE_CONFIG) pomtic_core
	signoff sim $(CONFIG) sensor --corner $(CORNER) --at temp=$(TEMP)

picture: gds
	$(KLAYOUT) -rd input=$(GDS) -rd output=doc/pomtic_core_layout.png -r layout/picture.py

# every configuration in signoff/ runs side by side, on 2 jobs unless named here, and pending is printed
# whatever the verdict
SIGNOFF_JOBS.pomtic := 6
SIGNOFF_CONFIGS := $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))
SIGNOFF_RUNS := $(foreach config,$(SIGNOFF_CONFIGS),$(config):$(or $(SIGNOFF_JOBS.$(basename $(notdir $(config)))),2))

test: all
	python3 -m pytest -q tests
	python3 layout/rules.py $(GDS)
	@mkdir -p build/logs; status=0; runs=; \
	for run in $(SIGNOFF_RUNS); do \
	  config=$${run%%:*}; name=$$(basename $$config .toml); \
	  signoff run $$config -j $${run##*:} > build/logs/$$name.log 2>&1 & runs="$$runs $$!"; \
	done; \
	for process in $$runs; do wait $$process || status=1; done; \
	for config in $(SIGNOFF_CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# fitted parameters and figures at one corner
model: all
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model/$(CORNER)
	@cat build/model/$(CORNER)/spec/model/$(CORNER)/command.log

logic:
	signoff sim $(CONFIG) logic reset flow --corner tt --out build/logic
