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
	  signoff sim signoff/crossings.toml $(CROSSING_BENCHES) --corner $$corner $${at:+--at $$at} $(VIEW) \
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

# the two configurations run side by side, and pending is printed whatever the verdict
test: all
	python3 -m pytest -q tests
	python3 layout/rules.py $(GDS)
	@mkdir -p build/logs; status=0; \
	signoff run $(CONFIG) -j 6 > build/logs/pomtic.log 2>&1 & sensor=$$!; \
	signoff run $(CORE_CONFIG) -j 2 > build/logs/pomtic_core.log 2>&1 & core=$$!; \
	wait $$sensor || status=1; wait $$core || status=1; \
	cat build/logs/pomtic.log build/logs/pomtic_core.log; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# fitted parameters and figures at one corner
model: all
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model/$(CORNER)
	@cat build/model/$(CORNER)/spec/model/$(CORNER)/command.log

logic:
	signoff sim $(CONFIG) logic reset flow --corner tt --out build/logic
