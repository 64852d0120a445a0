# Datasheet

The converter is an 8-bit, 10 MS/s pipeline ADC with three 2.5-bit stages and a 2-bit flash, on IHP SG13G2 1.2 V devices. It converts a 1.0 V peak-to-peak differential input around a 0.6 V common mode, with vrefp, vrefn and vcm supplied from outside through their pins. The code of a sample leaves the digital block two clock cycles after the sample is taken.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | analog supply, 1.08 to 1.32 V |
| vddd | supply | logic rail, same voltage as vdd, kept on in power-down |
| vss | supply | ground |
| vinp, vinn | input | differential input, 1.0 V peak-to-peak full scale around 0.6 V |
| vrefp, vrefn | input | references, 0.85 V and 0.35 V, decoupled on chip with 20 pF |
| vcm | input | 0.6 V common mode, decoupled on chip with 10 pF |
| clk | input | 10 MHz clock, stage 1 samples on its falling edge |
| pd | input | power-down, active high |
| rstb | input | reset of the digital block, active low |
| calreq | input | starts one run of the delta-sigma test loop |
| d0 to d7 | output | output code, d7 is the MSB |
| busy | output | a test-loop run is in progress |

## Results

All figures are from the schematic with estimated wire loads, made by `signoff run signoff/adc.toml` in a run of .ci/run on a clean clone of commit 50b7886 (the circuits and benches of this commit). Nothing is extracted in these rows. The test-loop rows come from runs of long/deltasigma.toml (`make deltasigma`) on commit c002782, because the loop runs outside CI. They are met at every corner but not signed off, since CI does not run them. The common-mode feedback of ota1 has changed since, and the loop has not been run again.

