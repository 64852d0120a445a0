# phesigmacal: 8-bit pipeline ADC on IHP SG13G2

SIGNOFF  ?= signoff
CONFIG   := signoff/adc.toml
RTL      := rtl/adc_digital.sv
VVP      := build/rtl/adc_digital.vvp
CORNERS  := tt ss_cold ff_hot

.PHONY: all rtl layout test sim deltasigma deltasigma_adc crossings clean

all: rtl layout

# DIGITAL BLOCK
rtl: $(VVP)

$(VVP): $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -s adc_digital -o $@ $(RTL)

# STAGE-1 LAYOUT
# Magic runs in batch mode and reports a Tcl error only in its log.
PDK_ROOT ?= /opt/pdk
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/ota1.gds build/layout/ota1.spice

build/layout/ota1.gds: layout/ota1.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/ota1.tcl \
	  </dev/null >ota1.log 2>&1
	@if grep -q '^Error' build/layout/ota1.log || [ ! -s $@ ]; then \
	  cat build/layout/ota1.log; rm -f $@; exit 1; fi

# Picture for the documents, rendered by KLayout with the kit's layer colours
PYTHON_EXE ?= python3
RENDER := import sys, klayout.lay as lay; view = lay.LayoutView(); \
  view.set_config('background-color', '\#ffffff'); view.set_config('grid-visible', 'false'); \
  view.load_layout(sys.argv[1], 0); view.load_layer_props(sys.argv[2]); \
  view.max_hier(); view.zoom_fit(); view.save_image(sys.argv[3], 760, 1800)

doc/ota1_layout.png: build/layout/ota1.gds
	$(PYTHON_EXE) -c "$(RENDER)" $< $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp $@

# The drawn wires replace the schematic's wire estimates in LVS.
build/layout/ota1.spice: cells/ota1.spice
	mkdir -p build/layout
	grep -v '; wire estimate$$' $< > $@

# CONTINUOUS INTEGRATION
test: rtl layout
	tclsh tests/run.tcl

# SINE AT TYPICAL
# signoff sim also judges the model row on the sine, which stays unmeasured until the model
# exists (signoff/pending), so its status says nothing of the sine. A sine that fails leaves
# no spectrum, and the plot then fails.
SPECTRUM := build/signoff/adc.sim.sine/spec/sine/tt/spectrum.txt

sim: rtl
	rm -f $(SPECTRUM)
	-$(SIGNOFF) sim $(CONFIG) sine --corner tt
	tclsh scripts/fft_plot.tcl $(SPECTRUM) doc/sine_fft_tt.png

# LONG RUNS OUTSIDE CI
# The 128-cycle test loop takes about an hour of CPU a corner.
deltasigma: rtl
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim long/deltasigma.toml deltasigma --corner $$corner --out build/long/deltasigma.$$corner & \
	done; wait

# The whole converter in the test loop, with the extracted ota1: its row is at ff_hot, and
# the other corners are printed beside it.
deltasigma_adc: rtl layout
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim long/deltasigma_adc.toml deltasigma_adc --corner $$corner --out build/long/deltasigma_adc.$$corner & \
	done; wait

# Crossings of the ranges beyond the sign-off corners, for the shortest block benches
CROSSINGS := ff_hot_low ss_cold_fastpassives ff_hot_slowpassives

crossings: rtl
	for corner in $(CROSSINGS); do \
	  for bench in settle stb startup offset; do \
	    $(SIGNOFF) sim long/crossings.toml $$bench --corner $$corner --out build/long/crossing.$$bench.$$corner || exit 1; \
	  done; \
	done

clean:
	rm -rf build
