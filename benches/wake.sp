wake: whole converter from a settled power-down, DC input, to the first settled code

.include ../cells/adc.spice

* ACCURACY
* A wake run cannot be split or run again inside the bench, so it keeps the tighter reltol
* that carried it past the 'timestep too small' stops before their cause was mended.
.option reltol=5e-4 method=trap

.param trelease=200n
.csparam tstop={trelease+1.55u}
.param vdiff=0.1

* The converter starts from zero charge (uic) and settles in power-down before the release.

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

* INPUT, DC
vinpsrc inpsrc 0 {0.6+vdiff/2}
rinp inpsrc vinp 50
vinnsrc innsrc 0 {0.6-vdiff/2}
rinn innsrc vinn 50

* CLOCK AND CONTROLS
* The clock has a vertex every 0.25 ns from 1 ns to 3.5 ns after each edge. The waveform
* is the usual 0.5 ns edge at 50 % duty, but each vertex is a breakpoint, so the solver enters
* the fall of the delayed phases with short steps. A long step into that fall can fail, and
* ngspice then retries the OSDI devices from the failed iterate down to its minimum step.
vclk clksrc 0 pwl(0 0 0.5n {vddd} 1n {vddd} 1.25n {vddd} 1.5n {vddd} 1.75n {vddd} 2n {vddd} 2.25n {vddd} 2.5n {vddd} 2.75n {vddd} 3n {vddd} 3.25n {vddd} 3.5n {vddd}
+ 50n {vddd} 50.5n 0 51n 0 51.25n 0 51.5n 0 51.75n 0 52n 0 52.25n 0 52.5n 0 52.75n 0 53n 0 53.25n 0 53.5n 0 100n 0) r=0
rclk clksrc clk 50
vpd pdsrc 0 pwl(0 {vddd} {trelease} {vddd} {trelease+0.5n} 0)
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

.control
save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
tran 0.5n $&tstop 0 1n uic
linearize v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
wrdata dout.txt v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
.endc
.end
