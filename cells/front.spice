.include stage1.spice
.include stage.spice

.subckt front vdd vddd vss vinp vinn vrefp vrefn vcm clk pd rstb calreq d0 d1 d2 d3 d4 d5 d6 d7 busy
+ r2p r2n p1 p2 p1e p1eb p2eb vcmi ib3 cal t30 t31 t32 t33 t34 t35 m0 m1 m2

* CLOCK AND BIAS
xclk vddd vss clk pd p1 p1b p2 p2b p1e p1eb p2e p2eb clkgen
xbias vdd vss pd ib1 ib2 ib3 vcmi bias

* DECOUPLING
xdecref1 vrefp vrefn cap_cmim w=58u l=58u ; 4 x 5 pF, 2 ns with the 2 x 50 ohm sources
xdecref2 vrefp vrefn cap_cmim w=58u l=58u
xdecref3 vrefp vrefn cap_cmim w=58u l=58u
xdecref4 vrefp vrefn cap_cmim w=58u l=58u
xdeccm1 vcm vss cap_cmim w=58u l=58u ; 10 pF
xdeccm2 vcm vss cap_cmim w=58u l=58u
xdeccmi vcmi vss cap_cmim w=36u l=36u ; 2 pF holds vcmi against the top-plate kicks

* STAGES 1 AND 2
xs1 vdd vss vinp vinn vrefp vrefn vcm vcmi ib1 r1p r1n p1 p2 p1e p1eb p2e pd cal pre sb0 sb1 fb0 t10 t11 t12 t13 t14 t15 stage1
xs2 vdd vss r1p r1n vrefp vrefn vcm vcmi ib2 r2p r2n p2 p1 p2e p2eb pd pd t20 t21 t22 t23 t24 t25 stage
cw_r1p r1p vss 30f ; wire estimate
cw_r1n r1n vss 30f ; wire estimate
cw_r2p r2p vss 30f ; wire estimate
cw_r2n r2n vss 30f ; wire estimate

* DIGITAL BLOCK
* d_cosim takes a vector port most significant bit first.
abits [m2 m1 m0 t35 t34 t33 t32 t31 t30 t25 t24 t23 t22 t21 t20 t15 t14 t13 t12 t11 t10 calreq pd rstb clk]
+ [din24 din23 din22 din21 din20 din19 din18 din17 din16 din15 din14 din13 din12
+ din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0] tologic
.model tologic adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=20p fall_delay=20p)
adigital [din24 din23 din22 din21 din20 din19 din18 din17 din16 din15 din14 din13 din12
+ din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0]
+ [dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] logic
* The outputs follow their clock edge by 200 ps, about the clock-to-output delay of a kit
* flip-flop.
.model logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/adc_digital.vvp"] delay=200p)
alevels [dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12]
+ [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12] tolevels
.model tolevels dac_bridge(out_low=0 out_high={vddd} out_undef={0.5*vddd} input_load=1f t_rise=20p t_fall=20p)

* OUTPUT AND SWITCH-DRIVER BUFFERS
xbufd0 d0 q0 vddd vss sg13g2_buf_1
xbufd1 d1 q1 vddd vss sg13g2_buf_1
xbufd2 d2 q2 vddd vss sg13g2_buf_1
xbufd3 d3 q3 vddd vss sg13g2_buf_1
xbufd4 d4 q4 vddd vss sg13g2_buf_1
xbufd5 d5 q5 vddd vss sg13g2_buf_1
xbufd6 d6 q6 vddd vss sg13g2_buf_1
xbufd7 d7 q7 vddd vss sg13g2_buf_1
xbufcal cal q8 vddd vss sg13g2_buf_2 ; drives ten gates and the bootstraps of stage 1
xbufpre pre q9 vddd vss sg13g2_buf_1
xbufsb0 sb0 q10 vddd vss sg13g2_buf_1
xbufsb1 sb1 q11 vddd vss sg13g2_buf_1
xbufbusy busy q12 vddd vss sg13g2_buf_1
xtiefb0 fb0 vddd vss sg13g2_tielo ; ratio runs come with the sequencer
cw_cal cal vss 20f ; wire estimate
cw_sb0 sb0 vss 10f ; wire estimate
cw_sb1 sb1 vss 10f ; wire estimate
.ends front
