.subckt stage1 vdd vss vinp vinn vrefp vrefn vcm vcmi ib outp outn p1 p2 p1e p1eb p2e pd cal pre sb0 sb1 fb0 t0 t1 t2 t3 t4 t5

* ARRAY AND AMPLIFIER
xarray vdd vss vinp vinn vrefp vrefn vcmi sump sumn outp outn t0 t1 t2 t3 t4 t5 tn0 tn1 tn2 tn3 tn4 tn5 p1 p1e p2 p2e pd cal pre sb0 sb1 fb0 mdac1
xamp vdd vss sumn sump outp outn vcm vcmi ib p1 p2 cal pd ota1

* SUB-ADC
* The loop DAC bits replace the decisions in calibration, so the comparators and their
* ladder are held in power-down there. Only their pd inputs are gated, and the comparator
* clock path is left as it is. An open ladder draws no current from the references, whose
* drop across the source impedance would shorten the loop's DAC step.
xcmpoff pdc pd cal vdd vss sg13g2_or2_1
xladder vrefp vrefn r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 pdc ladder
xcmp0 vdd vss vinp vinn r3 r13 p1eb t0 tn0 pdc comparator
xcmp1 vdd vss vinp vinn r5 r11 p1eb t1 tn1 pdc comparator
xcmp2 vdd vss vinp vinn r7 r9 p1eb t2 tn2 pdc comparator
xcmp3 vdd vss vinp vinn r9 r7 p1eb t3 tn3 pdc comparator
xcmp4 vdd vss vinp vinn r11 r5 p1eb t4 tn4 pdc comparator
xcmp5 vdd vss vinp vinn r13 r3 p1eb t5 tn5 pdc comparator
.ends stage1
