.subckt stage vdd vss vinp vinn vrefp vrefn vcm vcmi ib outp outn ps pa pse pseb pd pdq t0 t1 t2 t3 t4 t5

* ARRAY AND AMPLIFIER
xarray vdd vss vinp vinn vrefp vrefn vcmi sump sumn outp outn t0 t1 t2 t3 t4 t5 tn0 tn1 tn2 tn3 tn4 tn5 ps pse pa pd mdac
xamp vdd vss sumn sump outp outn vcm vcmi ib ps pa pd ota23

* SUB-ADC
* pdq holds the ladder open and the comparators in power-down, separately from pd, which holds
* the array and the amplifier.
xladder vrefp vrefn r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 pdq ladder
xcmp0 vdd vss vinp vinn r3 r13 pseb t0 tn0 pdq comparator
xcmp1 vdd vss vinp vinn r5 r11 pseb t1 tn1 pdq comparator
xcmp2 vdd vss vinp vinn r7 r9 pseb t2 tn2 pdq comparator
xcmp3 vdd vss vinp vinn r9 r7 pseb t3 tn3 pdq comparator
xcmp4 vdd vss vinp vinn r11 r5 pseb t4 tn4 pdq comparator
xcmp5 vdd vss vinp vinn r13 r3 pseb t5 tn5 pdq comparator
.ends stage
