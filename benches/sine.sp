sine: coherent 64-sample sine at -1 dBFS through the whole converter

.include ../cells/adc.spice

* ACCURACY
* Trapezoidal integration with a 1 ns step limit needs about 40 % fewer Newton iterations
* than gear with the 0.5 ns limit. With a 5 ns limit the runs stopped at ss_cold.
.option method=trap

* The record is converted in segments. A segment starts with its first sample
* warmup samples ahead of the first one it keeps, and converts samples kept.
.param first=0 warmup=3 kept=16
.param fs=10e6
.param fin={29/64*fs}
.param amp={0.5*10**(-1/20)/2}
.param phase={360*fin*(first-warmup)/fs}
.csparam tfirst={(warmup+0.5)/fs}
.csparam tend={(warmup+kept+0.5)/fs}
.csparam supply={vdd}
.csparam logic={vddd}
.csparam tstop={(warmup+kept+2.5)/fs}

* SUPPLIES
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}

* REFERENCES AND COMMON MODE, 50 OHM EACH
vrefpsrc refpsrc 0 0.85
rrefp refpsrc vrefp 50
vrefnsrc refnsrc 0 0.35
rrefn refnsrc vrefn 50
vcmsrc cmsrc 0 0.6
rcm cmsrc vcm 50

* INPUT, 29 CYCLES IN 64 SAMPLES
vinpsrc inpsrc 0 sin(0.6 {amp} {fin} 0 0 {phase})
rinp inpsrc vinp 50
vinnsrc innsrc 0 sin(0.6 {-amp} {fin} 0 0 {phase})
rinn innsrc vinn 50

* CLOCK AND CONTROLS
* The clock has a vertex every 0.25 ns from 1 ns to 3.5 ns after each edge. The waveform
* is the usual 0.5 ns edge at 50 % duty, but each vertex is a breakpoint, so the solver enters
* the fall of the delayed phases with short steps. A long step into that fall can fail, and
* ngspice then retries the OSDI devices from the failed iterate down to its minimum step.
vclk clksrc 0 pwl(0 0 0.5n {vddd} 1n {vddd} 1.25n {vddd} 1.5n {vddd} 1.75n {vddd} 2n {vddd} 2.25n {vddd} 2.5n {vddd} 2.75n {vddd} 3n {vddd} 3.25n {vddd} 3.5n {vddd}
+ 50n {vddd} 50.5n 0 51n 0 51.25n 0 51.5n 0 51.75n 0 52n 0 52.25n 0 52.5n 0 52.75n 0 53n 0 53.25n 0 53.5n 0 100n 0) r=0
rclk clksrc clk 50
vpd pdsrc 0 0
rpd pdsrc pd 50
vrst rstsrc 0 pwl(0 0 20n 0 20.5n {vddd})
rrst rstsrc rstb 50
vreq reqsrc 0 0
rreq reqsrc calreq 50

* CONVERTER AND OUTPUT LOAD
xadc vdd vddd 0 vinp vinn vrefp vrefn vcm clk pd rstb calreq d0 d1 d2 d3 d4 d5 d6 d7 busy adc
cl0 d0 0 10f
cl1 d1 0 10f
cl2 d2 0 10f
cl3 d3 0 10f
cl4 d4 0 10f
cl5 d5 0 10f
cl6 d6 0 10f
cl7 d7 0 10f
clb busy 0 10f

* The converter starts from zero charge everywhere (uic) because the operating
* point of the whole converter does not converge; the warm-up samples cover it.
.control
save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) vvdd#branch vvddd#branch vrefpsrc#branch vrefnsrc#branch vcmsrc#branch
tran 0.5n $&tstop 0 1n uic

* POWER OVER THE KEPT SAMPLES
meas tran ivdd avg i(vvdd) from=$&tfirst to=$&tend
meas tran ivddd avg i(vvddd) from=$&tfirst to=$&tend
meas tran irefp avg i(vrefpsrc) from=$&tfirst to=$&tend
meas tran irefn avg i(vrefnsrc) from=$&tfirst to=$&tend
meas tran icm avg i(vcmsrc) from=$&tfirst to=$&tend
let segment_power_mw = -1000*(supply*ivdd + logic*ivddd + 0.85*irefp + 0.35*irefn + 0.6*icm)
print segment_power_mw

* OUTPUT BITS ON AN EVEN GRID
linearize v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
wrdata dout.txt v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
.endc
.end
