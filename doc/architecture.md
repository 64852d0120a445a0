# Architecture

The converter is a fully differential switched-capacitor pipeline on the SG13G2 1.2 V devices. Three 2.5-bit stages of gain 4 feed a 2-bit flash. Each stage gives the digital block a thermometer code of six comparators (t from 0 to 6), the flash gives three (m from 0 to 3), and the digital block forms

    code = 32 t1 + 8 t2 + 2 t3 + m

which spans 0 to 255 exactly. There is no front-end sample-and-hold. Stage 1 samples the input on its capacitor array and in its sub-ADC on the same edge.

At first power-up the stage-1 array is rearranged into a delta-sigma integrator with stage 2's sub-ADC as the loop quantizer, as in A blind calibration scheme for switched-capacitor pipeline analog-to-digital converters (Bozzo Jiménez, 2020), chapter 2. The same switches run the test loop of the specification.

```
          +---------+      +---------+      +---------+      +-------+
 vin ---->| stage1  |----->| stage   |----->| stage   |----->| flash |
          | mdac1   | res1 | mdac    | res2 | mdac    | res3 | 3 cmp |
          | ota1    |      | ota23   |      | ota23   |      +-------+
          | 6 cmp   |<--+  | 6 cmp   |      | 6 cmp   |          |
          +---------+   |  +---------+      +---------+          |
               | t1     |       | t2             | t3            | m
               v        |sbit   v                v               v
          +-------------+------------------------------------------------+
          | adc_digital: capture, alignment, code, calibration control   |---> dout[7:0]
          +--------------------------------------------------------------+
 clk --> clkgen --> phases     bias --> ota1, ota23 x2, vcmi     vrefp vrefn vcm --> decoupling
```

## Signal levels

| Quantity | Value |
|---|---|
| Analog supply vdd | 1.08 to 1.32 V, -20 to 85 C |
| Logic rail vddd | same voltage as vdd, stays on in power-down |
| Full scale | 1.0 V peak-to-peak differential, Vref = vrefp - vrefn = 0.5 V |
| vcm, vrefp, vrefn (from the bench, 50 ohm each) | 0.60 V, 0.85 V, 0.35 V |
| vcmi (amplifier input common mode, from the bias cell) | about 0.3 V |
| LSB | 3.91 mV differential |
| Stage thresholds | +-Vref/8, +-3Vref/8, +-5Vref/8 (62.5, 187.5, 312.5 mV) |
| Flash thresholds | 0 and +-Vref/2 on the stage-3 residue |
| Stage residue | Vres = 4 Vin - (t - 3) Vref, within +-Vref/2 for abs(Vin) < 7Vref/8, reaching +-Vref at full scale |

vcmi is low so that plain NMOS top-plate switches with their gate at vdd conduct at the slow corner, and the amplifiers have PMOS input pairs to match it. The IP decouples vrefp to vrefn with 20 pF and vcm with 10 pF of MIM capacitance.

## Timing

| Phase (10 MHz, 100 ns) | Stage 1, stage 3 | Stage 2, flash |
|---|---|---|
| p1 (clk high) | sample | amplify (stage 2) |
| p2 (clk low) | amplify | sample |

p1 and p2 do not overlap, by at least 1 ns at ss_cold. The early phases p1e and p2e end about 1.5 ns before p1 and p2 and open the top-plate switches of the sampling stage. Every sub-ADC latches on the falling edge of the early phase of its own stage's sampling phase, the instant at which its array samples, so the comparator clock of stages 1 and 3 is p1eb and that of stage 2 and the flash is p2eb. The comparators decide within 3 ns, before the amplify phase starts, and their SR latches hold the decision through the following reset.

The digital block captures stages 1 and 3 on the rising clock edge and stage 2 and the flash on the falling one. The code of a sample leaves the block two clock cycles after the sample is taken.

## Blocks

Leaves are one subcircuit a file in cells/ and are listed in the sign-off configuration. The levels stage1, stage, flash and adc are included by the decks.

