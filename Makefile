# cv_readout build, tests and sign-off
PYTHON ?= python3
CONFIG := signoff/cv_readout.toml
CHANNEL_RUN := build/signoff/cv_readout.sim.channel/spec/channel/tt
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
CORE_CELLS := charge_amp cmfb chopper

.PHONY: all setup build test signoff check channel plots blocks noise-split cells sar sar-cases stoprate longrun crossings layout reduced layout-png flow flow-drc clean

all: build

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

build: build/sar_cal.vvp

build/sar_cal.vvp: rtl/sar_cal.sv rtl/sar_cal_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ rtl/sar_cal_cosim.sv rtl/sar_cal.sv

# the trim bank netlist is generated; regenerate after editing its script
cells: cells/trim_bank.spice

cells/trim_bank.spice: cells/trim_bank.py
	$(PYTHON) cells/trim_bank.py

# sar_cal's testbench around the model and its reset test, in Icarus
sar:
	$(PYTHON) benches/sar.py

# the testbench's cases come from the model; regenerate after editing either
sar-cases:
	$(PYTHON) tests/logic/make_cases.py

test: setup build
	$(PYTHON) -m pytest -q tests

signoff: build reduced
	signoff run signoff/core.toml
	signoff run $(CONFIG)

check: test signoff

# main job: the whole channel at the typical corner, with its plot
channel: setup build reduced
	signoff sim $(CONFIG) channel --corner tt --samples 0
	$(PYTHON) doc/plot_channel.py $(CHANNEL_RUN)/channel.dat doc/channel_tt.png

# the transfer curve of the datasheet, from the last sign-off run
plots:
	$(PYTHON) doc/plot_transfer.py build/signoff/cv_readout/spec/transfer/ss_mimtyp doc/transfer_ss_mimtyp.png "ss_mimtyp (3.0 V, -40 C, MIM typical)"
	$(PYTHON) doc/plot_model.py build/signoff/cv_readout/spec/model/tt/model_parameters.json doc/model_tt.png "tt" build/signoff/cv_readout/spec/values.csv

# block checks outside CI: the latch, level shifters, clock generator and driver at the three
# corners, and the noise of single devices
blocks: build reduced
	for corner in tt ss ff; do signoff sim $(CONFIG) blocks_latch --corner $$corner; done
	for corner in tt ss ff; do signoff sim $(CONFIG) blocks_logic --corner $$corner; done
	for corner in tt ss ff; do signoff sim $(CONFIG) noise_sources --corner $$corner; done
	signoff sim $(CONFIG) noise_sources --corner ss --at temp=85

# the noise row's estimate split by device group, at the row's corner
NOISE_SPLIT := build/noise-split
noise-split: build reduced
	signoff sim $(CONFIG) noise --corner ss --at temp=85 --out $(NOISE_SPLIT)
	$(PYTHON) benches/noise_split.py $(NOISE_SPLIT)/spec/noise/ss_temp_85.0

# each block's shortest bench at the crossings of the specification's ranges, eight at a time;
# the figures go to build/crossings/*.log and, by hand, to doc/crossings.rst
CROSSINGS := ss_hot ff_hot_lowv ss_bcs ff_wcs ss_hot_mimsmall
CROSSING_BENCHES := stage1_loop buffer_loop startup dc_hold blocks_latch blocks_logic noise transfer
crossings: build reduced
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do echo $$bench $$corner; done; done | \
	  xargs -P 8 -n 2 sh -c 'signoff sim $(CONFIG) $$0 --corner $$1 --out build/crossings/$$0.$$1 > build/crossings/$$0.$$1.log 2>&1; grep "^$$0 " build/crossings/$$0.$$1.log || echo "$$0 $$1: no figures"'

# stage one alone for 20 ms at tt and ff through re-centrings, four runs a corner side by side; the
# rates go to build/longrun/*.log and, by hand, to the design notes
longrun: build reduced
	mkdir -p build/longrun
	for corner in tt ff; do \
	  signoff sim $(CONFIG) longrun --corner $$corner --out build/longrun/$$corner > build/longrun/$$corner.log 2>&1 & done; \
	wait; grep -h "^longrun " build/longrun/tt.log build/longrun/ff.log

# "timestep too small" stops of the channel deck cut after the first decision, over 24 mismatch seeds
stoprate: build reduced
	$(PYTHON) benches/stoprate.py --corners tt ss --seeds 101-124 --jobs 8

# core cells drawn from the kit's PCells into build/gds, and their pictures
layout:
	$(KLAYOUT) -r layout/core.py

# signoff's extraction of the core with each device's fingers merged, which cv_readout's benches
# simulate; charge_amp's sense inputs must see the same wiring on both sides
reduced: layout
	signoff extract signoff/core.toml $(CORE_CELLS)
	$(PYTHON) layout/coupling.py build/extracted/charge_amp.spice
	for cell in $(CORE_CELLS); do \
	  $(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice build/reduced/$$cell.spice || exit 1; done

layout-png: layout
	for cell in $(CORE_CELLS) core; do $(KLAYOUT) -r layout/render.py -rd cell=$$cell; done

# sar_cal through the kit's OpenROAD flow, into build/flow
flow:
	flow/run_flow.sh

# the kit's whole KLayout DRC on the flow's GDS, maximal deck included, on one thread
# The kit's script ends with an error on any marker, and the density minimums always flag on a
# block without fill, so this fails on sar_cal and is kept out of CI.
flow-drc:
	rm -rf build/flow/drc_kit
	$(PYTHON) $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
	  --path=build/flow/results/ihp-sg13g2/sar_cal/base/6_final.gds --topcell=sar_cal \
	  --run_dir=build/flow/drc_kit --mp=1 --density_thr=1 --antenna

clean:
	rm -rf build
