# Design failures

Each entry is a failure met while designing, with its cause and the fix.

## Amplifiers and bias

- **Common-mode loop with a negative return ratio.** The first CMFB steered the first-stage load reference, and a positive common-mode loop through the feedback capacitors and the tail's output conductance left 16 to 29 degrees at crossover. Fix: the output CMFB drives the output current sources, and the first stage has its own switched-capacitor common-mode loop.
- **Operating point failed at ss_cold.** The plate of the idle calibration capacitor floated behind an off switch. Fix: a transmission gate shorts the idle capacitor to the output when cal is low.
- **Output common mode 80 to 140 mV low.** The first-stage CMFB refreshed to vss, and the plate parasitic put 50 to 60 mV on the load gates. Fix: refresh to a replica of the load gate voltage, with equal transmission gates on both plates.
- **Output common mode 40 to 60 mV low after a longer tail.** The longer tail raised the tail current. Fix: tail multiplicity 7 and the second-stage width retuned to 8.5 um.
- **Bias drew 0.43 uA in power-down at ff_hot.** The wide core NMOS leaked into R1. Fix: a series NMOS opened by pd, now 19 nA.
- **ota23 in stage 2 had 59.5 degrees at ff_hot.** Fix: Miller capacitor 82 to 111 fF and nulling resistor 9 to 12 squares, now 67.4 degrees.
- **AC operating point of the loop-gain bench failed.** The summing and CMFB nodes have no DC path. Fix: DC servos through 1 MH bench inductors and nodesets.
- **Scratch gain of 1.5 instead of 4.** `m=` on a bench subcircuit that nests cap_cmim did not scale the capacitor. Fix: separate instances, or `m=` on cap_cmim itself.

## Comparator, ladder, bootstrap

- **Tail kickback put -41 mV on the +Vref/8 threshold.** The tail fall pulled about 10 fC from each input gate and knocked the ladder taps down by 140 mV. Fix: a dummy device on each input whose channel vanishes on the same clock edge, and 600 fF of MIM on each tap.
- **30 mV of hysteresis.** The set-reset latch loaded the two StrongARM outputs differently after each decision. Fix: an inverter on each output ahead of a NOR latch.
- **A grounded-source variant toggled every cycle over a 15 mV band.** Its input devices sat in triode with too little gain. It was dropped.
- **34 mV of hysteresis without the reset of xl and xr.** Left to recharge through the regeneration pair, the node on the side that fell started the next decision about 50 mV below the other one, which favours the same decision again. Fix: the reset devices stay.
- **Threshold error of -3.6 mV without kick compensation.** With the dummy devices simply removed, the tail kick pulled the tap pair 12 mV down in common mode at tt. Fix: an 8 fF MIM capacitor from the clock onto each input gate, which holds the threshold within 1 mV of the dummy devices at every corner.
- **A single-finger 40 um PMOS modelled weaker than a 20 um one.** Fix: four fingers.
- **1.73 V across a bootstrap device at ff_hot.** The bottom plate dipped to -0.45 V at turn-on. Fix: a start NMOS that lifts the bottom plate, and a weaker pull-off device.
- **Leaner comparator and bootstrap lowered the SNDR to 40.0 dB at tt.** A comparator of 21 devices (kick capacitors in place of the dummy devices, no reset of the internal nodes, a smaller latch) and a bootstrap of 12 devices cut the CPU time of a converter cycle by 22 %, but the sine at tt held 0.64 LSB rms of error against 0.31 LSB. The comparator, rebuilt from this description one change at a time (26 devices with all three), holds the cause in its memory. A threshold search preceded in every other cycle by a decision on +-400 mV of input moved by 34 mV between the two signs without the reset of xl and xr, by 25 mV with a set-reset latch of NAND gates straight on outl and outr, and by 66 mV with both (tt, 56 mV at ss_cold), against 0.6 mV for the 36-device cell. The memory always favours the last decision, and 66 mV is more than the whole 62.5 mV redundancy of a stage. The kick capacitors were harmless: the threshold stayed within 1 mV of the dummy devices at tt, ss_cold and ff_hot. The bootstrap of 12 devices was not examined again. Fix: the comparator keeps the reset of xl and xr and the output buffers, and takes the kick capacitors and a ratioed latch, 29 devices in place of 36.
- **Bootstrap droop of 20 mV/us.** Leakage of the gate pull-down. Fix: a stacked pull-down, now 9 mV/us. Longer devices made it worse, because the threshold falls with length on this kit.

## Arrays

