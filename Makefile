# phesigmacal: 8-bit pipeline ADC on IHP SG13G2

SIGNOFF  ?= signoff
CONFIG   := signoff/adc.toml
RTL      := rtl/adc_digital.sv
VVP      := build/rtl/adc_digital.vvp
CORNERS  := tt ss_cold ff_hot

.PHONY: all rtl test sim deltasigma crossings clean

all: rtl

# DIGITAL BLOCK
rtl: $(VVP)

$(VVP): $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -s adc_digital -o $@ $(RTL)

# CONTINUOUS INTEGRATION
test: rtl
	tclsh tests/run.tcl

# SINE AT TYPICAL
sim: rtl
	$(SIGNOFF) sim $(CONFIG) sine --corner tt
	tclsh scripts/fft_plot.tcl build/signoff/adc.sim.sine/spec/sine/tt/spectrum.txt doc/sine_fft_tt.png

# LONG RUNS OUTSIDE CI
# The 128-cycle test loop takes about an hour of CPU a corner.
deltasigma: rtl
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim long/deltasigma.toml deltasigma --corner $$corner --out build/long/deltasigma.$$corner & \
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
