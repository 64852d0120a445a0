.subckt mdac1 vdd vss vinp vinn vrefp vrefn vcmi sump sumn outp outn t0 t1 t2 t3 t4 t5 tn0 tn1 tn2 tn3 tn4 tn5 p1 p1e p2 p2e pd cal pre sb0 sb1 fb0

* MODE DECODE
xinvpd pdb pd vdd vss sg13g2_inv_1
xinvcal calb cal vdd vss sg13g2_inv_1
xtva tva p1e pd vdd vss sg13g2_or2_1 ; sampling halves reset on p1e
xtsa tsa p2e cal vdd vss sg13g2_nand2b_1 ; sampling halves join the summing node in p2 only
* In calibration the sampling halves must leave the summing node on p2e, before their DAC
* switches open on p2: the NMOS switch kicks its bottom plate about 150 mV down as it opens.
xhold hold calb pre vdd vss sg13g2_or2_1
xtvb tvb p1e hold pd vdd vss sg13g2_a21o_1 ; feedback halves keep their charge in calibration
xinb inb p1 calb vdd vss sg13g2_and2_1
xfa fa calb p1 vdd vss sg13g2_nor2_1 ; feedback A in calibration, every phase but p1
xfbc fbc p2 fa vdd vss sg13g2_or2_1
xfb fb calb p2 tvb vdd vss sg13g2_nor3_1 ; feedback B in calibration, every phase but p2; in the precharge only once tvb has frozen the charge
xp2c p2c p2 calb vdd vss sg13g2_and2_1
xinvsb0 sbn0 sb0 vdd vss sg13g2_inv_1
xinvsb1 sbn1 sb1 vdd vss sg13g2_inv_1
xbit0 bit0 t0 sb0 cal vdd vss sg13g2_mux2_1 ; loop DAC bits replace the comparators in calibration
xbit1 bit1 t1 sb1 cal vdd vss sg13g2_mux2_1
xbitn0 bitn0 tn0 sbn0 cal vdd vss sg13g2_mux2_1
xbitn1 bitn1 tn1 sbn1 cal vdd vss sg13g2_mux2_1

* BOOTSTRAPPED DRIVES
xbsap vdd vss vinp gina p1 pd bootstrap ; halves 0-1 sample in both modes
xbsan vdd vss vinn gina_n p1 pd bootstrap
xbsbp vdd vss vinp ginb inb pd bootstrap ; halves 2-7 stay off the input in calibration
xbsbn vdd vss vinn ginb_n inb pd bootstrap
xbsf0p vdd vss outp gf0 fb0 pd bootstrap
xbsf0n vdd vss outn gf0_n fb0 pd bootstrap
xbsf1p vdd vss outp gf1 fa pd bootstrap
xbsf1n vdd vss outn gf1_n fa pd bootstrap
xbsf2p vdd vss outp gf2 fbc pd bootstrap
xbsf2n vdd vss outn gf2_n fbc pd bootstrap
* The calibration runs hold halves 2-7 in feedback for thousands of cycles. Drives A and B
* alternate with an overlap in the gaps between p1 and p2, so each boosted gate is recharged
* every cycle and the feedback never opens.
xbsf3p vdd vss outp gf3 fb pd bootstrap
xbsf3n vdd vss outn gf3_n fb pd bootstrap

* PRECHARGE SHORT
xpren pren pre p1 vdd vss sg13g2_and2_1
xprep prep pre p1 vdd vss sg13g2_nand2_1
xshn outp pren outn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; weak near 0.6 V, but has a whole p1
xshp outp prep outn vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
cw_sump sump vss 15f ; wire estimate
cw_sumn sumn vss 15f ; wire estimate
cw_outp outp vss 20f ; wire estimate
cw_outn outn vss 20f ; wire estimate

