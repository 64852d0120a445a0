Residue amplifier loop gains in the amplify phase, on the stage cells
.include ../cells/flash.spice

* SUPPLY AND CONTROL LEVELS
vdd vdd 0 {vdd}
vlosrc losrc 0 0
rlo losrc lo 50
vhisrc hisrc 0 {vdd}
rhi hisrc hi 50
vpdsrc pdsrc 0 0
rpd pdsrc pd 50

* REFERENCES, COMMON MODE, INPUT, DECOUPLING
vrefpsrc refpsrc 0 0.85
rrefp refpsrc vrefp 50
vrefnsrc refnsrc 0 0.35
rrefn refnsrc vrefn 50
vcmsrc cmsrc 0 0.6
rcm cmsrc vcm 50
vinsrc insrc 0 0.6
rinp insrc inp 50
rinn insrc inn 50
xdecref1 vrefp vrefn cap_cmim w=58u l=58u
xdecref2 vrefp vrefn cap_cmim w=58u l=58u
xdecref3 vrefp vrefn cap_cmim w=58u l=58u
xdecref4 vrefp vrefn cap_cmim w=58u l=58u
xdeccm1 vcm 0 cap_cmim w=58u l=58u
xdeccm2 vcm 0 cap_cmim w=58u l=58u

* BIAS
xbias vdd 0 pd iba ibs ibt vcmi bias
xbias2 vdd 0 pd ibc ibg ibx vcmi2 bias
xdec vcmi 0 cap_cmim w=45u l=45u
xdec2 vcmi2 0 cap_cmim w=45u l=45u
xspare ibx ibx 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xladder vrefp vrefn r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 pd ladder

* HELD BOOTSTRAPS
* A boosted gate that conducts in the held phase has no DC path. It takes its level from a bench
* source through 1 MH, as the servos below do, because through 1 Gohm the leakage of the boosted
* node held it 0.15 V low at tt and 0.52 V low at ff_hot. The levels are those that the bootstrap
* reaches with its switch load 20 ns into its phase in a transient: 0.90 vdd above the 0.6 V
* source for two 4 um or eight 1 um switches, 0.88 vdd for four 4 um switches.
vboot boot 0 {0.6+0.90*vdd}
vboot4 boot4 0 {0.6+0.88*vdd}

* NEXT STAGE IN ITS SAMPLING PHASE
* Its amplifier is left out. The top plates hold the amplifier inputs on vcmi, and the output
* reset holds its outputs together near vcm, so vcm stands in for them.
.subckt sampling_stage vdd vss inp inn vrefp vrefn vcm vcmi boot r3 r5 r7 r9 r11 r13 hi lo pd
xarray vdd vss inp inn vrefp vrefn vcmi sump sumn vcm vcm t0 t1 t2 t3 t4 t5 tn0 tn1 tn2 tn3 tn4 tn5
+ hi hi lo pd mdac
lgp boot xarray.ginp 1e6
lgn boot xarray.ginn 1e6
xcmp0 vdd vss inp inn r3 r13 lo t0 tn0 pd comparator
xcmp1 vdd vss inp inn r5 r11 lo t1 tn1 pd comparator
xcmp2 vdd vss inp inn r7 r9 lo t2 tn2 pd comparator
xcmp3 vdd vss inp inn r9 r7 lo t3 tn3 pd comparator
xcmp4 vdd vss inp inn r11 r5 lo t4 tn4 pd comparator
xcmp5 vdd vss inp inn r13 r3 lo t5 tn5 pd comparator
.ends

* STAGE 1, CONVERSION
* Mid code (t = 3). The loop is opened between the amplifier and the array outputs.
xa_array vdd 0 inp inn vrefp vrefn vcmi a_sump a_sumn a_xp a_xn hi hi hi lo lo lo lo lo lo hi hi hi
+ lo lo hi hi pd lo lo lo lo lo mdac1
xa vdd 0 a_sumn a_sump a_op a_on vcm vcmi iba lo hi lo pd ota1
va_p a_xp a_op dc 0 ac 1
ia_p 0 a_xp dc 0 ac 0
va_n a_xn a_on dc 0 ac -1
ia_n 0 a_xn dc 0 ac 0
la_gfp boot xa_array.gf2 1e6
la_gfn boot xa_array.gf2_n 1e6
xa_next vdd 0 a_op a_on vrefp vrefn vcm vcmi boot r3 r5 r7 r9 r11 r13 hi lo pd sampling_stage
cw_a_op a_op 0 30f ; wire estimate
cw_a_on a_on 0 30f ; wire estimate

