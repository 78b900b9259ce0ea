PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := bear_ota bear_cmfb bear_pseudores bear_replica bear_mirror bear_caps bear_settle bear_band
NETLISTS := $(LEAVES:%=build/netlists/%.spice)
CHANNEL_BENCHES := ac hpf noise cmrr thd power record eeg stability startup supplystep step psrr
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml signoff/channel.toml,$(CONFIGS))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := bear_ota bear_cmfb bear_caps bear_band bear_pseudores bear_settle bear_mirror bear_replica
LAYOUTS := $(DRAWN:%=build/layout/%.mag)
TOP := bear_channel
CROSSINGS := sf_cold,sf_hot,fs_cold,fs_hot,ss_cold_low,ff_hot_high,ff_hot_low
BLOCK_BENCHES := blk_ota blk_cmfb blk_pr blk_replica blk_mirror blk_caps
SPEC_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
AMPLITUDES := 0.002,0.005,0.01,0.015,0.02

.PHONY: all netlists layout pictures top_wiring test check table drift longrecord linearity crossings spectra datasheet clean

all: netlists layout

netlists: $(NETLISTS) build/netlists/$(TOP).spice

layout: $(LAYOUTS) build/layout/$(TOP).mag

# xschem exits non-zero on an open or undriven net, and its log says which
build/netlists/%.spice: xschem/%.sch
	@mkdir -p build/netlists $(HOME)/.xschem
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  --log build/netlists/$*.log -o build/netlists -N $*.spice $< || \
	  { cat build/netlists/$*.log; rm -f $@; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }
	@echo "netlist $@"

# the top cell's schematic for LVS: every leaf's netlist ahead of the hand-written channel
build/netlists/$(TOP).spice: $(NETLISTS) spice/$(TOP).spice
	@cat $(NETLISTS) spice/$(TOP).spice > $@
	@echo "netlist $@"

# Magic runs each script from build/layout and stops at its first Tcl error, before the save.
# The top cell reads its leaves from there and writes its abstract to build/lef.
build/layout/$(TOP).mag: $(LAYOUTS)

build/layout/%.mag: layout/%.tcl
	@mkdir -p build/layout build/lef
	@rm -f $@
	@cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< \
	  > $*.log 2>&1 < /dev/null
	@test -f $@ || { tail -20 build/layout/$*.log; exit 1; }
	@echo "layout $@"

# the PNGs of the drawn cells and the top cell in doc/, from the GDS that signoff extract writes
pictures: layout
	signoff extract signoff/bear_core.toml $(DRAWN)
	signoff extract signoff/bear_channel.toml $(TOP)
	@for cell in $(DRAWN); do \
	  $(KLAYOUT_PYTHON) doc/layout_png.py build/extracted/$$cell.gds doc/$$cell.png 480 || exit 1; \
	done
	$(KLAYOUT_PYTHON) doc/layout_png.py build/extracted/$(TOP).gds doc/$(TOP).png 800

# the top cell's wiring capacitance a net, for its floorplan note
top_wiring: layout
	signoff extract signoff/bear_core.toml $(DRAWN)
	signoff extract signoff/bear_channel.toml $(TOP)
	$(PYTHON) doc/top_wiring.py

# every channel bench at the typical corner, mismatch samples included
table: netlists layout
	signoff sim signoff/bear.toml $(CHANNEL_BENCHES) --corner tt --out build/table
	@cat build/table/spec/table.md

# input common-mode drift over a 5 s full-scale record at 10 Hz, a design run outside CI
drift: netlists layout
	signoff sim signoff/bear.toml drift --corner tt,ff_hot -j 2 --out build/drift

# full-scale 10 Hz records of 5 to 20 s at each corner and at 1.4 V, a design run outside CI
longrecord: netlists layout
	signoff sim signoff/bear.toml drift --corner ff_hot --at vdd=1.4,1.8 --at record_s=20 -j 2 --out build/longrecord/hot
	signoff sim signoff/bear.toml drift --corner tt,ss_cold,ss_hot,ff_cold --at record_s=5 -j 2 --out build/longrecord/corners
	signoff sim signoff/bear.toml drift --corner tt,ff_cold --at vdd=1.4 --at record_s=5 -j 2 --out build/longrecord/low_supply

# THD and gain against amplitude and tone at each corner and at 1.4 V, a design run outside CI
linearity: netlists layout
	signoff sim signoff/bear.toml thd_eeg_sweep thd_sweep --corner $(SPEC_CORNERS) --at vin_pp=$(AMPLITUDES) -j 2 --out build/linearity/amplitude
	signoff sim signoff/bear.toml thd_eeg_sweep thd_sweep --corner ff_cold,ff_hot --at vdd=1.4 --at vin_pp=0.005,0.01,0.015,0.02 -j 2 --out build/linearity/amplitude_low_supply
	signoff sim signoff/bear.toml thd_eeg_sweep --corner $(SPEC_CORNERS) --at tone_hz=100 --at vin_pp=0.01 -j 2 --out build/linearity/tone_100
	signoff sim signoff/bear.toml thd_sweep --corner $(SPEC_CORNERS) --at tone_hz=5000 --at vin_pp=0.01 -j 2 --out build/linearity/tone_5k
	signoff sim signoff/bear.toml thd_eeg_sweep --corner ff_cold,ff_hot --at vdd=1.4 --at tone_hz=100 --at vin_pp=0.01 -j 2 --out build/linearity/tone_100_low_supply
	signoff sim signoff/bear.toml thd_sweep --corner ff_cold,ff_hot --at vdd=1.4 --at tone_hz=5000 --at vin_pp=0.01 -j 2 --out build/linearity/tone_5k_low_supply

# the model's long noise spectra and responses at the five corners, from the model bench's fits
spectra: netlists layout
	signoff sim signoff/bear.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 4 --out build/spectra
	$(PYTHON) -m bear.spectra build/spectra | tee build/spectra/spectra.md

# the channel and each block at the skewed and mixed corners, a design run outside CI. The block
# benches probe devices by their schematic names, which the extraction renumbers, so they run on
# the schematics; the rows run on the extracted leaves.
crossings: netlists layout
	signoff sim crossings/bear_crossings.toml $(BLOCK_BENCHES) --corner $(CROSSINGS) -j 4 --schematic --out build/crossings
	signoff run crossings/bear_crossings.toml -j 4

# the datasheet's plots from design runs outside CI, then its table of rows from the last
# signoff run. The model runs first, so that a missing model bench stops the target at once.
datasheet: netlists layout
	signoff sim signoff/bear.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out build/datasheet
	signoff sim signoff/bear.toml hpf --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out build/datasheet_response
	signoff sim signoff/bear.toml thd --corner ff_hot --at vdd=1.4 --at vin_pp=0.01 -j 2 --out build/datasheet_thd
	signoff sim signoff/bear.toml thd_eeg --corner ff_cold --at vin_pp=0.01 -j 2 --out build/datasheet_thd_eeg
	signoff sim signoff/bear.toml cmrr --corner ss_cold,ff_hot --at vdd=1.4 --samples 50 -j 2 --out build/datasheet_cmrr
	$(PYTHON) doc/datasheet_plots.py
	$(PYTHON) doc/datasheet_table.py

test:
	$(PYTHON) -m pytest -q tests

# signoff/pending is printed first, so that it shows whatever the verdict
check: netlists layout test
	@echo "== signoff/pending"; cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