* ARRAY P SIDE
xcp0 xp0 bp0 cap_cmim w=4u l=4u ; 25 fF half unit, kT/C at 200 fF a side
xtsp0 xp0 tsa sump vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; in the loop, 0.5 kohm against 25 fF
xtvp0 xp0 tva vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinp0 bp0 gina vinp vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; bootstrapped, 25 ps against 25 fF
xfbp0 bp0 gf0 outp vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; in the loop, pole far above crossover
xrpp0 bp0 gpp0 vrefp vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; vrefp source at 0.85 V
xrnp0 bp0 gnp0 vrefn vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcp1 xp1 bp1 cap_cmim w=4u l=4u
xtsp1 xp1 tsa sump vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtvp1 xp1 tva vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinp1 bp1 gina vinp vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xfbp1 bp1 gf0 outp vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrpp1 bp1 gpp1 vrefp vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrnp1 bp1 gnp1 vrefn vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcp2 xp2 bp2 cap_cmim w=4u l=4u
xtsp2 xp2 vdd sump vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtvp2 xp2 tvb vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinp2 bp2 ginb vinp vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xfbp2 bp2 gf1 outp vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xfqp2 bp2 gf3 outp vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; feedback B, holds the loop in p1 only
xpcp2 bp2 prep vrefp vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u ; halves 2, 3 and 6 to vrefp and 4, 5 and 7 to vrefn: no differential charge, and the plates start near the output common mode
xrpp2 bp2 gpp2 vrefp vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrnp2 bp2 gnp2 vrefn vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcp3 xp3 bp3 cap_cmim w=4u l=4u
xtsp3 xp3 vdd sump vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtvp3 xp3 tvb vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinp3 bp3 ginb vinp vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xfbp3 bp3 gf1 outp vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xfqp3 bp3 gf3 outp vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpcp3 bp3 prep vrefp vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xrpp3 bp3 gpp3 vrefp vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrnp3 bp3 gnp3 vrefn vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcp4 xp4 bp4 cap_cmim w=4u l=4u
xtsp4 xp4 vdd sump vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtvp4 xp4 tvb vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinp4 bp4 ginb vinp vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xfbp4 bp4 gf1 outp vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xfqp4 bp4 gf3 outp vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpcp4 bp4 pren vrefn vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xrpp4 bp4 gpp4 vrefp vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrnp4 bp4 gnp4 vrefn vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcp5 xp5 bp5 cap_cmim w=4u l=4u
xtsp5 xp5 vdd sump vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtvp5 xp5 tvb vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinp5 bp5 ginb vinp vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xfbp5 bp5 gf1 outp vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xfqp5 bp5 gf3 outp vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpcp5 bp5 pren vrefn vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xrpp5 bp5 gpp5 vrefp vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrnp5 bp5 gnp5 vrefn vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcp6 xp6 bp6 cap_cmim w=4u l=4u
xtsp6 xp6 vdd sump vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtvp6 xp6 tvb vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinp6 bp6 ginb vinp vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xfbp6 bp6 gf2 outp vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xfqp6 bp6 gf3 outp vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpcp6 bp6 prep vrefp vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xclp6 bp6 pd vrefn vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u ; power-down clamp
xcp7 xp7 bp7 cap_cmim w=4u l=4u
xtsp7 xp7 vdd sump vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtvp7 xp7 tvb vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinp7 bp7 ginb vinp vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xfbp7 bp7 gf2 outp vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xfqp7 bp7 gf3 outp vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpcp7 bp7 pren vrefn vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xclp7 bp7 pd vrefn vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u ; power-down clamp