* STAGE 1, CALIBRATION MODE
* Integration phase (p2) with the loop DAC at zero, where drive A holds the six feedback halves.
xc_array vdd 0 inp inn vrefp vrefn vcmi2 c_sump c_sumn c_xp c_xn hi hi hi lo lo lo lo lo lo hi hi hi
+ lo lo hi hi pd hi lo hi lo lo mdac1
xc vdd 0 c_sumn c_sump c_op c_on vcm vcmi2 ibc lo hi hi pd ota1
vc_p c_xp c_op dc 0 ac 1
ic_p 0 c_xp dc 0 ac 0
vc_n c_xn c_on dc 0 ac -1
ic_n 0 c_xn dc 0 ac 0
lc_gf1p boot4 xc_array.gf1 1e6
lc_gf1n boot4 xc_array.gf1_n 1e6
lc_gf2p boot xc_array.gf2 1e6
lc_gf2n boot xc_array.gf2_n 1e6
xc_next vdd 0 c_op c_on vrefp vrefn vcm vcmi2 boot r3 r5 r7 r9 r11 r13 hi lo pd sampling_stage
cw_c_op c_op 0 30f ; wire estimate
cw_c_on c_on 0 30f ; wire estimate

* STAGE 2
xs_array vdd 0 inp inn vrefp vrefn vcmi s_sump s_sumn s_xp s_xn hi hi hi lo lo lo lo lo lo hi hi hi
+ lo lo hi pd mdac
xs vdd 0 s_sumn s_sump s_op s_on vcm vcmi ibs lo hi pd ota23
vs_p s_xp s_op dc 0 ac 1
is_p 0 s_xp dc 0 ac 0
vs_n s_xn s_on dc 0 ac -1
is_n 0 s_xn dc 0 ac 0
ls_gfp boot xs_array.gfbp 1e6
ls_gfn boot xs_array.gfbn 1e6
xs_next vdd 0 s_op s_on vrefp vrefn vcm vcmi boot r3 r5 r7 r9 r11 r13 hi lo pd sampling_stage
cw_s_op s_op 0 30f ; wire estimate
cw_s_on s_on 0 30f ; wire estimate

* STAGE 3
xt_array vdd 0 inp inn vrefp vrefn vcmi t_sump t_sumn t_xp t_xn hi hi hi lo lo lo lo lo lo hi hi hi
+ lo lo hi pd mdac
xt vdd 0 t_sumn t_sump t_op t_on vcm vcmi ibt lo hi pd ota23
vt_p t_xp t_op dc 0 ac 1
it_p 0 t_xp dc 0 ac 0
vt_n t_xn t_on dc 0 ac -1
it_n 0 t_xn dc 0 ac 0
lt_gfp boot xt_array.gfbp 1e6
lt_gfn boot xt_array.gfbn 1e6
xt_flash vdd 0 t_op t_on vrefp vrefn lo pd m0 m1 m2 flash
cw_t_op t_op 0 20f ; wire estimate
cw_t_on t_on 0 20f ; wire estimate

