offset: sub-ADC threshold error of one comparator on its own ladder, under mismatch

.include ../cells/ladder.spice
.include ../cells/comparator.spice
.include ../cells/bias.spice
.include ../cells/ota1.spice
.param mc_mm_switch=1

* ACCURACY
* The search resolves 0.1 mV. At reltol=1e-3 single samples moved by up to 8 mV, so the bench keeps its own.
.option reltol=1e-4

* SUPPLY
vvdd vdd 0 {vdd}
vlow low 0 0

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

* CLOCK
vclk clksrc 0 pulse(0 {vdd} 10n 0.5n 0.5n 49.5n 100n)
rclk clksrc clk 50

* LADDER AND THE +VREF/8 COMPARATOR
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 low ladder
xcmp vdd 0 inp inn t9 t7 clk outp outn low comparator

* SWITCH-DRIVER LOAD
xlpn dp outp 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlpp dp outp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlnn dn outn 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlnp dn outn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SUCCESSIVE APPROXIMATION OF THE THRESHOLD
* While the comparator resets, the latched decision moves the differential input down or up,
* by 24 mV after the first decision and by half as much after each later one, so 12 cycles span
* +-48 mV to 0.01 mV. The step current halves every cycle: 1.5157 (2^0.6) refers it to the first
* reset window at 60 ns, and 0.29289 (1 - 2^-0.5) is the part of a cycle's decay inside one window.
.param sar_first=24m sar_start=62.5m sar_tau={100n/ln(2)} sar_gain={sar_first*1.5157/(sar_tau*0.29289)}
cstate state 0 1p
rstate state startsrc 1e12
vstart startsrc 0 {sar_start}
bstep state 0 i={1p*sar_gain*exp(-time/sar_tau)*(v(outp)-v(outn))/vdd*(v(clk) < vdd/2 && time > 50n ? 1 : 0)}
einp inpsrc vcm state 0 0.5
einn innsrc vcm state 0 -0.5
rinp inpsrc inp 50
rinn innsrc inn 50

* RESIDUE AMPLIFIER
* Built only for the second pass of the control block, because sharing the transient moves its
* time points and shifts error_mv by up to about 1 mV. The CMFB nodes and the summing nodes have
* no DC path in the amplify phase. Bench sources hold them at the steady state that the p1 refresh
* reaches, and close a unity-gain differential loop with the input common mode at vcmi.
.param with_ota=0
.if (with_ota == 1)
vcmasrc cmasrc 0 0.6
rcma cmasrc vcma 50
vibxsrc ibxsrc 0 0.5 ; stands in for the stage 2 and 3 bias inputs
ribx ibxsrc ibx 50
xbias vdd 0 low iba ibx ibx vcmi bias
xa vdd 0 a_sp a_sn a_op a_on vcma vcmi iba low vdd low low ota1 ; amplify phase, conversion mode
esn a_sn 0 vol='v(vcmi)+(v(a_op)-v(a_on))/2'
esp a_sp 0 vol='v(vcmi)-(v(a_op)-v(a_on))/2'
ect xa.ctrl 0 vol='(v(a_op)+v(a_on))/2-v(vcma)+v(xa.vbp)' ; sense caps hold vcm - vbp from p1
eg1 xa.g1 0 vol='(v(xa.o1p)+v(xa.o1n))/2' ; refresh caps discharged in p1
.nodeset v(xa.o1p)=0.43 v(xa.o1n)=0.43 v(a_op)=0.6 v(a_on)=0.6
.endif

.control
save v(state) v(vrefp) v(vrefn)
tran 1n 1.21u
let last = length(v(state)) - 1
let error_mv = (v(state)[last] - (v(vrefp)[last] - v(vrefn)[last])/8)*1000
print error_mv

* With unity feedback the loop holds inp less inn at the input-referred offset.
alterparam with_ota=1
reset
save v(a_sp) v(a_sn)
op
let ota_offset_mv = (v(a_sp) - v(a_sn))*1000
print ota_offset_mv
.endc
.end