| Cell | Contents | Ports | Budget at tt |
|---|---|---|---|
| bias | beta multiplier on rppd, start-up branch, power-down clamps, three current outputs, vcmi | vdd vss pd ib1 ib2 ib3 vcmi | 60 uA, started within 300 ns |
| ota1 | two-stage Miller, PMOS input pair, switched-capacitor CMFB, output reset in p1, compensation switched for calibration | vdd vss inp inn outp outn vcm vcmi ib p1 p2 cal pd | 375 uA |
| ota23 | the same topology for stages 2 and 3 | vdd vss inp inn outp outn vcm vcmi ib p1 p2 pd | 200 uA each |
| mdac1 | 8 half units of 25 fF a side, per-half top-plate switches, grouped bootstrapped input and feedback switches, loop DAC multiplexers, precharge clamps and short | vdd vss vinp vinn vrefp vrefn vcmi sump sumn outp outn t0..t5 tn0..tn5 p1 p1e p2 p2e pd cal pre sb0 sb1 fb0 | |
| mdac | 8 half units of 15 fF a side, no calibration switches | vdd vss vinp vinn vrefp vrefn vcmi sump sumn outp outn t0..t5 tn0..tn5 ps pse pa pd | |
| comparator | StrongARM with a signal pair and a threshold pair, SR latch | vdd vss inp inn refp refn clk outp outn pd | 3 ns decision for 1 mV at ss_cold |
| ladder | 16 equal rppd segments between vrefp and vrefn | vrefp vrefn t1..t15 pd | 30 uA from the references |
| bootstrap | bootstrapped gate drive for a group of NMOS switches with a common source, gate pull-down cascoded by an NMOS on vdd | vdd vss in gate phase pd | Vgs about vdd at any source level, no device over 1.65 V |
| clkgen | non-overlapping and early phases, gated by pd | vddd vss clk pd p1 p1b p2 p2b p1e p1eb p2e p2eb | 0.1 mW |

For the amplifiers, p1 is the sampling phase of their own stage and p2 the amplify phase, so the stage-2 instance of ota23 gets the clock generator's p2 on its p1 port. The stage level uses the names ps, pse and pa (sampling, early sampling, amplify) for the same reason.

### Stage array

Each array has eight equal half-unit capacitors a side. In the amplify phase two halves are the flip-around feedback capacitor and six form the DAC. The six comparator outputs drive the six DAC halves directly, each to vrefp or vrefn, so the DAC never switches a bottom plate to mid-rail and no decoding sits in the fast path. The reference switches are single devices (PMOS to vrefp, NMOS to vrefn) driven by kit NAND gates that combine the comparator output with the amplify phase.

The input switches of every stage and the switches from the feedback halves to the amplifier output are NMOS with bootstrapped gates. One bootstrap cell drives a group of switches only where they share the source and the timing in every mode. The summing node connects to the inverting input of the amplifier for the outp side, so that outp = 4 vinp minus the DAC term.

In stage 1 every half has its own top-plate switches, to the summing node and to vcmi. The halves fall into three groups:

| Group | Halves | Conversion | Calibration test loop |
|---|---|---|---|
| G0 | 0, 1 | DAC | S: sample vin in p1 with the top plate on vcmi, join the summing node in p2 with the bottom plate on the loop DAC level |
| G1 | 2 to 5 | DAC | F: feedback in both phases, input switches open |
| G2 | 6, 7 | feedback | F: feedback in both phases, input switches open |

Stage 1 therefore has two input bootstraps a side (G0, and G1 with G2) and four feedback bootstraps a side. The G0 feedback drive (fb0) is held low until the ratio runs of the calibration use it. In calibration the F halves stay in feedback for the whole run, and a bootstrap that is held on loses its boost through leakage (about 9 mV/us at ff_hot). Each F half therefore has two feedback switches. Drive A (one bootstrap for G1, one for G2) conducts in every phase but p1, and drive B (one bootstrap for G1 and G2) in every phase but p2. They overlap in the gaps between p1 and p2, so the feedback never opens and each boost is recharged once a cycle. In conversion drive B is off, and the G2 drive A follows p2 as before.

### Calibration test loop

With S of two halves and F of six, the integrator follows

    x[k] = x[k-1] + (cS / cF) (vin - d[k] Vref),   cS / cF = 1/3

where d[k] = sb0 + sb1 - 1 is the loop DAC level in {-1, 0, +1}. The two S bits come from stage 2's comparators at +Vref/8 (t2 bit 3) and -Vref/8 (t2 bit 2), captured on the falling clock edge, and the digital block swaps which S half gets which bit every cycle. The S halves leave the summing node on the fall of p2e, before their DAC switches open on the fall of p2. In the other order each opening DAC switch kicks its bottom plate into the integrator, by an amount that depends on its level.

