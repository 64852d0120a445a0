.subckt comparator vdd vss inp inn refp refn clk outp outn pd

* POWER-DOWN GATING
xpdi_p pdb pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; logic only
xpdi_n pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; logic only

* INPUT PAIRS
xinp xl inp tail vss sg13_lv_nmos w=4u l=0.75u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 3 um2 each for 4.5 mV sigma over four devices
xrefn xl refn tail vss sg13_lv_nmos w=4u l=0.75u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches xinp so the threshold is exactly refp-refn
xinn xr inn tail vss sg13_lv_nmos w=4u l=0.75u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as xinp
xrefp xr refp tail vss sg13_lv_nmos w=4u l=0.75u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as xinp

* KICK COMPENSATION
* The input devices draw about 10 fC from each gate when the tail falls. On a ladder tap that moves
* the threshold pair off the signal's common mode, so the rising clock puts a similar charge back on
* each gate through a small MIM capacitor. Dummy devices did the same within 1 mV at every corner.
xkinp clk inp cap_cmim w=2.3u l=2.3u ; 8 fF, 1.2 V of clock swing against the 10 fC
xkinn clk inn cap_cmim w=2.3u l=2.3u ; as xkinp
xkrefp clk refp cap_cmim w=2.3u l=2.3u ; as xkinp
xkrefn clk refn cap_cmim w=2.3u l=2.3u ; as xkinp

* TAIL
xtail tail clk foot vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 1.2 ns at 1 mV at ss_cold
xfoot foot pdb vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; opens the tail in power-down

* REGENERATION
xnl outl outr xl vss sg13_lv_nmos w=1.5u l=0.3u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 0.45 um2 keeps its offset share near 1.5 mV
xnr outr outl xr vss sg13_lv_nmos w=1.5u l=0.3u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; as xnl
xpl outl outr vdd vdd sg13_lv_pmos w=1u l=0.15u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; acts late, after the NMOS pair has split the outputs
xpr outr outl vdd vdd sg13_lv_pmos w=1u l=0.15u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xpl

* RESET
* xl and xr must be reset as well. Left to recharge through xnl and xnr, the side that fell
* starts the next decision about 50 mV lower, which gives 34 mV of hysteresis.
xrol outl clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; precharges within a few ns at ss_cold
xror outr clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xrol
xrxl xl clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; clears the memory of the last decision
xrxr xr clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xrxl
xhol outl pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds outl high when the clock stops high in power-down
xhor outr pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xhol

* OUTPUT BUFFERS
* Both buffers are in the same state whenever the comparator evaluates, so the load on outl and outr
* no longer depends on the last decision. A state-dependent load here gave 30 mV of hysteresis.
xbsp set outl vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; drives one latch gate
xbsn set outl vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xbsp
xbrp reset outr vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as xbsp
xbrn reset outr vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xbsp

* SET-RESET LATCH
* A ratioed latch: set and reset pull one side low against the weak cross-coupled pair.
xqpp outp outn vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; weak enough for xqs and xqr to overpower at ss_cold
xqpn outp outn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds the state through the reset
xqnp outn outp vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; as xqpp
xqnn outn outp vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xqpn
xqs outn set vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2.5 times xqnp
xqr outp reset vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xqs
xqd outp pd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; outp low, outn high in power-down
.ends
