# narrow-quad

PYTHON ?= python3
CONFIG := signoff/pll.toml
APT_PACKAGES := make rsync python3 python3-pip
STAMP := build/.setup

.PHONY: all setup test signoff table crossings model logic reset-test flow layout loop-whole plots clean

all: signoff table

# Install what is missing
# Debian packages go in only where dpkg lacks them, so a machine that has them
# needs no root.
setup: $(STAMP)

$(STAMP): requirements.txt doc/requirements.txt
	@missing=$$(for package in $(APT_PACKAGES); do \
	  dpkg -s $$package >/dev/null 2>&1 || echo $$package; done); \
	if [ -n "$$missing" ]; then \
	  echo "installing $$missing"; \
	  apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing; \
	fi
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt -r doc/requirements.txt
	@for tool in ngspice openvaf iverilog vvp magic signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@[ -d "$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ] || { echo "missing kit ihp-sg13g2 under $${PDK_ROOT:-/opt/pdk}" >&2; exit 1; }
	@mkdir -p build && touch $@

test: setup
	$(PYTHON) -m pytest -v tests

# The configurations run at once and every one runs even when another fails,
# so that CI prints them all. The two short ones write their own logs, which
# follow the main configuration's, and run at the lowest priority, so that they
# take the cores that it leaves idle in its tail and its faults rather than
# slow its longest benches. The sign-off splits its jobs among the three faults
# of the main configuration, so one job more than the cores gives each fault a
# third of them and the model's three corners rerun at once.
JOBS ?= $(shell expr $$(nproc) + 1)
SIDE_CONFIGS := signoff/qdiv.toml signoff/crossings.toml

signoff: setup layout
	@mkdir -p build/logs; \
	for config in $(SIDE_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "$$config: started beside $(CONFIG), log in build/logs/$$name.log"; \
	  ( start=$$(date +%s); status=0; \
	    nice -n 19 signoff run $$config -j $(JOBS) > build/logs/$$name.log 2>&1 || status=$$?; \
	    echo "$$config: $$(( $$(date +%s) - start )) s wall" >> build/logs/$$name.log; \
	    exit $$status ) & \
	  eval "pid_$$name=$$!"; \
	done; \
	status=0; \
	start=$$(date +%s); \
	signoff run $(CONFIG) -j $(JOBS) || status=$$?; \
	echo "$(CONFIG): $$(( $$(date +%s) - start )) s wall"; \
	for config in $(SIDE_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  eval "wait \$$pid_$$name" || status=1; \
	  printf '\n== %s\n' "$$config"; \
	  cat build/logs/$$name.log; \
	done; \
	exit $$status

table:
	@cat build/signoff/pll/spec/table.md build/signoff/qdiv/spec/table.md build/signoff/crossings/spec/table.md

# Run the short block benches at the crossings of the supply, temperature,
# process and passive ranges
crossings: setup layout
	signoff run signoff/crossings.toml -j $(JOBS)

# Run the model, gain and loop benches once at the four crossings, outside CI
# Their configuration is the crossings' own with the sign-off's three benches.
# The four corners of one bench run at once, the model's first, and each
# bench's log stays in its own folder. Every bench runs before a failure ends
# the target.
CROSSINGS_LOOP_CONFIG := build/crossings-loop.toml
CROSSINGS_LOOP_DIR := build/crossings-loop
CROSSINGS := ss_cold ff_hot_low ss_hot_bcs ff_cold_wcs

.PHONY: crossings-loop
crossings-loop: setup layout
	@mkdir -p build
	@{ cat signoff/crossings.toml; echo; \
	  awk '/^\[/ { keep = 0 } \
	       /^\[\[bench\]\]$$/ { getline name; keep = (name ~ /^name = "(model|gain_n25|loop)"$$/); \
	                            if (keep) print $$0 "\n" name; next } \
	       /^$$/ { if (keep) print; keep = 0 } \
	       keep' $(CONFIG); } > $(CROSSINGS_LOOP_CONFIG)
	signoff validate $(CROSSINGS_LOOP_CONFIG)
	@status=0; \
	for bench in model gain_n25 loop; do \
	  at=; [ $$bench = loop ] && at="--at nsel=1"; \
	  mkdir -p $(CROSSINGS_LOOP_DIR)/$$bench; \
	  for corner in $(CROSSINGS); do \
	    out=$(CROSSINGS_LOOP_DIR)/$$bench/$$corner; \
	    echo "crossings-loop: $$bench at $$corner started, log in $$out/sim.log"; \
	    ( start=$$(date +%s); code=0; \
	      signoff sim $(CROSSINGS_LOOP_CONFIG) $$bench --corner $$corner $$at -j 1 --out $$out \
	        > $$out.log 2>&1 || code=$$?; \
	      echo "$$bench $$corner: exit $$code, $$(( $$(date +%s) - start )) s wall" >> $$out.log; \
	      mkdir -p $$out && mv $$out.log $$out/sim.log; \
	      echo "crossings-loop: $$bench at $$corner ended with exit $$code"; \
	      exit $$code ) & \
	    eval "pid_$$corner=$$!"; \
	  done; \
	  for corner in $(CROSSINGS); do \
	    eval "wait \$$pid_$$corner" || status=1; \
	  done; \
	done; \
	for bench in model gain_n25 loop; do \
	  for corner in $(CROSSINGS); do \
	    log=$(CROSSINGS_LOOP_DIR)/$$bench/$$corner/sim.log; \
	    printf '\n== %s at %s\n' "$$bench" "$$corner"; \
	    grep -E "^$$bench $$corner[ :]|FAILED" $$log || echo "no figures in $$log"; \
	  done; \
	done; \
	exit $$status

# Run one bench at tt outside the sign-off
model: setup layout
	signoff sim $(CONFIG) model --corner tt --out build/model

# Run the logic bench around the model fitted at tt, or the reset test alone
logic: setup layout
	signoff sim $(CONFIG) logic --corner tt --out build/logic

reset-test: setup
	bash tb/reset.sh

# Run the logic through the OpenROAD flow alone
flow: setup
	signoff sim $(CONFIG) flow --corner tt -j 1 --out build/flow

# Magic leaves EXTBlock off its resistors and nSD off its rhigh, so the layout's GDS gets them afterwards.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# Draw the quadrature divider
layout: setup
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/qdiv.tcl > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@test -s build/layout/qdiv.gds || { tail -20 build/layout/magic.log; exit 1; }
	$(PYTHON) layout/extblock.py build/layout/qdiv.gds

# The whole 40-cycle transistor loop takes 30 to 40 CPU minutes, so it stays
# out of the sign-off. Its bench lives in a configuration made here from the
# sign-off's own.
WHOLE_CONFIG := build/loop-whole.toml

loop-whole: setup layout
	@mkdir -p build
	@{ cat $(CONFIG); printf '\n[[bench]]\nname = "loop_whole"\ncommand = "python3 benches/loop.py whole"\n'; \
	  printf 'cell = ["refbuf", "bias", "pfd", "cp", "lf", "vco", "vcobuf", "presc", "swallow",\n'; \
	  printf '        "fcount", "dcc", "qdiv", "outbuf"]\nminutes = 90\n'; } > $(WHOLE_CONFIG)
	signoff sim $(WHOLE_CONFIG) loop_whole --corner tt --at nsel=0 -j 1 --out build/loop-whole

# Datasheet plots from one sign-off build folder and the tuning sweep. COMMIT
# names the commit that RUN was built from, and goes into the plots as given.
RUN ?= build/signoff/pll/spec
COMMIT ?=
SOURCE ?= clean-clone CI of commit $(COMMIT)
TUNING_COMMIT ?=
TUNING_SOURCE ?= make tuning$(if $(TUNING_COMMIT), at commit $(TUNING_COMMIT))
LOCK_RUN := $(RUN)/loop/tt_nsel_1
NOISE_RUN := $(RUN)/model/tt
QDIV_GDS := $(RUN)/../../../layout/qdiv.gds

plots: setup
	@[ -n "$(COMMIT)" ] || { echo "plots: give COMMIT, the commit that $(RUN) was built from" >&2; exit 1; }
	$(PYTHON) doc/plots.py $(LOCK_RUN) --source "$(SOURCE)"
	$(PYTHON) doc/noise_plot.py $(NOISE_RUN) --source "$(SOURCE)"
	$(PYTHON) doc/qdiv_layout.py $(QDIV_GDS) doc/qdiv_layout.png --source "$(SOURCE)"
	$(PYTHON) doc/tuning_plot.py $(TUNING_DIR) --source "$(TUNING_SOURCE)"

# The tuning sweep runs 80 oscillator points a corner, about 11 CPU minutes
# each, so it stays out of CI. Its bench lives in a configuration made here
# from the sign-off's own, and the corners run one after another on one core.
TUNING_CONFIG := build/tuning.toml
TUNING_DIR := build/tuning
TUNING_CORNERS := tt ss_hot ff_cold

.PHONY: tuning
tuning: setup
	@mkdir -p build
	@{ cat $(CONFIG); printf '\n[[bench]]\nname = "vco_tuning"\ndeck = "benches/vco_tuning.sp"\nminutes = 30\n'; } > $(TUNING_CONFIG)
	@for corner in $(TUNING_CORNERS); do \
	  echo "tuning: corner $$corner"; \
	  signoff sim $(TUNING_CONFIG) vco_tuning --corner $$corner -j 1 --out $(TUNING_DIR)/$$corner || exit 1; \
	done
	$(PYTHON) doc/tuning_plot.py $(TUNING_DIR) --source "$(TUNING_SOURCE)"

# Every deck of the IP finds its operating point at each of the kit's 40 corners:
# each process with both supply ends, both temperature ends and both passive ends.
# The configuration takes only the kit, library, cells and [spice] of the sign-off,
# since the locked limits would bring their own corners.
STARTUP_CONFIG := build/startup.toml
STARTUP_DIR := build/startup
STARTUP_JOBS := 4
STARTUP_CORNERS := $(foreach process,tt ss ff sf fs,$(foreach supply,low high,$(foreach temp,cold hot,\
  $(foreach passives,bcs wcs,$(process)_$(supply)_$(temp)_$(passives)))))

.PHONY: startup
startup: setup layout
	@mkdir -p build
	@{ grep -E '^(kind|kit) = ' signoff/pll.limits.toml; \
	  printf '\n[models]\n'; grep -E '^no_liberty = ' signoff/pll.limits.toml; \
	  for corner in $(STARTUP_CORNERS); do \
	    set -- $$(echo $$corner | tr _ ' '); \
	    vdd=1.14; [ $$2 = high ] && vdd=1.26; \
	    temp=-40; [ $$3 = hot ] && temp=125; \
	    printf '\n[[corner]]\nname = "%s"\nprocess = "%s"\nvdd = %s\ntemp = %s\n' $$corner $$1 $$vdd $$temp; \
	    printf 'res = "%s"\ncap = "%s"\nhbt = "%s"\n' $$4 $$4 $$4; \
	  done; \
	  echo; awk '/^\[/ { keep = /^\[(library|spice)\]$$|^\[\[cell\]\]$$/ } keep' $(CONFIG); \
	  printf '\n[[bench]]\nname = "startup"\ncommand = "python3 benches/startup.py --nsel 1"\n'; \
	  printf 'cell = ["refbuf", "bias", "pfd", "cp", "lf", "vco", "vcobuf", "presc", "swallow",\n'; \
	  printf '        "fcount", "dcc", "qdiv", "outbuf"]\nminutes = 60\n'; } > $(STARTUP_CONFIG)
	signoff validate $(STARTUP_CONFIG)
	@rm -rf $(STARTUP_DIR) && mkdir -p $(STARTUP_DIR)
	@printf '%s\n' $(STARTUP_CORNERS) | xargs -P $(STARTUP_JOBS) -I CORNER sh -c \
	  'echo "startup: corner CORNER"; \
	   signoff sim $(STARTUP_CONFIG) startup --corner CORNER -j 1 --out $(STARTUP_DIR)/CORNER \
	     > $(STARTUP_DIR)/CORNER.log 2>&1 || echo "startup: corner CORNER: signoff sim reported a failure, see $(STARTUP_DIR)/CORNER.log"'
	$(PYTHON) benches/startup.py --table $(STARTUP_DIR) $(STARTUP_CORNERS)

clean:
	rm -rf build
