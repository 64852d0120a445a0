settle: stage-1 residue step at full scale with stage 2 as its load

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

* INPUT, +0.49 V DIFFERENTIAL: RESIDUE 0.46 V, THE LARGEST STEP
vinpsrc inpsrc 0 0.845
rinp inpsrc vinp 50
vinnsrc innsrc 0 0.355
rinn innsrc vinn 50

* CLOCK AND CONTROLS
vclk clksrc 0 pulse(0 {vddd} 0 0.5n 0.5n 49.5n 100n)
rclk clksrc clk 50
vlow low 0 0
xclk vddd 0 clk low p1 p1b p2 p2b p1e p1eb p2e p2eb clkgen
xbias vdd 0 low ib1 ib2 ib3 vcmi bias

* STAGE 1 AND ITS LOAD
xs1 vdd 0 vinp vinn vrefp vrefn vcm vcmi ib1 r1p r1n p1 p2 p1e p1eb p2e low low low low low low t10 t11 t12 t13 t14 t15 stage1
xs2 vdd 0 r1p r1n vrefp vrefn vcm vcmi ib2 r2p r2n p2 p1 p2e p2eb low t20 t21 t22 t23 t24 t25 stage
xl2p r2p 0 cap_cmim w=10u l=10u
xl2n r2n 0 cap_cmim w=10u l=10u
xdiode3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* The stages start from zero charge (uic), and the third amplify phase is measured up to
* the fall of p2e, where stage 2 samples the residue.
.control
save v(r1p) v(r1n) v(p2) v(p2e)
tran 0.1n 350n uic
let residue = v(r1p) - v(r1n)
set wr_singlescale
wrdata settle.txt v(p2) residue v(p2e)
.endc
.end
