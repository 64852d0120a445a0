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

All figures are from the schematic with estimated wire loads, made by `signoff run signoff/adc.toml` in a run of .ci/run on a clean clone of commit 9d72786 (the circuits and benches of this commit). Nothing is extracted yet. The test-loop rows come from `signoff sim` runs of the deltasigma bench on commit fd92dda, which has the same circuits and bench, because the loop runs outside CI.

| Row | Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| sndr_typical | sine.sndr_db | >= 42 dB, tt | 48.73 |  |  |
| sndr | sine.sndr_db | >= 38 dB | 48.73 | 46.00 | 48.09 |
| power | sine.power_mw | <= 2.5 mW, tt | 1.00 |  |  |
| settling | settle.settle_ns | <= 40 ns | 12.8 | 17.1 | 12.7 |
| phase_margin | stb.pm1_deg | >= 60 deg | 67.8 | 71.1 | 66.0 |
| phase_margin_cm | stb.pm1_cm_deg | >= 45 deg | 80.7 | 75.5 | 86.3 |
| phase_margin_cal | stb.pm1_cal_deg | >= 60 deg | 71.4 | 73.8 | 66.6 |
| phase_margin_stage2 | stb.pm2_deg | >= 60 deg | 69.0 | 73.3 | 67.4 |
| phase_margin_stage3 | stb.pm3_deg | >= 60 deg | 77.9 | 82.5 | 75.9 |
| wake | wake.wake_us | <= 1 us | 0.35 | 0.85 | 0.35 |
| powerdown_current | powerdown.idd_ua | <= 5 uA, ff_hot |  |  | 1.35 |
| startup, pd release | startup.start_ns | <= 1000 ns | 39.0 | 52.9 | 48.6 |
| startup, supply ramp | startup.start_ns | <= 1000 ns | 76.5 | 82.4 | 0 (within 5 % before the ramp reaches 90 %) |
| threshold_mismatch | offset.error_mv | +-31.25 mV, mean and 3 sigma of 16 samples | -15.0 to +12.4 (mean -1.3) | | |
| (no row) | offset.ota_offset_mv, ota1 in the same draws | | sigma 3.2, -3.4 to +5.7 | | |
| deltasigma_swing | deltasigma.swing_v | <= 0.5 V | 0.536, unmet | 0.586, unmet | 0.521, unmet |
| deltasigma_decode | deltasigma.decode_error_pct | +-0.5 % | -2.34, unmet | -0.88, unmet | -3.22, unmet |
| model_agreement, calibrated_sndr, logic and flow rows | | | not built yet | | |

The sine at ss_cold rose from 37.73 dB to 46.00 dB with the 29-device comparator and the new solver settings together. The two were not run apart, so the share of each is not known. The wake at ss_cold moved from 0.65 to 0.85 us in the same step.

The spectrum of the sine at the typical corner, from the same run:

![Spectrum of the 64-sample sine at tt](sine_fft_tt.png)

## Crossings

The shortest bench of each block was also run once outside CI, on the circuits of commit 00e4594 (before the 29-device comparator, so these figures are not yet repeated on the present circuits), at the crossings of the specification's ranges (`make crossings`, long/crossings.toml): fast and hot at the lowest supply (ff_hot_low: ff, 85 C, 1.08 V, fast passives), slow and cold MOS with fast passives (ss_cold_fastpassives), and fast and hot MOS with slow passives (ff_hot_slowpassives). Every row held on the schematic. The threshold error was run under mismatch with 16 samples at each crossing.