* DC OPERATING POINT
* The summing nodes and the CMFB nodes have no DC path in the amplify phase. Bench servos
* through 1 MH hold their sampled-data levels at DC and are open above a few kHz.
.subckt servo op on sp sn ctrl vbp o1p o1n g1 vcm vcmi
esn snt 0 vol='v(vcmi)+(v(op)-v(on))/2'
lsn snt sn 1e6
esp spt 0 vol='v(vcmi)-(v(op)-v(on))/2'
lsp spt sp 1e6
ect ctt 0 vol='(v(op)+v(on))/2-v(vcm)+v(vbp)'
lct ctt ctrl 1e6
eg1 g1t 0 vol='(v(o1p)+v(o1n))/2'
lg1 g1t g1 1e6
.ends
xva a_op a_on a_sumn a_sump xa.ctrl xa.vbp xa.o1p xa.o1n xa.g1 vcm vcmi servo
xvc c_op c_on c_sumn c_sump xc.ctrl xc.vbp xc.o1p xc.o1n xc.g1 vcm vcmi2 servo
xvs s_op s_on s_sumn s_sump xs.ctrl xs.vbp xs.o1p xs.o1n xs.g1 vcm vcmi servo
xvt t_op t_on t_sumn t_sump xt.ctrl xt.vbp xt.o1p xt.o1n xt.g1 vcm vcmi servo
.nodeset v(xa.o1p)=0.45 v(xa.o1n)=0.45 v(xa.g1)=0.45 v(a_op)=0.6 v(a_on)=0.6
.nodeset v(xc.o1p)=0.45 v(xc.o1n)=0.45 v(xc.g1)=0.45 v(c_op)=0.6 v(c_on)=0.6
.nodeset v(xs.o1p)=0.45 v(xs.o1n)=0.45 v(xs.g1)=0.45 v(s_op)=0.6 v(s_on)=0.6
.nodeset v(xt.o1p)=0.45 v(xt.o1n)=0.45 v(xt.g1)=0.45 v(t_op)=0.6 v(t_on)=0.6

* COMMON-MODE RETURN RATIO
* Current into ctrl with the loop alive, then with the gm of the output sources cancelled by
* bench VCCSs (Blackman): T = Z0/Z - 1.
ia_cm 0 xa.ctrl dc 0 ac 0.1m
ea_cx a_cx 0 xa.ctrl 0 1
ca_cx a_cx a_cxa 1
ra_cx a_cxa 0 1
ga_kp 0 a_op a_cxa 0 0
ga_kn 0 a_on a_cxa 0 0

* GM OF THE OUTPUT SOURCES
* Read on a second ota1 at the operating point of xa, with ctrl driven and both outputs shorted
* to AC ground, so that no loop current reaches the short. It has its own control levels so that
* nothing it does reaches the loops under test.
vglosrc glosrc 0 0
rglo glosrc glo 50
vghisrc ghisrc 0 {vdd}
rghi ghisrc ghi 50
vgpdsrc gpdsrc 0 0
rgpd gpdsrc gpd 50
vgcmsrc gcmsrc 0 0.6
rgcm gcmsrc gvcm 50
xg vdd 0 g_sumn g_sump g_op g_on gvcm vcmi ibg glo ghi glo gpd ota1
ig_cm 0 xg.ctrl dc 0 ac 0.1u
vg_ap g_op g_ap 0
cg_ap g_ap 0 1
vg_an g_on g_an 0
cg_an g_an 0 1
xvg g_op g_on g_sumn g_sump xg.ctrl xg.vbp xg.o1p xg.o1n xg.g1 gvcm vcmi servo
.nodeset v(xg.o1p)=0.45 v(xg.o1n)=0.45 v(xg.g1)=0.45 v(g_op)=0.6 v(g_on)=0.6

.control
set num_threads=1

* OPERATING POINT
* The cells' logic and bootstraps never converge from the first Newton guess, so the operating
* point goes straight to gmin stepping. A transient operating point would leave the 1 MH servos
* unsettled, so it is switched off and a failed operating point stops the run.
optran 0 1 1 0 1u 0

* LOOP GAINS
* Each ac run repeats the operating point, which costs more than the sweep, so the differential
* loops and the common-mode loop share two runs. The injections are sized so that each moves
* the other's measure by less than 0.01 degree.
ac dec 40 1e5 1e10
let vxa = (v(a_xp)-v(a_xn))/2
let ixa = (i(va_p)-i(va_n))/2
let vxc = (v(c_xp)-v(c_xn))/2
let ixc = (i(vc_p)-i(vc_n))/2
let vxs = (v(s_xp)-v(s_xn))/2
let ixs = (i(vs_p)-i(vs_n))/2
let vxt = (v(t_xp)-v(t_xn))/2
let ixt = (i(vt_p)-i(vt_n))/2
let za = v(xa.ctrl)
let gm = -real(i(vg_ap)[0]/v(xg.ctrl)[0])

