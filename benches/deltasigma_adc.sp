deltasigma_adc: the whole converter in the calibration test loop at first power-up, quarter-scale DC input

.include ../cells/adc.spice

* ACCURACY
* Trapezoidal integration and a 1 ns step limit, as in the sine bench.
.option method=trap

* SUPPLIES
* Both rails ramp from zero in 100 ns, so every node starts from zero charge.
vvdd vdd 0 pwl(0 0 100n {vdd})
vvddd vddd 0 pwl(0 0 100n {vddd})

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
* The clock is the one of the other converter benches, with a vertex every 0.25 ns from
* 1 ns to 3.5 ns after each edge. rstb is released at 150 ns, after the ramp, and calreq
* rises at 530 ns, so the shipped logic raises cal on the third clock fall after it and
* runs the loop from the converter's own state at first power-up.
vclk clksrc 0 pwl(0 0 0.5n {vddd} 1n {vddd} 1.25n {vddd} 1.5n {vddd} 1.75n {vddd} 2n {vddd} 2.25n {vddd} 2.5n {vddd} 2.75n {vddd} 3n {vddd} 3.25n {vddd} 3.5n {vddd}
+ 50n {vddd} 50.5n 0 51n 0 51.25n 0 51.5n 0 51.75n 0 52n 0 52.25n 0 52.5n 0 52.75n 0 53n 0 53.25n 0 53.5n 0 100n 0) r=0
rclk clksrc clk 50
vpd pdsrc 0 0
rpd pdsrc pd 50
vrst rstsrc 0 pwl(0 0 150n 0 150.5n {vddd})
rrst rstsrc rstb 50
vreq reqsrc 0 pwl(0 0 530n 0 530.5n {vddd})
rreq reqsrc calreq 50

* CONVERTER AND OUTPUT LOAD
* Stage 3 and the flash are in place and powered as in the converter.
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

* The table is the one of the loop bench, with the reference between the pins last. cal is a
* port of the front level, so it takes the name of the converter's net.
.control
save v(xadc.cal) v(xadc.xfront.sb0) v(xadc.xfront.sb1) v(xadc.xfront.t20) v(xadc.xfront.t21) v(xadc.xfront.t22) v(xadc.xfront.t23) v(xadc.xfront.t24) v(xadc.xfront.t25) v(xadc.xfront.r1p) v(xadc.xfront.r1n) v(xadc.xfront.xs1.xarray.gf1) v(xadc.xfront.xs1.xarray.gf1_n) v(xadc.xfront.xs1.xarray.gf2) v(xadc.xfront.xs1.xarray.gf2_n) v(xadc.xfront.xs1.xarray.gf3) v(xadc.xfront.xs1.xarray.gf3_n) v(vrefp) v(vrefn)
tran 0.5n 14u 0 1n uic
rusage all
linearize v(xadc.cal) v(xadc.xfront.sb0) v(xadc.xfront.sb1) v(xadc.xfront.t20) v(xadc.xfront.t21) v(xadc.xfront.t22) v(xadc.xfront.t23) v(xadc.xfront.t24) v(xadc.xfront.t25) v(xadc.xfront.r1p) v(xadc.xfront.r1n) v(xadc.xfront.xs1.xarray.gf1) v(xadc.xfront.xs1.xarray.gf1_n) v(xadc.xfront.xs1.xarray.gf2) v(xadc.xfront.xs1.xarray.gf2_n) v(xadc.xfront.xs1.xarray.gf3) v(xadc.xfront.xs1.xarray.gf3_n) v(vrefp) v(vrefn)
let state = v(xadc.xfront.r1p) - v(xadc.xfront.r1n)
let reference = v(vrefp) - v(vrefn)
wrdata loop.txt v(xadc.cal) v(xadc.xfront.sb0) v(xadc.xfront.sb1) v(xadc.xfront.t20) v(xadc.xfront.t21) v(xadc.xfront.t22) v(xadc.xfront.t23) v(xadc.xfront.t24) v(xadc.xfront.t25) state v(xadc.xfront.xs1.xarray.gf1) v(xadc.xfront.xs1.xarray.gf1_n) v(xadc.xfront.xs1.xarray.gf2) v(xadc.xfront.xs1.xarray.gf2_n) v(xadc.xfront.xs1.xarray.gf3) v(xadc.xfront.xs1.xarray.gf3_n) v(xadc.xfront.r1p) v(xadc.xfront.r1n) reference
.endc
.end