| Row | Figure | ff_hot_low | ss_cold_fastpassives | ff_hot_slowpassives |
|---|---|---|---|---|
| settling | settle.settle_ns | 13.2 | 19.9 | 16.3 |
| phase_margin | stb.pm1_deg | 66.4 | 69.5 | 67.2 |
| phase_margin_cm | stb.pm1_cm_deg | 82.8 | 66.7 | 89.3 |
| phase_margin_cal | stb.pm1_cal_deg | 66.8 | 72.5 | 69.4 |
| phase_margin_stage2 | stb.pm2_deg | 67.5 | 71.4 | 68.7 |
| phase_margin_stage3 | stb.pm3_deg | 75.8 | 79.6 | 77.9 |
| startup | startup.start_ns, pd release and supply ramp | 49.6, 0 | 48.8, 82.3 | 50.9, 0 |
| threshold_mismatch | offset.error_mv, worst of mean +- 3 sigma | 25.3 | 18.2 | 20.0 |
| (no row) | offset.ota_offset_mv, sigma | 4.25 | 3.75 | 4.24 |


## CPU time

The whole converter holds about 1930 MOS devices. The whole-converter decks run with trapezoidal integration, a 1 ns step limit and KLU, the block benches with gear, reltol 1e-3 and KLU (simulation-cost notes). The CPU minutes below were read from the process table every 20 s during the run of .ci/run on a clean clone of commit 9d72786, where up to 16 ngspice runs shared 8 cores during its first 25 minutes, five of them from the test-loop and sine runs made outside it.

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| sine, each of 2 segments (39.5 cycles) | 24.0 to 24.1 CPU-min | 25.7 to 25.8 CPU-min | 23.3 to 23.4 CPU-min |
| wake (17.5 cycles, reltol 5e-4) | 12.8 CPU-min | 13.2 CPU-min | 11.5 CPU-min |
| settle | 3.5 CPU-min | 3.8 CPU-min | 3.4 CPU-min |
| powerdown | | | 1.1 CPU-min |
| startup | 0.6 CPU-min | 0.6 CPU-min | 0.6 CPU-min |
| stb | 0.6 CPU-min | 0.7 CPU-min | 0.6 CPU-min |
| offset, each of 16 samples | about 0.1 CPU-min | | |
| planted fault, stb at each corner | 0.4 CPU-min | 0.4 CPU-min | 0.4 CPU-min |
| deltasigma (outside CI, 130.5 cycles, commit fd92dda) | 58 CPU-min | 61 CPU-min | 56 CPU-min |

A converter cycle cost 35 to 39 CPU-s in the sine segments under that load, against about 67 CPU-s in the previous CI run. The CI run took 38.3 minutes of wall time and 206 CPU-minutes, against 51.8 minutes and about 400 CPU-minutes before. A second run of .ci/run, on a clean clone of commit fbfa547 with nothing else on the machine, gave the same figures in 26.5 minutes and 176 CPU-minutes, with sine segments of 20.4 to 22.7 CPU-min.

## Notes

- Every figure comes from the schematic with estimated wire loads. Nothing is drawn yet, so no figure is extracted.
- ngspice simulates no noise in a transient, so the sine and the settling runs are noiseless. The sampled kT/C noise is 0.2 mV rms differential at 200 fF a side, against 1.1 mV of quantization noise.
- The whole-converter benches start from zero charge, because the operating point of the whole converter does not converge, and drop their first samples. The test loop starts instead from a set initial state of the bias and of both amplifiers' bias and common-mode nodes, with levels written as lines in vdd, and its request rises with the reset release, so cal rises on the third clock fall. The 64-sample record is converted in two segments of 32 samples at once, each after five warm-up samples, and the codes are put together in record order. The digital block answers each clock edge after 200 ps.
- The whole-converter benches use trapezoidal integration with a 1 ns step limit, and their clock source has a vertex every 0.25 ns from 1 to 3.5 ns after each edge, which keeps ngspice clear of the 'timestep too small' stops described in the simulation-cost notes. A run that stops fails.
- The loop-gain bench places each amplifier in a replica of its amplify-phase network: the same MIM half units, a kit NMOS as the feedback switch with its gate held one vdd above the output common mode, and the comparator inputs as capacitors.
