deltasigma: stages 1 and 2 in the calibration test loop for 128 cycles, quarter-scale DC input

.include ../cells/front.spice
.include initial_state.spice

* ACCURACY
* Trapezoidal integration and a 1 ns step limit, as in the sine bench.
.option method=trap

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

* INPUT, +0.25 V DIFFERENTIAL
vinpsrc inpsrc 0 0.725
rinp inpsrc vinp 50
vinnsrc innsrc 0 0.475
rinn innsrc vinn 50

* CLOCK AND CONTROLS
* The request rises with the reset release, so the synchroniser raises cal on the
* third clock fall (250 ns) and the loop starts from the set initial state.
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
vreq reqsrc 0 pwl(0 0 20n 0 20.5n {vddd})
rreq reqsrc calreq 50

* STAGES 1 AND 2 OF THE CONVERTER, STAGE 3 INPUT AS LOAD
* Stage 3 and the flash take no part in the loop, so their codes are held at zero. The
* wrapper keeps the instance names of the converter (xadc.xfront), so the initial state
* reaches the same nodes as in the converter benches.
.subckt loop vdd vddd vss vinp vinn vrefp vrefn vcm clk pd rstb calreq d0 d1 d2 d3 d4 d5 d6 d7 busy
xfront vdd vddd vss vinp vinn vrefp vrefn vcm clk pd rstb calreq d0 d1 d2 d3 d4 d5 d6 d7 busy
+ r2p r2n p1 p2 p1e p1eb p2eb vcmi ib3 cal vss vss vss vss vss vss vss vss vss front
xl3p r2p vss cap_cmim w=10u l=10u
xl3n r2n vss cap_cmim w=10u l=10u
xdiode3 ib3 ib3 vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends loop

xadc vdd vddd 0 vinp vinn vrefp vrefn vcm clk pd rstb calreq d0 d1 d2 d3 d4 d5 d6 d7 busy loop
cl0 d0 0 10f
cl1 d1 0 10f
cl2 d2 0 10f
cl3 d3 0 10f
cl4 d4 0 10f
cl5 d5 0 10f
cl6 d6 0 10f
cl7 d7 0 10f
clb busy 0 10f

* The operating point of the converter does not converge, so the run starts from the
* initial state (uic).
.control
save v(xadc.cal) v(xadc.xfront.sb0) v(xadc.xfront.sb1) v(xadc.xfront.t20) v(xadc.xfront.t21) v(xadc.xfront.t22) v(xadc.xfront.t23) v(xadc.xfront.t24) v(xadc.xfront.t25) v(xadc.xfront.r1p) v(xadc.xfront.r1n) v(xadc.xfront.xs1.xarray.gf1) v(xadc.xfront.xs1.xarray.gf1_n) v(xadc.xfront.xs1.xarray.gf2) v(xadc.xfront.xs1.xarray.gf2_n) v(xadc.xfront.xs1.xarray.gf3) v(xadc.xfront.xs1.xarray.gf3_n) v(vrefp) v(vrefn)
tran 0.5n 13.2u 0 1n uic
rusage all
linearize v(xadc.cal) v(xadc.xfront.sb0) v(xadc.xfront.sb1) v(xadc.xfront.t20) v(xadc.xfront.t21) v(xadc.xfront.t22) v(xadc.xfront.t23) v(xadc.xfront.t24) v(xadc.xfront.t25) v(xadc.xfront.r1p) v(xadc.xfront.r1n) v(xadc.xfront.xs1.xarray.gf1) v(xadc.xfront.xs1.xarray.gf1_n) v(xadc.xfront.xs1.xarray.gf2) v(xadc.xfront.xs1.xarray.gf2_n) v(xadc.xfront.xs1.xarray.gf3) v(xadc.xfront.xs1.xarray.gf3_n) v(vrefp) v(vrefn)
let state = v(xadc.xfront.r1p) - v(xadc.xfront.r1n)
let reference = v(vrefp) - v(vrefn)
wrdata loop.txt v(xadc.cal) v(xadc.xfront.sb0) v(xadc.xfront.sb1) v(xadc.xfront.t20) v(xadc.xfront.t21) v(xadc.xfront.t22) v(xadc.xfront.t23) v(xadc.xfront.t24) v(xadc.xfront.t25) state v(xadc.xfront.xs1.xarray.gf1) v(xadc.xfront.xs1.xarray.gf1_n) v(xadc.xfront.xs1.xarray.gf2) v(xadc.xfront.xs1.xarray.gf2_n) v(xadc.xfront.xs1.xarray.gf3) v(xadc.xfront.xs1.xarray.gf3_n) v(xadc.xfront.r1p) v(xadc.xfront.r1n) reference
.endc
.end