Before the run the F halves are precharged for one p1. Both feedback drives are off, the top plates are on vcmi, and clamps put the bottom plates of halves 2, 3 and 6 on vrefp and those of halves 4, 5 and 7 on vrefn, in the same pattern on both sides. The F halves therefore hold no differential charge, so the initial state x0 is zero whatever the amplifier does, and their bottom plates average the output common mode, so the summing node keeps its level when they rejoin the outputs. The clamps release with pre, ahead of the top-plate switches, and drive B starts only once the top-plate switches have opened. The amplifier outputs are shorted meanwhile, so that the first amplify phase starts near zero. The amplify phase in which cal rises still carries the last conversion sample of all eight halves, and it is not a loop cycle. The input is decoded from the N loop cycles as

    vin = Vref mean(d) + (cF / cS) (xN - x0) / N

with xN the final state that stage 2 reads.

The DAC switches of G1 take the amplify phase gated by calb, so they stay open in calibration whatever the stage-1 latches hold. The six stage-1 comparators take no part in the loop, because the loop DAC bits replace their decisions in mdac1. They are held in power-down while cal is high, by a kit OR gate of pd and cal on their pd input in stage 1, and their ladder is opened by the same gate. Their clock input is not gated, so the comparator clock path of conversion is unchanged. The comparators and ladders of stage 3 and the flash take no part in the loop either, and a second such gate at the top level holds them in power-down in the same way, on a power-down port of the stage level's sub-ADC, while stage 3's array and amplifier keep running. A comparator in power-down holds outp low and outn high, so stage 3's DAC halves sit on defined references and no reference switch pair conducts at once. In calibration only stage 2's ladder, whose comparators quantise the loop, draws current from the references: about 30 uA, whose drop across the two 50 ohm sources shortens the loop DAC step by about 0.6 %, 0.15 % of full scale in the decode of a quarter-scale input. With every ladder on, the three ladders beside stage 1's would shorten it by about 2 %. After the run the ladders recover as they do after a wake.

### Rules for the calibration still to be built

- After any wake the converter converts at once with the last valid weights, or the nominal ones. An unfinished calibration resumes only when it is requested again, and a busy output shows a running calibration.
- busy stays asserted until the code of the first sample taken after cal falls has left the digital block, so that no code made in calibration mode leaves unflagged.
- The reference scaling r is estimated through stage 2's DAC and the back end, or after each comparator's offset has been cancelled, and the calibration draws include comparator offsets.
- A calibration step that reads stage 2's residue through stage 3 and the flash needs their sub-ADCs on, so the sequencer drives their power-down gate from a signal of its own that is high only in loop cycles.
- The test-loop decode removes the amplifier offset with a zero-input run or with runs of both input polarities.
- Once stage 1 is drawn, a configuration of kind analog holds mdac1 with ota1 and repeats the settling and phase-margin rows at the same limits on the extracted netlist.

## Digital block

The digital block is SystemVerilog in rtl/. In ngspice it runs as d_cosim under Icarus with one input and one output vector, and its outputs reach the analog blocks through kit buffer cells simulated as transistors.

## Power-down

In power-down every node that stores charge is held at a defined level. The clock generator stops every phase inside the IP while the bench clock keeps running, the top plates are held on vcmi, the DAC bottom plates on vrefn, the bootstrap gates low, the ladders are opened and the bias is clamped off. The digital block keeps its registers on vddd.

## Budgets

| Budget | Allocation | Limit |
|---|---|---|
| Power, tt, converting | ota1 0.45, ota23 2 x 0.24, bias 0.07, comparators 0.1, switch drivers and bootstraps 0.15, ladders 0.05, clkgen and logic 0.3: 1.6 mW | 2.5 mW |
| Power-down, ff_hot, vdd only | bias 0.2, amplifiers 1.0, comparators 1.0, switch drivers and bootstraps 0.8: 3.0 uA | 5 uA |
| Wake | bias start 300 ns, amplifiers and CMFB 200 ns, latency 250 ns, margin 250 ns | 1 us |
| Stage-1 amplify phase | comparator and DAC 3 ns, settling to 0.1% 32 ns, margin 5 ns to the row | 40 ns row |
| Sub-ADC threshold error at the stage input | comparator and ladder 25 mV (3 sigma), previous stage's amplifier offset 10 mV, kickback and ladder settling 10 mV, aperture 5 mV | 62.5 mV redundancy |
| Sampled noise | kT/C at 200 fF a side: 0.2 mV rms differential | LSB/sqrt(12) = 1.1 mV |
