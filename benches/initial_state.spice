* Levels at the end of p2 after a long warm-up from zero charge, fitted as a line in vdd
* through ss_cold, tt and ff_hot. They are within 30 mV of the converged levels at those
* corners (the stage-2 outputs within 60 mV), and the amplifiers' own loops pull in the rest.
* Under uic a capacitor starts with the difference of its node levels, so both plates of
* every CMFB and compensation capacitor are set, amplifier outputs included.

* BIAS
.ic v(xadc.xfront.xbias.vp)={-1.057+1.476*vdd}
.ic v(xadc.xfront.xbias.vn)={0.924-0.509*vdd}
.ic v(xadc.xfront.xbias.su)={2.590-1.891*vdd}
.ic v(xadc.vcmi)={0.216+0.077*vdd}
.ic v(xadc.xfront.ib1)={0.859-0.356*vdd}
.ic v(xadc.xfront.ib2)={0.859-0.356*vdd}
.ic v(xadc.ib3)={0.859-0.356*vdd}

* STAGE 1 AMPLIFIER
.ic v(xadc.xfront.xs1.xamp.vbp)={-1.051+1.454*vdd}
.ic v(xadc.xfront.xs1.xamp.vbc)={0.550+0.039*vdd}
.ic v(xadc.xfront.xs1.xamp.vr1)={1.075-0.502*vdd}
.ic v(xadc.xfront.xs1.xamp.tail)={1.382-0.535*vdd}
.ic v(xadc.xfront.xs1.xamp.xs)={-0.053+1.029*vdd}
.ic v(xadc.xfront.xs1.xamp.o1p)={1.148-0.591*vdd}
.ic v(xadc.xfront.xs1.xamp.o1n)={1.148-0.591*vdd}
.ic v(xadc.xfront.xs1.xamp.g1)={1.098-0.556*vdd}
.ic v(xadc.xfront.xs1.xamp.c1p)={1.148-0.591*vdd}
.ic v(xadc.xfront.xs1.xamp.c1n)={1.148-0.591*vdd}
.ic v(xadc.xfront.xs1.xamp.e1p)={1.098-0.556*vdd}
.ic v(xadc.xfront.xs1.xamp.e1n)={1.098-0.556*vdd}
.ic v(xadc.xfront.xs1.xamp.zp)={1.148-0.591*vdd}
.ic v(xadc.xfront.xs1.xamp.zn)={1.148-0.591*vdd}
.ic v(xadc.xfront.r1p)={0.344+0.165*vdd}
.ic v(xadc.xfront.r1n)={0.344+0.165*vdd}
.ic v(xadc.xfront.xs1.xamp.kp)={0.344+0.165*vdd}
.ic v(xadc.xfront.xs1.xamp.kn)={0.344+0.165*vdd}
.ic v(xadc.xfront.xs1.xamp.ctrl)={-1.230+1.597*vdd}
.ic v(xadc.xfront.xs1.xamp.ap)={0.344+0.165*vdd}
.ic v(xadc.xfront.xs1.xamp.an)={0.344+0.165*vdd}
.ic v(xadc.xfront.xs1.xamp.bp)={-1.230+1.597*vdd}
.ic v(xadc.xfront.xs1.xamp.bn)={-1.230+1.597*vdd}

* STAGE 2 AMPLIFIER
.ic v(xadc.xfront.xs2.xamp.vbp)={-1.051+1.454*vdd}
.ic v(xadc.xfront.xs2.xamp.vbc)={0.550+0.039*vdd}
.ic v(xadc.xfront.xs2.xamp.vr1)={1.111-0.486*vdd}
.ic v(xadc.xfront.xs2.xamp.tail)={1.415-0.529*vdd}
.ic v(xadc.xfront.xs2.xamp.xs)={-0.139+1.094*vdd}
.ic v(xadc.xfront.xs2.xamp.o1p)={1.426-0.797*vdd}
.ic v(xadc.xfront.xs2.xamp.o1n)={1.426-0.797*vdd}
.ic v(xadc.xfront.xs2.xamp.g1)={1.120-0.563*vdd}
.ic v(xadc.xfront.xs2.xamp.c1p)={1.111-0.486*vdd}
.ic v(xadc.xfront.xs2.xamp.c1n)={1.111-0.486*vdd}
.ic v(xadc.xfront.xs2.xamp.e1p)={1.111-0.486*vdd}
.ic v(xadc.xfront.xs2.xamp.e1n)={1.111-0.486*vdd}
.ic v(xadc.xfront.xs2.xamp.zp)={1.426-0.797*vdd}
.ic v(xadc.xfront.xs2.xamp.zn)={1.426-0.797*vdd}
.ic v(xadc.r2p)={-0.200+0.520*vdd}
.ic v(xadc.r2n)={-0.200+0.520*vdd}
.ic v(xadc.xfront.xs2.xamp.ctrl)={-1.502+1.814*vdd}
.ic v(xadc.xfront.xs2.xamp.ap)=0.6
.ic v(xadc.xfront.xs2.xamp.an)=0.6
.ic v(xadc.xfront.xs2.xamp.bp)={-1.051+1.454*vdd}
.ic v(xadc.xfront.xs2.xamp.bn)={-1.051+1.454*vdd}