| Row | Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| sndr_typical | sine.sndr_db | >= 42 dB, tt | 47.93 |  |  |
| sndr | sine.sndr_db | >= 38 dB | 47.93 | 41.06 | 47.93 |
| power | sine.power_mw | <= 2.5 mW, tt | 1.06 |  |  |
| settling | settle.settle_ns | <= 40 ns | 15.0 | 19.1 | 11.0 |
| phase_margin | stb.pm1_deg | >= 60 deg | 65.2 | 68.1 | 64.0 |
| phase_margin_cm | stb.pm1_cm_deg | >= 45 deg | 95.2 | 89.2 | 97.2 |
| phase_margin_cal | stb.pm1_cal_deg, integration phase of the test loop | >= 60 deg | 66.5 | 68.1 | 62.4 |
| phase_margin_stage2 | stb.pm2_deg | >= 60 deg | 65.1 | 70.2 | 63.6 |
| phase_margin_stage3 | stb.pm3_deg | >= 60 deg | 74.2 | 79.6 | 72.0 |
| wake | wake.wake_us | <= 1 us | 0.35 | 0.85 | 0.35 |
| powerdown_current | powerdown.idd_ua | <= 5 uA, ff_hot |  |  | 1.40 |
| startup, pd release | startup.start_ns | <= 1000 ns | 38.4 | 53.4 | 48.8 |
| startup, 200 ns supply ramp | startup.start_ns, from the start of the ramp | <= 1000 ns | 181.9 | 196.2 | 204.5 |
| threshold_mismatch | offset.error_mv | +-31.25 mV, mean and 3 sigma of 16 samples | -15.0 to +12.4 (mean -1.3) | | |
| (no row) | offset.ota_offset_mv, ota1 in the same draws | | sigma 3.2, -3.5 to +5.7 | | |
| deltasigma_swing | deltasigma.swing_v, over the 128 loop cycles | <= 0.5 V | 0.219 | 0.262 | 0.195 |
| deltasigma_decode | deltasigma.decode_error_pct | +-0.5 % | +0.293 | 0.000 | +0.293 |
| feedback_boost_droop (project's own) | deltasigma.boost_droop_mv, cycles 5 to 128 | +-5 mV | +0.57 | -1.93 | +1.35 |
| model_agreement, calibrated_sndr, logic and flow rows | | | not built yet | | |

At ss_cold the sine keeps 2.7 dB to its row. Its two largest errors, 3.3 LSB, are the first kept sample of each segment, both at an extreme of the record and converted 550 ns after the start from zero charge, while the common-mode loops of stages 1 and 2 are still settling at ss_cold (listed as open). The settling figure is the worse of a full-scale step and a decision that changes at the +Vref/8 threshold, and the full-scale step sets it at every corner.

pm1_cal is read in the integration phase of the test loop, with the S halves on the summing node and the loop DAC at zero. After p2e falls (S halves off, drive A alone) and in the hold phase of calibration (p1 with cal high, drive B alone) the feedback factor is larger, and there the margin is under 60 degrees at ff_hot, with the schematic of ota1 and with the drawn one. No bench reads those two states yet, so the row is met as measured while the specification's margin is not held in every state (listed as open).

The decode error of the test loop is one step of the final state as stage 2 reads it (0.293 % of full scale), or none. After four cycles the loop settles into the DAC pattern 0, +1 for the quarter-scale input, and its mean level is exactly 0.5 at every corner. The error of 12 to 35 mV in the first runs came mostly from the order of the DAC and top-plate switches, with the precharge and the reference drop adding to it (Design failures, section Whole converter).

The spectrum of the sine at the typical corner, from the same CI run:

![Spectrum of the 64-sample sine at tt](sine_fft_tt.png)

The stage-1 amplifier is drawn (Stage-1 layout). The converter with its extraction, every other cell schematic, is judged by signoff/adc_drawn.toml on two rows, in the same CI run:

| Row | Figure | Limit | Corner | Value |
|---|---|---|---|---|
| sndr_typical | sine.sndr_db | >= 42 dB | tt | 48.38 |
| wake_near_threshold | wake.wake_us, -0.1985 V and -0.198 V differential DC | <= 1 us | ff_hot | 0.35 and 0.35 |

The second row puts the stage-1 residue about 19 mV above the +3Vref/8 threshold of stage 2 while the output common mode of stage 1 settles after the release. The drawn ota1 misses the calibration-mode margin at ff_hot in the integration phase of the test loop (pm1_cal 59.5 degrees, extracted, signoff sim on commit 7e279e7), after p2e falls and in the hold phase of calibration, so the converter's own configuration keeps the schematic of ota1.

The whole converter in the test loop, with stage 3 and the flash in place, the extracted ota1 and every other cell schematic, is judged by long/deltasigma_adc.toml (`make deltasigma_adc`, outside CI). The run starts from a 100 ns supply ramp, releases rstb at 150 ns and raises calreq at 530 ns, so the digital block runs the loop at first power-up. Figures from signoff sim on commit 83e343a:

| Row | Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| deltasigma_adc_decode (project's own) | deltasigma_adc.decode_error_pct | +-0.5 %, ff_hot | +0.293 | 0.000 | +0.293 |
| deltasigma_adc_reference (project's own) | deltasigma_adc.reference_v, mean over the 128 loop cycles | 0.4959 to 0.5 V, ff_hot | 0.4970 | 0.4972 | 0.4967 |
| (no row) | deltasigma_adc.swing_v | | 0.241 | 0.254 | 0.223 |

The decode takes the reference as 0.5 V. A reference short by dV moves the decode of a quarter-scale input by dV/2, so the reference row leaves the decode 0.207 % of full scale for it, the 0.5 % row less one step (0.293 %) of the final state as stage 2 reads it. In calibration only stage 2's ladder draws reference current, because the comparators and ladders of stages 1 and 3 and of the flash are held in power-down while cal is high.

## Crossings

The shortest bench of each block was also run once outside CI, on the circuits and benches of commit c002782, at the crossings of the specification's ranges (`make crossings`, long/crossings.toml): fast and hot at the lowest supply (ff_hot_low: ff, 85 C, 1.08 V, fast passives), slow and cold MOS with fast passives (ss_cold_fastpassives), and fast and hot MOS with slow passives (ff_hot_slowpassives). The threshold error was run under mismatch with 16 samples at each crossing. Every row that was measured held on the schematic. At ff_hot_slowpassives the threshold search of the settling bench missed its trip point, so settling was not measured there (listed as open).

| Row | Figure | ff_hot_low | ss_cold_fastpassives | ff_hot_slowpassives |
|---|---|---|---|---|
| settling | settle.settle_ns | 12.4 | 19.1 | not measured |
| phase_margin | stb.pm1_deg | 66.4 | 69.5 | 67.2 |
| phase_margin_cm | stb.pm1_cm_deg | 82.8 | 66.7 | 89.3 |
| phase_margin_cal | stb.pm1_cal_deg | 66.8 | 72.5 | 69.4 |
| phase_margin_stage2 | stb.pm2_deg | 67.5 | 71.4 | 68.7 |
| phase_margin_stage3 | stb.pm3_deg | 75.8 | 79.6 | 77.9 |
| startup | startup.start_ns, pd release and 200 ns supply ramp | 49.6, 201.5 | 48.8, 209.5 | 50.9, 205.5 |
| threshold_mismatch | offset.error_mv, worst of mean +- 3 sigma | -17.8 | -15.2 | -16.4 |
| (no row) | offset.ota_offset_mv, sigma | 3.22 | 3.15 | 3.21 |

The test loop has not been run at the crossings. The common-mode feedback of ota1 has changed since commit c002782, and the crossings have not been run again.

## CPU time

The whole converter holds about 2010 MOS devices and the test loop 1446. The whole-converter decks run with trapezoidal integration, a 1 ns step limit and KLU, the block benches with gear, reltol 1e-3 and KLU (simulation-cost notes). The CPU minutes below were read from the process table every 20 s during the run of .ci/run on a clean clone of commit 50b7886, on an otherwise idle 8-core machine. The process table does not name the corner of a sine segment, so the eight segments of both configurations are given as one range.

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| sine, each of 2 segments (39.5 cycles), and adc_drawn's sine at tt | 11.9 to 13.4 CPU-min | 11.9 to 13.4 CPU-min | 11.9 to 13.4 CPU-min |
| wake (17.5 cycles, reltol 5e-4) | 6.2 CPU-min | 6.8 CPU-min | 5.8 CPU-min |
| settle (full-scale and threshold cases) | 5.7 CPU-min | 6.0 CPU-min | 5.6 CPU-min |
| powerdown | | | 0.5 CPU-min |
| startup | under 0.1 CPU-min | 0.1 CPU-min | under 0.1 CPU-min |
| stb (stage cells) | 1.0 CPU-min | 1.2 CPU-min | 1.3 CPU-min |
| offset, each of 16 samples | under 0.1 CPU-min | | |
| planted fault, stb at each corner | 0.5 CPU-min | 0.8 CPU-min | 0.8 CPU-min |
| adc_drawn: wake, each of 2 inputs | | | 6.2 CPU-min |
| deltasigma (outside CI, 130.5 cycles, commit c002782) | 74 CPU-min | 78 CPU-min | 66 CPU-min |
| deltasigma_adc (outside CI, 140 cycles, commit 83e343a, analysis time) | 43.6 CPU-min | 44.0 CPU-min | 40.9 CPU-min |

The CI run took 21.9 minutes of wall time and 162 CPU-minutes (user time of the whole run), with signoff/adc_drawn.toml on four cores beside signoff/adc.toml. signoff/stage1.toml (DRC, LVS and extraction of ota1) took under a minute of it. On two cores the same run would need at least 81 minutes.

## Notes

- Every figure of the converter's own configuration comes from the schematic with estimated wire loads. Only ota1 is drawn. The two rows of signoff/adc_drawn.toml use its extraction, and its extracted phase margins and settling are in the Stage-1 layout notes.
- ngspice simulates no noise in a transient, so the sine and the settling runs are noiseless. The sampled kT/C noise is 0.2 mV rms differential at 200 fF a side, against 1.1 mV of quantization noise.
- The whole-converter benches start from zero charge, because the operating point of the whole converter does not converge, and drop their first samples. The test loop starts instead from a set initial state of the bias and of both amplifiers' bias and common-mode nodes, with levels written as lines in vdd, and its request rises with the reset release, so cal rises on the third clock fall. The 64-sample record is converted in two segments of 32 samples at once, each after five warm-up samples, and the codes are put together in record order. The digital block answers each clock edge after 200 ps.
- The whole-converter benches use trapezoidal integration with a 1 ns step limit, and their clock source has a vertex every 0.25 ns from 1 to 3.5 ns after each edge, which keeps ngspice clear of the 'timestep too small' stops described in the simulation-cost notes. A run that stops fails.
- The loop-gain bench holds each amplifier with its own array cell (mdac1 or mdac, with their bootstraps and DAC drivers) in the amplify phase, loaded by the next stage's array and comparators in their sampling phase. The boosted gates that conduct take their level from bench sources through 1 MH.
