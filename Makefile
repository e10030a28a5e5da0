CORNER ?= tt
CONFIG := signoff/pomtic.toml
CROSSING_CONFIG := benches/crossings.toml
CORE_CONFIG := signoff/pomtic_core.toml
COSIM := build/cosim/pomtic_ctrl.vvp
GDS := build/gds/pomtic_core.gds
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all check cosim gds sim sweep mc crossings test layout pex picture model logic

# corners as locked, and the crossing corners, read before any folder is touched
CORNER_NAMES = awk '/^\[\[corner\]\]/ {block = 1; next} block && /^name *=/ {gsub(/[" ]/, ""); sub(/^name=/, ""); \
	print; block = 0}'
CORNERS := $(shell $(CORNER_NAMES) signoff/pomtic.limits.toml)
CROSSING_CORNERS := $(shell $(CORNER_NAMES) $(CROSSING_CONFIG))

# the corner's own temperature unless TEMP is given
CORNER_TEMP := $(shell awk -v corner='$(CORNER)' '/^\[/ {block = /^\[\[corner\]\]/; found = 0; next} \
	block && /^name *=/ {gsub(/[" ]/, ""); found = ($$0 == "name=" corner)} \
	block && found && /^temp *=/ {sub(/^temp *= */, ""); print; exit}' signoff/pomtic.limits.toml $(CROSSING_CONFIG))
TEMP ?= $(CORNER_TEMP)

ifneq ($(filter sim sweep model pex,$(MAKECMDGOALS)),)
ifeq ($(CORNERS),)
$(error no corner found in signoff/pomtic.limits.toml)
endif
ifneq ($(filter-out $(CORNERS) $(CROSSING_CORNERS),$(CORNER))$(words $(CORNER)),1)
$(error CORNER=$(CORNER) is not a corner. Give CORNER one of $(CORNERS) (locked in signoff/pomtic.limits.toml) or one of \
  the crossings $(CROSSING_CORNERS) (benches/crossings.toml))
endif
endif
ifneq ($(filter sweep model,$(MAKECMDGOALS)),)
ifeq ($(origin TEMP)$(filter sim pex,$(MAKECMDGOALS)),command line)
$(error TEMP=$(TEMP) is given, but make sweep and make model take no TEMP, since the sweep runs 0 to 70 C and the \
  model 0, 27 and 70 C at the corner. Give TEMP to make sim or make pex)
endif
endif
ifneq ($(filter mc logic,$(MAKECMDGOALS)),)
ifeq ($(findstring command line,$(origin CORNER) $(origin TEMP))$(filter sim sweep model pex,$(MAKECMDGOALS)),command line)
$(error make mc and make logic take no CORNER or TEMP, since mc runs the period bench at tt and 27 C and the logic \
  has no analog corner. Give CORNER and TEMP to make sim or make pex)
endif
endif
ifneq ($(filter sim pex,$(MAKECMDGOALS)),)
ifneq ($(shell awk -v temp='$(TEMP)' 'BEGIN { if (temp ~ /^[0-9]+(\.[0-9]+)?$$/ && temp + 0 <= 70) print "ok" }'),ok)
$(error TEMP=$(TEMP) is not a temperature of the specification. Give TEMP a number of degrees C from 0 to 70)
endif
endif

# a crossing corner runs from the crossings configuration, which holds every bench of the sensor too
SIM_CONFIG := $(if $(filter $(CORNER),$(CORNERS)),$(CONFIG),$(CROSSING_CONFIG))

all: cosim gds

# the tools that .ci/run uses, the kit and the Python with the klayout module
TOOLS := make patch ngspice iverilog vvp klayout openroad yosys signoff python3

check:
	@missing=0; \
	for tool in $(TOOLS); do \
	  command -v $$tool >/dev/null || { echo "missing: the command $$tool is not on PATH"; missing=1; }; \
	done; \
	if [ -z "$$PDK_ROOT" ]; then echo "missing: PDK_ROOT is not set"; missing=1; \
	elif [ ! -d "$$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice" ] || [ ! -d "$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout" ]; then \
	  echo "missing: the IHP SG13G2 kit under $$PDK_ROOT/ihp-sg13g2 (libs.tech/ngspice and libs.tech/klayout)"; missing=1; fi; \
	if [ -z "$$PYTHON_EXE" ]; then echo "missing: PYTHON_EXE is not set"; missing=1; \
	elif ! "$$PYTHON_EXE" -c "import klayout.db" 2>/dev/null; then \
	  echo "missing: the klayout module in $$PYTHON_EXE"; missing=1; fi; \
	python3 -c "import pytest" 2>/dev/null || echo "note: python3 has no pytest, which .ci/run installs with pip"; \
	if [ $$missing = 1 ]; then exit 1; fi; \
	echo "check: every tool, the kit and the klayout module are present"

cosim: $(COSIM)

$(COSIM): rtl/pomtic_ctrl.sv benches/pomtic_ctrl_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s pomtic_ctrl_cosim $^

gds: $(GDS)

$(GDS): layout/pomtic_core.py
	mkdir -p $(dir $@)
	$(KLAYOUT) -rd output=$@ -r layout/pomtic_core.py

# each corner and temperature has a folder of its own, because signoff sim empties --out before it reads its
# arguments
sim: all
	signoff sim $(SIM_CONFIG) sensor --corner $(CORNER) --at temp=$(TEMP) --out build/sim/$(CORNER)_$(TEMP)

sweep: all
	signoff sim $(SIM_CONFIG) sweep --corner $(CORNER) --out build/sweep/$(CORNER)

mc: all
	signoff sim $(CONFIG) period --corner tt --samples 200 -j $(or $(JOBS),2) --out build/mc/tt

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
	signoff extract $(CORE_CONFIG) pomtic_core --out build/pex/extract
	signoff sim $(SIM_CONFIG) sensor --corner $(CORNER) --at temp=$(TEMP) --out build/pex/$(CORNER)_$(TEMP)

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
	signoff sim $(SIM_CONFIG) model --corner $(CORNER) --out build/model/$(CORNER)
	@cat build/model/$(CORNER)/spec/model/$(CORNER)/command.log

logic:
	signoff sim $(CONFIG) logic reset flow --corner tt --out build/logic
