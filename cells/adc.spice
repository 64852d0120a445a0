.include front.spice
.include flash.spice

.subckt adc vdd vddd vss vinp vinn vrefp vrefn vcm clk pd rstb calreq d0 d1 d2 d3 d4 d5 d6 d7 busy

* STAGES 1 AND 2, CLOCK, BIAS AND DIGITAL BLOCK
xfront vdd vddd vss vinp vinn vrefp vrefn vcm clk pd rstb calreq d0 d1 d2 d3 d4 d5 d6 d7 busy
+ r2p r2n p1 p2 p1e p1eb p2eb vcmi ib3 cal t30 t31 t32 t33 t34 t35 m0 m1 m2 front

* STAGE 3 AND FLASH
* Their decisions take no part in the test loop, so their comparators and ladders are held
* in power-down while cal is high, as stage 1's are. An open ladder draws no current from
* the references, whose drop across the source impedance would shorten the loop's DAC step.
* Stage 3's array and amplifier keep running, so the first codes after calibration need
* no wake.
xsubpd pdq pd cal vdd vss sg13g2_or2_1
xs3 vdd vss r2p r2n vrefp vrefn vcm vcmi ib3 r3p r3n p1 p2 p1e p1eb pd pdq t30 t31 t32 t33 t34 t35 stage
xflash vdd vss r3p r3n vrefp vrefn p2eb pdq m0 m1 m2 flash
cw_r3p r3p vss 20f ; wire estimate
cw_r3n r3n vss 20f ; wire estimate
.ends adc
