.subckt ota1 vdd vss inp inn outp outn vcm vcmi ib p1 p2 cal pd

* CONTROL LOGIC
xipdn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum logic, it drives switch gates only
xipdp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xip1n p1b p1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xip1p p1b p1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnsn1 snb p2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; sense switches closed in p2 and in power-down
xnsn2 snb pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpsn1 snx p2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpsn2 snb pd snx vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xisnn sn snb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xisnp sn snb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xicaln calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xicalp calb cal vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnsh1 shb p1 shx vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; output short in p1 unless cal
xnsh2 shx calb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpsh1 shb p1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpsh2 shb calb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xishn sh shb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xishp sh shb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* BIAS
xmb0 ib ib vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; input diode, 10 uA from the bias cell
xmb1 vbp ib vss vss sg13_lv_nmos w=2u l=1u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 20 uA into the PMOS reference
xmp0 vbp vbp vdd vdd sg13_lv_pmos w=4.3u l=0.3u m=2 as=1.462p ad=1.462p ps=9.28u pd=9.28u ; PMOS reference, two units of 10 uA
xmbc vbc vbp vdd vdd sg13_lv_pmos w=2.15u l=0.3u as=0.731p ad=0.731p ps=4.98u pd=4.98u ; 5 uA for the cascode bias
xmr1 vr1 vbp vdd vdd sg13_lv_pmos w=5u l=0.8u m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; two tail fingers, a seventh of the tail current
xmd1 vr1 vr1 vss vss sg13_lv_nmos w=1.2u l=0.3u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; load replica, refresh level of the first-stage CMFB; narrower than the 1.71 um of equal density, as xm3 sits near triode under its cascode
xmbcd vbc vbc vss vss sg13_lv_nmos w=0.6u l=2u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; long diode puts vbc one Vdsat above the cascode Vgs

* INPUT STAGE
xmt tail vbp vdd vdd sg13_lv_pmos w=10u l=0.8u m=7 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; long L keeps the tail current deaf to the input common mode
xm1 o1p inp tail tail sg13_lv_pmos w=7u l=0.2u m=4 as=2.38p ad=2.38p ps=14.68u pd=14.68u ; gm for the loop crossover at beta 0.2, short L keeps the summing node light
xm2 o1n inn tail tail sg13_lv_pmos w=7u l=0.2u m=4 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xm3c o1p vbc s3p vss sg13_lv_nmos w=12u l=0.3u as=4.08p ad=4.08p ps=24.68u pd=24.68u ; cascode for first-stage gain
xm4c o1n vbc s3n vss sg13_lv_nmos w=12u l=0.3u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm3 s3p g1 vss vss sg13_lv_nmos w=3u l=0.3u m=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; load, low Vdsat under the cascode; the fingers as drawn, which xmd1 copies
xm4 s3n g1 vss vss sg13_lv_nmos w=3u l=0.3u m=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* OUTPUT STAGE
xm5 s5p o1p vss vss sg13_lv_nmos w=4.25u l=0.3u m=2 as=1.445p ad=1.445p ps=9.18u pd=9.18u ; gm2 puts the output pole above the crossover; fingers as drawn, in the ratio of xm3
xm6 s5n o1n vss vss sg13_lv_nmos w=4.25u l=0.3u m=2 as=1.445p ad=1.445p ps=9.18u pd=9.18u
xm5c outp vbc s5p vss sg13_lv_nmos w=20u l=0.3u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; cascode for second-stage gain
xm6c outn vbc s5n vss sg13_lv_nmos w=20u l=0.3u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm7 outp ctrl xs vdd sg13_lv_pmos w=4.3u l=0.3u m=8 as=1.462p ad=1.462p ps=9.28u pd=9.28u ; output current source, common-mode control at its gate
xm8 outn ctrl xs vdd sg13_lv_pmos w=4.3u l=0.3u m=8 as=1.462p ad=1.462p ps=9.28u pd=9.28u
xmds xs pd vdd vdd sg13_lv_pmos w=10u l=0.13u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; opens the output stage in power-down, 10 mV drop

* COMPENSATION
xrzp o1p zp vss rppd w=1u l=5u ; nulling resistor about 1/gm2
xrzn o1n zn vss rppd w=1u l=5u
xccp zp outp cap_cmim w=10u l=10u ; Miller cap for beta 0.2
xccn zn outn cap_cmim w=10u l=10u
xmkp zp cal kp vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; switch on the quiet first-stage side
xmkn zn cal kn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xckp kp outp cap_cmim w=14.1u l=14.1u ; extra Miller cap for beta 0.6
xckn kn outn cap_cmim w=14.1u l=14.1u
xukpn kp calb outp vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; shorts the idle extra cap so that no node floats
xukpp kp cal outp vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xuknn kn calb outn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xuknp kn cal outn vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* COMMON-MODE FEEDBACK
xcmp ctrl outp cap_cmim w=4.4u l=4.4u ; sense cap
xcmn ctrl outn cap_cmim w=4.4u l=4.4u
xcrp bp ap cap_cmim w=4.4u l=4.4u ; refresh cap
xcrn bn an cap_cmim w=4.4u l=4.4u
xsapn ap p1 vcm vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small, they only move the CMFB charge
xsapp ap p1b vcm vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsann an p1 vcm vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsanp an p1b vcm vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsbpn bp p1 vbp vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsbpp bp p1b vbp vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsbnn bn p1 vbp vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsbnp bn p1b vbp vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtapn ap sn outp vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; refresh cap across the sense cap in p2
xtapp ap snb outp vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtann an sn outn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtanp an snb outn vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtbpn bp sn ctrl vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtbpp bp snb ctrl vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtbnn bn sn ctrl vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtbnp bn snb ctrl vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcs1p g1 o1p cap_cmim w=3.1u l=3.1u ; first-stage sense cap, load gates follow the o1 common mode
xcs1n g1 o1n cap_cmim w=3.1u l=3.1u
xcr1p e1p c1p cap_cmim w=3.1u l=3.1u ; refresh cap, discharged in p1
xcr1n e1n c1n cap_cmim w=3.1u l=3.1u
xrc1p c1p p1 vr1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; refresh to the replica level, not to vss, or the plate parasitic leaves an offset on g1; 1.5 um because at ss_cold these gates clear the switched levels by less than a threshold
xre1p e1p p1 vr1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xtc1pn c1p sn o1p vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xtc1pp c1p snb o1p vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xte1pn e1p sn g1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; equal widths, so the gate feedthrough into g1 cancels
xte1pp e1p snb g1 vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xrc1n c1n p1 vr1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xre1n e1n p1 vr1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xtc1nn c1n sn o1n vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xtc1np c1n snb o1n vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xte1nn e1n sn g1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xte1np e1n snb g1 vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* OUTPUT RESET
xshn outp sh outn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mid-rail at 1.08 V, so both devices are wide
xshp outp shb outn vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* POWER-DOWN CLAMPS
xqib ib pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum size, the clamps carry no current
xqbp vbp pdb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqg1 g1 pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqr1 vr1 pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqbc vbc pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqo1p o1p pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqo1n o1n pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqctn ctrl pd vcm vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; CMFB caps held near their operating charge
xqctp ctrl pdb vcm vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqopn outp pd vcm vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqopp outp pdb vcm vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqonn outn pd vcm vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqonp outn pdb vcm vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRES
cw_outp outp vss 5f ; wire estimate
cw_outn outn vss 5f ; wire estimate
.ends ota1