* ARRAY N SIDE
xcn0 xn0 bn0 cap_cmim w=4u l=4u
xtsn0 xn0 tsa sumn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtvn0 xn0 tva vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinn0 bn0 gina_n vinn vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xfbn0 bn0 gf0_n outn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrpn0 bn0 gpn0 vrefp vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrnn0 bn0 gnn0 vrefn vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcn1 xn1 bn1 cap_cmim w=4u l=4u
xtsn1 xn1 tsa sumn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtvn1 xn1 tva vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinn1 bn1 gina_n vinn vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xfbn1 bn1 gf0_n outn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrpn1 bn1 gpn1 vrefp vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrnn1 bn1 gnn1 vrefn vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcn2 xn2 bn2 cap_cmim w=4u l=4u
xtsn2 xn2 vdd sumn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtvn2 xn2 tvb vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinn2 bn2 ginb_n vinn vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xfbn2 bn2 gf1_n outn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xfqn2 bn2 gf3_n outn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpcn2 bn2 prep vrefp vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xrpn2 bn2 gpn2 vrefp vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrnn2 bn2 gnn2 vrefn vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcn3 xn3 bn3 cap_cmim w=4u l=4u
xtsn3 xn3 vdd sumn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtvn3 xn3 tvb vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinn3 bn3 ginb_n vinn vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xfbn3 bn3 gf1_n outn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xfqn3 bn3 gf3_n outn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpcn3 bn3 prep vrefp vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xrpn3 bn3 gpn3 vrefp vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrnn3 bn3 gnn3 vrefn vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcn4 xn4 bn4 cap_cmim w=4u l=4u
xtsn4 xn4 vdd sumn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtvn4 xn4 tvb vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinn4 bn4 ginb_n vinn vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xfbn4 bn4 gf1_n outn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xfqn4 bn4 gf3_n outn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpcn4 bn4 pren vrefn vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xrpn4 bn4 gpn4 vrefp vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrnn4 bn4 gnn4 vrefn vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcn5 xn5 bn5 cap_cmim w=4u l=4u
xtsn5 xn5 vdd sumn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtvn5 xn5 tvb vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinn5 bn5 ginb_n vinn vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xfbn5 bn5 gf1_n outn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xfqn5 bn5 gf3_n outn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpcn5 bn5 pren vrefn vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xrpn5 bn5 gpn5 vrefp vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrnn5 bn5 gnn5 vrefn vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcn6 xn6 bn6 cap_cmim w=4u l=4u
xtsn6 xn6 vdd sumn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtvn6 xn6 tvb vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinn6 bn6 ginb_n vinn vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xfbn6 bn6 gf2_n outn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xfqn6 bn6 gf3_n outn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpcn6 bn6 prep vrefp vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xcln6 bn6 pd vrefn vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u ; power-down clamp
xcn7 xn7 bn7 cap_cmim w=4u l=4u
xtsn7 xn7 vdd sumn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtvn7 xn7 tvb vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinn7 bn7 ginb_n vinn vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xfbn7 bn7 gf2_n outn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xfqn7 bn7 gf3_n outn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpcn7 bn7 pren vrefn vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xcln7 bn7 pd vrefn vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u ; power-down clamp

* DAC DRIVERS
xdp0 gpp0 p2 bit0 vdd vss sg13g2_nand2_1
xdn0 gpn0 p2 bitn0 vdd vss sg13g2_nand2_1
xep0 gnp0 gpn0 pdb vdd vss sg13g2_nand2_1
xen0 gnn0 gpp0 pdb vdd vss sg13g2_nand2_1
xdp1 gpp1 p2 bit1 vdd vss sg13g2_nand2_1
xdn1 gpn1 p2 bitn1 vdd vss sg13g2_nand2_1
xep1 gnp1 gpn1 pdb vdd vss sg13g2_nand2_1
xen1 gnn1 gpp1 pdb vdd vss sg13g2_nand2_1
xdp2 gpp2 p2c t2 vdd vss sg13g2_nand2_1
xdn2 gpn2 p2c tn2 vdd vss sg13g2_nand2_1
xep2 gnp2 gpn2 pdb vdd vss sg13g2_nand2_1
xen2 gnn2 gpp2 pdb vdd vss sg13g2_nand2_1
xdp3 gpp3 p2c t3 vdd vss sg13g2_nand2_1
xdn3 gpn3 p2c tn3 vdd vss sg13g2_nand2_1
xep3 gnp3 gpn3 pdb vdd vss sg13g2_nand2_1
xen3 gnn3 gpp3 pdb vdd vss sg13g2_nand2_1
xdp4 gpp4 p2c t4 vdd vss sg13g2_nand2_1
xdn4 gpn4 p2c tn4 vdd vss sg13g2_nand2_1
xep4 gnp4 gpn4 pdb vdd vss sg13g2_nand2_1
xen4 gnn4 gpp4 pdb vdd vss sg13g2_nand2_1
xdp5 gpp5 p2c t5 vdd vss sg13g2_nand2_1
xdn5 gpn5 p2c tn5 vdd vss sg13g2_nand2_1
xep5 gnp5 gpn5 pdb vdd vss sg13g2_nand2_1
xen5 gnn5 gpp5 pdb vdd vss sg13g2_nand2_1
.ends mdac1