alter @va_p[acmag]=0
alter @va_n[acmag]=0
alter @vc_p[acmag]=0
alter @vc_n[acmag]=0
alter @vs_p[acmag]=0
alter @vs_n[acmag]=0
alter @vt_p[acmag]=0
alter @vt_n[acmag]=0
alter @ia_p[acmag]=1m
alter @ia_n[acmag]=-1m
alter @ic_p[acmag]=1m
alter @ic_n[acmag]=-1m
alter @is_p[acmag]=1m
alter @is_n[acmag]=-1m
alter @it_p[acmag]=1m
alter @it_n[acmag]=-1m
alter @ga_kp[gain]=$&gm
alter @ga_kn[gain]=$&gm
alter @ig_cm[acmag]=0
ac dec 40 1e5 1e10
let vxa = 1e3*(v(a_xp)-v(a_xn))/2
let ixa = 1e3*(i(va_p)-i(va_n))/2
let vxc = 1e3*(v(c_xp)-v(c_xn))/2
let ixc = 1e3*(i(vc_p)-i(vc_n))/2
let vxs = 1e3*(v(s_xp)-v(s_xn))/2
let ixs = 1e3*(i(vs_p)-i(vs_n))/2
let vxt = 1e3*(v(t_xp)-v(t_xn))/2
let ixt = 1e3*(i(vt_p)-i(vt_n))/2
let ta = -1/(1-1/(2*(ac1.ixa*vxa-ac1.vxa*ixa)+ac1.vxa+ixa))
let tc = -1/(1-1/(2*(ac1.ixc*vxc-ac1.vxc*ixc)+ac1.vxc+ixc))
let ts = -1/(1-1/(2*(ac1.ixs*vxs-ac1.vxs*ixs)+ac1.vxs+ixs))
let t3 = -1/(1-1/(2*(ac1.ixt*vxt-ac1.vxt*ixt)+ac1.vxt+ixt))
let tcm = v(xa.ctrl)/ac1.za - 1

* PHASE AT THE UNITY CROSSING
setplot ac2
let tdb = db(ta)
let tph = 180/pi*cph(ta)
let n = length(tdb)
let a = tdb[0,n-2]
let b = tdb[1,n-1]
let pa = tph[0,n-2]
let pb = tph[1,n-1]
let c = (a ge 0)*(b lt 0)
let ph = mean(c*(pa+a/(a-b)*(pb-pa)))/mean(c)
let pm1_deg = 180+ph-360*floor((ph+180)/360)
echo "pm1_deg = $&pm1_deg"
setplot ac2
let tdb = db(tcm)
let tph = 180/pi*cph(tcm)
let n = length(tdb)
let a = tdb[0,n-2]
let b = tdb[1,n-1]
let pa = tph[0,n-2]
let pb = tph[1,n-1]
let c = (a ge 0)*(b lt 0)
let ph = mean(c*(pa+a/(a-b)*(pb-pa)))/mean(c)
let pm1_cm_deg = 180+ph-360*floor((ph+180)/360)
echo "pm1_cm_deg = $&pm1_cm_deg"
setplot ac2
let tdb = db(tc)
let tph = 180/pi*cph(tc)
let n = length(tdb)
let a = tdb[0,n-2]
let b = tdb[1,n-1]
let pa = tph[0,n-2]
let pb = tph[1,n-1]
let c = (a ge 0)*(b lt 0)
let ph = mean(c*(pa+a/(a-b)*(pb-pa)))/mean(c)
let pm1_cal_deg = 180+ph-360*floor((ph+180)/360)
echo "pm1_cal_deg = $&pm1_cal_deg"
setplot ac2
let tdb = db(ts)
let tph = 180/pi*cph(ts)
let n = length(tdb)
let a = tdb[0,n-2]
let b = tdb[1,n-1]
let pa = tph[0,n-2]
let pb = tph[1,n-1]
let c = (a ge 0)*(b lt 0)
let ph = mean(c*(pa+a/(a-b)*(pb-pa)))/mean(c)
let pm2_deg = 180+ph-360*floor((ph+180)/360)
echo "pm2_deg = $&pm2_deg"
setplot ac2
let tdb = db(t3)
let tph = 180/pi*cph(t3)
let n = length(tdb)
let a = tdb[0,n-2]
let b = tdb[1,n-1]
let pa = tph[0,n-2]
let pb = tph[1,n-1]
let c = (a ge 0)*(b lt 0)
let ph = mean(c*(pa+a/(a-b)*(pb-pa)))/mean(c)
let pm3_deg = 180+ph-360*floor((ph+180)/360)
echo "pm3_deg = $&pm3_deg"
.endc
.end
