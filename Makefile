VENV := $(CURDIR)/build/venv
HOST_PATH := $(PATH)
export PATH := $(VENV)/bin:$(PATH)
PYTHON := $(VENV)/bin/python3
XSCHEM_HOME := $(CURDIR)/build/xschem-home
LEAF_SCH := $(wildcard ip/leaf/*.sch)
BLOCK_SP := $(wildcard ip/*.sp)
NETLISTS := $(patsubst ip/leaf/%.sch,build/netlist/%.spice,$(LEAF_SCH)) \
            $(patsubst ip/%.sp,build/netlist/%.spice,$(BLOCK_SP))

PACKAGES := numpy scipy scikit-rf matplotlib pytest cocotb

.PHONY: all netlists channels plots-channel clean hybrid-corners packages lane-tt cost

all: packages netlists channels

# python packages from the registry, in an environment under build/
# the environment is made by the host's python3, looked up on PATH as it was before build/venv/bin went first
packages: $(VENV)/.packages

$(VENV)/.packages:
	rm -rf $(VENV)
	PATH="$(HOST_PATH)" python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q $(PACKAGES)
	touch $@

netlists: $(NETLISTS)

# xschem wants a .xschem folder in HOME, and several runs at once want undo in memory
# each run gets its own temporary folder, for Tcl (TMPDIR) and for xschem's own (XSCHEM_TMP_DIR), since two runs under -j8 met in one
build/netlist/%.spice: ip/leaf/%.sch $(wildcard ip/leaf/*.sym)
	@rm -rf build/tmp/$*
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem build/tmp/$*
	HOME=$(XSCHEM_HOME) TMPDIR=$(CURDIR)/build/tmp/$* xschem -n -s -q -x -o $(@D) \
	  --tcl 'set XSCHEM_TMP_DIR "$(CURDIR)/build/tmp/$*"; set undo_type memory; set top_is_subckt 1; set XSCHEM_LIBRARY_PATH "$(CURDIR)/ip/leaf:/usr/local/share/xschem/xschem_library"' $<
	@test -s $@
	@rm -rf build/tmp/$*

build/netlist/%.spice: ip/%.sp
	@mkdir -p $(@D)
	cp $< $@

CHANNELS := build/channel/channel_long.sp build/channel/channel_short.sp

channels: $(CHANNELS)

$(CHANNELS) &: model/channel.py $(VENV)/.packages
	$(PYTHON) model/channel.py build/channel

plots-channel: model/channel.py $(VENV)/.packages
	$(PYTHON) model/channel.py --plots doc/img

# slow and fast corners of the hybrid bench, full waves both ways
hybrid-corners: netlists
	@for corner in ss_cold ss_hot ff_hot; do \
	  signoff sim signoff/lane.toml hybrid_tb --corner $$corner || exit 1; \
	done

clean:
	rm -rf build

.PHONY: test
test: all
	$(PYTHON) -m pytest -q tests

# the transistor lane at the typical corner
lane-tt: all
	signoff sim signoff/lane.toml lane --corner tt

# the logic's testbench on the link model
.PHONY: logic
logic: packages
	$(PYTHON) tb/run.py

# transistors per block, and CPU per simulated ns of a lane slice at ss_cold
cost: all
	$(PYTHON) bench/cost.py --slice ss_cold

# each block's shortest unit bench at the crossed corners and the locked corners they leave, two ngspice runs at a time;
# run by hand and recorded in the datasheet, never part of all or test
.PHONY: crossed-corners
crossed-corners: packages netlists
	$(PYTHON) bench/crossed.py --jobs 2 build/crossed/results.rst

# the eye plot is drawn from a lane run's waveforms; RUN names the folder that bench/lane.py wrote
.PHONY: plots-eye
plots-eye: packages
	$(PYTHON) bench/plot_eye.py $(RUN)/lane.data doc/img/eye_tt.png