- **Operating point failed with a level-select DAC.** A DAC half driven by a PMOS/NMOS level selector on the comparator output and a transmission gate on the amplify phase saved 12 devices a half, but the operating point of two stages then ended in NaN at ss_cold. Fix: back to single reference switches driven by NAND gates of the decision and the amplify phase.

## Digital block in ngspice

- **Every code came out 0 under d_cosim.** d_cosim maps the first node of a vector port to its most significant bit, and the node lists were written LSB first. Fix: the node lists are written MSB first.
- **"This VVP simulation has already run and can not be reused".** A deck held both a `.tran` card and a `run` in its control section. Fix: one analysis per deck that holds the digital block.
- **"time reversal in Icarus Shim VPI".** With a 1 ps time precision, the few picoseconds that ngspice backs up after a rejected step were more than one Icarus tick. Fix: 100 ps precision in the RTL.

## Whole converter

- **No operating point.** Gmin stepping, source stepping and the transient operating point all fail for the whole converter, in power-down too. Fix: the converter benches start from zero charge (`uic`) and drop the first samples.
- **94 s of CPU per clock cycle at ss_cold.** With reltol 1e-4, and trtol forced to 1 by XSPICE, a 64-sample record would take close to two hours. Fix: reltol 1e-3, `set xtrtol=3`, and the record converted in four segments at once.
- **"timestep too small" 2 ns after a clock edge.** Runs of the whole converter stopped now and then with a step of 6e-21 s and no node named, about 2 ns after a clock edge, where the delayed phase (p2 or p1) falls and every bootstrapped switch of that phase opens. With `xtrtol=7` at least one of the four sine segments stopped in each of four runs at tt and ss_cold, and the delta-sigma loop stopped at tt (2.452 us) and ss_cold (1.403 us). With `xtrtol=3` one segment in twelve stopped. We reproduced both loop stops and a short ss_cold deck at `xtrtol=30` that stops at 253.7 ns. In each, the step had grown to 0.2 to 0.4 ns on the slow RC ramp of the clock generator's delay (xclk.rc1, rc2), and the next step ran into the fall of the delayed phase and the release of its bootstraps. That step did not converge, and neither did any retry down to the minimum step, although the last accepted point is an ordinary one that passing runs go through. ngspice loads the kit's OSDI devices at the last Newton iterate, with no predictor for a new time point, and does not restore the accepted solution after a failed step, so every retry starts from the diverged iterate. Neither the XSPICE events (no bridged input crosses near the stops) nor a floating node (the clock generator and four bootstraps alone ran clean at `xtrtol=30`) is involved. A 0.1 ns step cap cured the stops at 1.7 times the iterations. Fix: the bench clock has a vertex every 0.25 ns from 1 to 3.5 ns after each edge. The waveform is unchanged, but each vertex is a breakpoint, so the solver reaches the delayed edges with short steps. The four reproduced stops then ran through (Simulation cost, section Stops), at a small part of the cost of the cap.
- **Stops about 15 ns after a clock edge with a 5 ns step limit.** With the step limit raised from 0.5 ns to 5 ns, ss_cold runs stopped in the same way 14 to 17 ns after a clock edge, where the amplifiers end their slewing, with trapezoidal and with gear integration (sine segment at 117, 264, 317, 467 and 714 ns, delta-sigma loop at 2.61 us). The long steps of the settled part of the phase run into that change. Fix: a 1 ns step limit, which carried the same ss_cold segment through 12 cycles with trapezoidal integration at about the cost of the 5 ns limit.
- **The first kept sample of each segment was 4 LSB off.** Three warm-up samples were too few after the zero-charge start. Fix: five warm-up samples.
- **Settling never reached 0.1 % before the end of p2.** Stage 2 opens its top plates on p2e, 1.6 ns before p2 falls, and kicks the stage-1 output. Fix: the settling window ends where stage 2 samples, on the fall of p2e.
- **SNDR 37.7 dB at ss_cold, short of the 38 dB row.** The errors are 2 to 3 LSB and sit next to the stage-1 sub-ADC thresholds (codes near 80, 112, 176 and 208). The DC gain of ota1 is not the cause: a scratch DC sweep at ss_cold (ota1 alone, its CMFB nodes held by bench sources as in the offset bench, not kept in the project) shows a gain above 1000 up to 0.5 V of differential output, a gain error of 0.5 % in stage 1. Static settling near a threshold is not the cause either: in scratch copies of the settle bench at ss_cold, a DC input 0.5 mV above the +Vref/8 threshold and one of 100 mV left residue errors of -3 and +6 mV at the fall of p2e, 0.2 and 0.4 LSB at the input. The dynamic effects of the 4.5 MHz input remain to be checked: the aperture between the sub-ADC comparators and the bootstrapped array switches, and residue over-range. Not yet mended, and listed as open.
- **Test-loop DAC step of +-1 read 24 % long.** In the loop runs on commit fd92dda a cycle with d = +1 moved the state at tt by -103 mV in place of -83 mV, while d = 0 gave the expected +83 mV, so the loop balanced 12 to 35 mV below its input and the decode read -2.3 % at tt. The extra 20 mV came in the p1 after each such cycle. At the fall of p2 the NAND drivers opened the DAC switches of the sampling halves one gate before the nand2b drive opened their top-plate switches. The opening NMOS kicked its bottom plate about 150 mV down, the PMOS about 15 mV, while the top plate still sat on the summing node. With d = 0 each side holds one of each and the kicks cancel. Fix: in calibration the sampling halves leave the summing node on the fall of p2e, 1.7 ns before p2 falls. On a short loop deck at tt a step of d = +1 then read -81 mV and the state held through p1 within 0.2 mV.
- **Test-loop precharge incomplete.** The precharge shorted the stage-1 outputs through a 2 um NMOS and PMOS pair while the feedback plates followed the outputs. With the summing nodes on vcmi the amplifier runs open loop and holds the short off, so the state fell only from 0.5 V to 77 mV at tt and about 0.1 V at ss_cold, and x0 followed the conversion before the request. Fix: both feedback drives are off in the precharge, clamps put the feedback plates on vrefn on both sides, and drive B starts only once the top-plate switches have opened, so the feedback halves hold no differential charge whatever the amplifier does. The state implied by the first loop step on a short deck at tt is now 7 mV.
- **Test-loop DAC step 1.3 % short.** The two ladders draw 60 uA from the references, so the plates of the sampling halves settled at 0.847 and 0.353 V behind the 50 ohm sources. The loop then reads Vref as 0.494 V, about 0.3 % of full scale in the decode of a quarter-scale input. Fix: stage 1's ladder opens with its comparators in calibration.
- **Test-loop decode +0.68 % of full scale at ff_hot in the whole converter.** With only stage 1's ladder opened in calibration, the ladders of stage 2, stage 3 and the flash drew about 96 uA from vrefp through its 50 ohm source at ff_hot, and as much into vrefn, so the reference between the pins sat at 490.3 mV over the loop and the DAC step fell 1.9 % short of the 0.5 V that the decode takes. The loop bench had not shown it, because it replaces stage 3 and the flash by capacitor loads and so draws the current of one ladder. Fix: stage 3's comparators and ladder and the flash are held in power-down while cal is high, by a second OR gate of pd and cal at the top level, while stage 3's array and amplifier keep running. In the whole converter with the extracted ota1 (long/deltasigma_adc.toml, signoff sim on commits c27b12c and 83e343a) the decode at ff_hot went from +0.684 % to +0.293 % and the reference from 490.3 to 496.7 mV.
- **Measures of source currents found no vector.** A `.meas` on `i(vvdd)` fails once the control section saves only some vectors. Fix: the power measures run in the control section.

