# Sinpa front end

SIGNOFF ?= signoff
CONFIG := signoff/sinpa.toml
CORNER ?= tt
RTL := rtl/sinpa_logic_cosim.sv $(filter-out rtl/sinpa_logic_cosim.sv,$(wildcard rtl/*.sv))

.PHONY: all gmid rtl adc bench test signoff calcase mismatch crossings clean layout layout-picture vectors flow model-sweep model-histogram plots

all: gmid rtl layout

# gm/ID tables from the kit's models
gmid: build/gmid/.done
build/gmid/.done: tools/gmid.py
	python3 tools/gmid.py build
	touch $@

# logic for d_cosim
rtl: build/rtl/sinpa_logic.vvp
build/rtl/sinpa_logic.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL)

# whole converter at one corner
adc: all
	$(SIGNOFF) sim $(CONFIG) adc --corner $(CORNER)

# any bench at one corner: make bench BENCH=amp_loop CORNER=ss_cold
bench: all
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# logic vectors from the model, tests/cases/logic_vectors.txt
vectors:
	python3 -m model.vectors tests/cases/logic_vectors.txt

# logic through the OpenROAD flow, work and results in build/flow
flow:
	bash flow/run.sh

test: rtl
	python3 -m pytest -v tests
	bash tests/logic/run.sh

signoff: all
	$(SIGNOFF) run $(CONFIG)

# drawn core and blocks, build/gds/sinpa_core.gds, sinpa_bias.gds, sinpa_clkgen.gds and sinpa_subadc.gds,
# and their reduced extractions in build/reduced
# Extract through layout/extract.toml, because a configuration that names a reduced netlist as a cell's
# extraction writes that netlist back in place of Magic's.
DRAWN := sinpa_core sinpa_bias sinpa_clkgen sinpa_subadc
layout:
	python3 layout/sinpa_core.py
	python3 layout/sinpa_blocks.py
	$(SIGNOFF) extract layout/extract.toml $(DRAWN)
	for cell in $(DRAWN); do \
	    python3 tools/reduce_extraction.py build/extracted/$$cell.spice build/reduced/$$cell.spice || exit 1; \
	done

# picture of the drawn core for the documents
layout-picture: layout
	python3 layout/picture.py

# datasheet plots at one corner: loop gains, stage 1 settling, calibration, ramp and the drawn core
# The adc run takes about 33 CPU minutes on the four extractions, so `make -j3 plots` runs the benches at once.
PLOT_BENCHES := amp_loop settle adc
plots: $(addprefix plots-,$(PLOT_BENCHES))
	python3 tools/plots.py --amp-loop build/plots/amp_loop --settle build/plots/settle --adc build/plots/adc \
	    --corner $(CORNER) --out doc
	python3 layout/picture.py doc/layout.png 600

$(addprefix plots-,$(PLOT_BENCHES)): plots-%: all
	rm -rf build/plots/$*
	$(SIGNOFF) sim $(CONFIG) $* --corner $(CORNER) --samples 0 --out build/plots/$*

# stage 1 Cs 3% larger than Cf, on the schematic of a copy
calcase: all
	rm -rf build/calcase
	mkdir -p build/calcase
	tar -c --exclude=./build --exclude=./.git . | tar -x -C build/calcase
	cd build/calcase && patch -p1 < tests/cases/stage1_cs_large.patch && $(MAKE) rtl
	cd build/calcase && $(SIGNOFF) sim $(CONFIG) adc --corner tt --schematic > ../calcase.log; \
	    status=$$?; cat ../calcase.log; exit $$status
	python3 tools/calcase_check.py build/calcase.log 1.03

# mismatch figures for the behavioural model, 30 fixed seeds at typical
# The offsets are DC figures, which a capacitance-only extraction leaves unchanged, so amp_loop runs on
# the schematic here.
mismatch: all
	mkdir -p build/mismatch
	for bench in amp_loop mdac_gain subadc; do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner tt --samples 30 -j 2 \
	        $$( [ $$bench = amp_loop ] && echo --schematic ) > build/mismatch/$$bench.log; \
	    status=$$?; cat build/mismatch/$$bench.log; [ $$status -eq 0 ] || exit $$status; \
	done

# each block's shortest bench at the crossings of the specification's ranges, on the extractions,
# six runs at a time, each in its own folder
CROSSINGS := ss_cold_high_supply ff_hot_low_supply ss_low_passives ff_high_passives
CROSSING_BENCHES := amp_loop settle memory comparator subadc subadc_timing clkgen bias_startup
crossings: all
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do echo $$bench $$corner; done; done | \
	    xargs -P 6 -n 2 sh -c '$(SIGNOFF) sim tests/cases/crossings.toml $$0 --corner $$1 --samples 0 \
	        --out build/crossings/$$0.$$1 > build/crossings/$$0.$$1.log 2>&1; echo "$$0 $$1: exit $$?"'
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	    grep '^row' build/crossings/$$bench.$$corner.log | sed "s/^/$$corner /"; done; done

# model: calibrated SNDR against input frequency from one nominal block run at CORNER
model-sweep: all
	rm -rf build/model_sweep
	mkdir -p build doc
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --samples 0 --out build/model_sweep > build/model_sweep.log 2>&1; \
	    status=$$?; cat build/model_sweep.log; [ $$status -eq 0 ] || exit $$status
	python3 -m model.results sweep build/model_sweep/spec/model/$(CORNER) --corner $(CORNER)

# model: 40 mismatch samples at both slow corners, three at a time
model-histogram: all
	rm -rf build/model_histogram
	mkdir -p build/model_histogram doc
	for corner in ss_cold ss_hot; do \
	    $(SIGNOFF) sim $(CONFIG) model --corner $$corner --samples 40 -j 3 --out build/model_histogram/$$corner \
	        > build/model_histogram/$$corner.log 2>&1; \
	    echo "model $$corner: exit $$?"; grep '^row' build/model_histogram/$$corner.log; \
	done
	python3 -m model.results histogram --corners ss_cold ss_hot \
	    --runs build/model_histogram/ss_cold build/model_histogram/ss_hot

clean:
	rm -rf build
