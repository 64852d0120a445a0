settle: stage-1 residue at full scale and after the slowest decision, with stage 2 as its load

.include ../cells/stage1.spice
.include ../cells/stage.spice

* SUPPLIES
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}

* REFERENCES, COMMON MODE, DECOUPLING
vrefpsrc refpsrc 0 0.85
rrefp refpsrc vrefp 50
vrefnsrc refnsrc 0 0.35
rrefn refnsrc vrefn 50
vcmsrc cmsrc 0 0.6
rcm cmsrc vcm 50
xdecref1 vrefp vrefn cap_cmim w=58u l=58u
xdecref2 vrefp vrefn cap_cmim w=58u l=58u
xdecref3 vrefp vrefn cap_cmim w=58u l=58u
xdecref4 vrefp vrefn cap_cmim w=58u l=58u
xdeccm1 vcm 0 cap_cmim w=58u l=58u
xdeccm2 vcm 0 cap_cmim w=58u l=58u
xdeccmi vcmi 0 cap_cmim w=36u l=36u

* INPUT
* Two cases, each from zero charge. The full-scale case decides early and steps the residue by
* 0.46 V, the largest step. The slowest-decision case puts the input within 0.5 mV of the
* +Vref/8 threshold of xcmp3 (t13), where the residue is largest (+-Vref/2 either side), after a
* cycle that decided the other way, so the DAC waits for a late decision. Its input is built only
* for the second pass of the control block, so the first case keeps the netlist it always had.
.param slowest=0 sar_center=62.5m
.if (slowest == 0)
vinpsrc inpsrc 0 0.845
rinp inpsrc vinp 50
vinnsrc innsrc 0 0.355
rinn innsrc vinn 50
.else
* The threshold is searched for by successive approximation on the comparator's own decisions,
* because its trip point lies some mV off the ladder tap. The search starts at the tap's static
* level, read in the first pass, and after decisions 1 to 6 (50.7 + 100 k ns; decision 0 comes
* from zero charge and is not used) moves the differential input down when t13 is high, up when
* low, by 8 mV and half as much after each later decision, in 30 ns windows of the amplify
* phase. That leaves it within 0.25 mV of the trip point, inside a range of +-15.75 mV.
* Decision 7 is then made 2 mV below that estimate, so it reads low, and decision 8, the one
* measured, 0.25 mV above it.
cstate state 0 1p ic={sar_center}
rstate state centersrc 1e12
vcenter centersrc 0 {sar_center}
vrate rate 0 pwl(0 0 160n 0 160.1n 8m 190n 8m 190.1n 0 260n 0 260.1n 4m 290n 4m 290.1n 0 360n 0 360.1n 2m 390n 2m 390.1n 0
+ 460n 0 460.1n 1m 490n 1m 490.1n 0 560n 0 560.1n 0.5m 590n 0.5m 590.1n 0 660n 0 660.1n 0.25m 690n 0.25m 690.1n 0)
bsar state 0 i=v(rate)*(v(t13) > 0.5*v(vdd) ? 1 : -1)*3.3333333e-5 ; 1 pF over the 30 ns window
vlast last 0 pwl(0 0 692n 0 693n -2m 760n -2m 761n 0.25m)
einp inpsrc 0 vol='0.6 + (v(state) + v(last))/2'
rinp inpsrc vinp 50
einn innsrc 0 vol='0.6 - (v(state) + v(last))/2'
rinn innsrc vinn 50
.endif

* CLOCK AND CONTROLS
vclk clksrc 0 pulse(0 {vddd} 0 0.5n 0.5n 49.5n 100n)
rclk clksrc clk 50
vlow low 0 0
xclk vddd 0 clk low p1 p1b p2 p2b p1e p1eb p2e p2eb clkgen
xbias vdd 0 low ib1 ib2 ib3 vcmi bias

* STAGE 1 AND ITS LOAD
xs1 vdd 0 vinp vinn vrefp vrefn vcm vcmi ib1 r1p r1n p1 p2 p1e p1eb p2e low low low low low low t10 t11 t12 t13 t14 t15 stage1
xs2 vdd 0 r1p r1n vrefp vrefn vcm vcmi ib2 r2p r2n p2 p1 p2e p2eb low low t20 t21 t22 t23 t24 t25 stage
xl2p r2p 0 cap_cmim w=10u l=10u
xl2n r2n 0 cap_cmim w=10u l=10u
xdiode3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* The stages start from zero charge (uic). In the full-scale case the second amplify phase, from
* 152.8 ns, is measured up to the fall of p2e, where stage 2 samples the residue (scripts/post.tcl
* counts it as the third p2 rise, after the one at the start); in the slowest-decision case the
* last amplify phase, from 852.8 ns.
.control
save v(r1p) v(r1n) v(p2) v(p2e) v(xs1.r9) v(xs1.r7)
tran 0.1n 350n uic
let residue = v(r1p) - v(r1n)
set wr_singlescale
wrdata settle.txt v(p2) residue v(p2e)
* The static threshold on the ladder, read while the comparators are held in reset
let tap = v(xs1.r9) - v(xs1.r7)
meas tran tap_v find tap at=249n
set center = $&tap_v

alterparam slowest=1
alterparam sar_center=$center
reset
save v(r1p) v(r1n) v(p2) v(p2e) v(p1e) v(t13) v(state) v(last)
tran 0.1n 920n uic
let residue = v(r1p) - v(r1n)
wrdata settle_threshold.txt v(p2) residue v(p2e) v(p1e) v(t13)
let input = v(state) + v(last)
meas tran input_v find input at=850n
let input_above_tap_mv = (input_v - $center)*1000
print input_above_tap_mv
.endc
.end