## Benches

- **"no such vector" after a second `linearize`.** `linearize` makes a new plot that holds only the vectors it was given, so a second `linearize` in the same control section found none of the others. Fix: `setplot tran1` before each further `linearize`.
- **An error line in a sine segment's log went unseen.** The check used `\b` for a word boundary, which in a Tcl regular expression is a backspace, so a line such as "Error: no such vector" passed as long as the power was printed. Found by a new test of the log check. Fix: `\y`, and a power that is not a finite number fails too.
- **"no such vector" for a node at a subcircuit port.** A net that leaves a subcircuit through a port takes the name of the net outside it, so `v(xloop.vcmi)` did not exist while `v(vcmi)` did. Fix: port nets are probed by their outer name, and the initial-state file names them so (xadc.vcmi, xadc.r2p).
- **Loop-gain bench on an unsettled operating point.** With the stage cells in the bench, gmin and source stepping failed and ngspice went on from a transient operating point of 10 us, in which the 1 MH servos had not settled (outputs at 0.77 V instead of 0.60 V, summing nodes at 0.46 V instead of 0.28 V at tt), with no error. Fix: the transient operating point is switched off, so a failed operating point fails the run, and the held bootstrap gates take their level through inductors (next entry), after which gmin stepping converges.
- **Held bootstrap gates 0.15 to 0.52 V low.** In the loop-gain bench the bootstraps that conduct in the held phase took their charge from a bench source through 1 Gohm, and the leakage of the boosted node held the gate 0.15 V low at tt and 0.52 V low at ff_hot. Fix: 1 MH, as for the servos.
- **Common-mode margin read 13 to 16 degrees low.** The gm of the output sources that the Blackman measure cancels was read with only outp shorted, so the differential loop through the array added the second stage's current to the short: 1.53 mS against 0.77 mS at tt on the stage cells. With that gm the replica bench read pm1_cm as 80.7 / 75.5 / 86.3 degrees (tt / ss_cold / ff_hot), against 97.0 / 88.6 / 100.1 with both outputs shorted. Fix: the gm is read with both outputs shorted, on a second ota1 at the operating point of the first.
- **Common-mode injection moved pm1 by 0.19 degree.** At mid code the two sides of mdac1 put different switch types on halves of different groups, so a 1 A injection into ctrl in the same run as the differential injection showed up in pm1. Fix: 0.1 mA into ctrl and 1 mA for the differential current injection. The two shared runs then agree with separate runs to 0.0001 degree at tt.

## Layout

- **Extracted phase margin 58.8 degrees at tt.** The first cut of ota1 put the Metal4 risers of o1p and o1n side by side over about 100 um, and those of outn and ctrl too, which added 19 fF between o1p and o1n and 26 fF between outn and ctrl. Fix: the risers of p-side nets mirror their n-side twins about the centre line, with a supply or bias riser between two signal risers, now 63.2 degrees at tt.
- **V2.b and M2.b at the tap ties.** A tie from the tap strip every 4 um landed on the tap net's track within 0.2 um of a device stub of the same net. Fix: a tie closer than 0.6 um to such a stub moves onto it.
- **EXTBlock over half the cell.** Magic reads a MASKHINTS property in the current units, so values written in internal units drew a block about 200 times too large. Fix: the values are written in microns.
- **Calibration-mode margin 56.6 degrees and common-mode margin 54.1 degrees at ss_cold, extracted (drawing of commit bbe631e).** The schematic of that commit gave 73.8 and 75.5. Grounded wiring capacitance explained about half of the calibration-mode loss, and the coupling of ctrl to the outputs the common-mode loss. The drawing of commit 7e279e7 reads 61.6 and 77.9 at ss_cold but misses the calibration-mode margin at ff_hot (Stage-1 layout, section Results), listed as open.
- **Output common mode of the drawn ota1 100 to 140 mV above vcm.** With the drawn ota1 in the converter the sine read 35.94 dB at tt and a wake at ff_hot took 1.05 us, because the stage-2 comparators' thresholds follow the common mode of their signal pair. Both common-mode loops of ota1 store their level on floating nodes: g1 with the refresh plates e1p and e1n, and ctrl with bp and bn. The drawing ran these plates' risers beside clock risers and refresh plates, so charge coupled in while a plate floated stayed as an offset. It also gave e1p and e1n 15 to 18 fF of wiring, which carries the 20 to 35 mV by which the refresh level vr1 sat above g1 into the first-stage common mode, and the second stage turns a first-stage offset into about 1.5 times as much at the output. Fix: the CMFB capacitors moved under the logic, with their tracks above them and the floating plates as top plates. The risers were reordered so that the floating nodes neighbour only each other and supply or bias nets, with bp and bn at twice the pitch. The load replica xmd1 is fed by two tail fingers and sized so that vr1 meets g1 within a few mV (the schematic now writes xm3 to xm6 with their drawn fingers, whose narrow-width behaviour the replica must follow). The first-stage CMFB switches are 1.5 um wide, since at ss_cold their gates clear the switched levels by less than a threshold and the refresh did not complete within a phase. Two other repairs were tried and dropped. A replica of the output branch as the refresh level of the output CMFB was sampled in p1 while the first-stage common mode differed between phases by 28 mV, and its narrow devices ran 40 % weaker than xm5. A refresh cap that discharges onto g1 (an integrating loop) oscillated from cycle to cycle in the extracted cell (first-stage common mode 0.42 V and 0.37 V in alternate cycles at ff_hot), where the plate parasitic about doubles the charge that each cycle moves. With the extracted ota1 the sine now reads 48.38 dB at tt and the wake 0.35 us at ff_hot with either input, and in scratch runs of the settling deck with a DC input (not kept in the project) the stage-1 output common mode at the end of the amplify phase lies 20 mV below to 31 mV above vcm (ss_cold to ff_hot, extracted ota1). The extracted settling at ss_cold went from 39.5 ns to 24.1 ns.
