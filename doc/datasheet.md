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

All figures are from the schematic with estimated wire loads, made by `signoff run signoff/adc.toml` in a run of .ci/run on a clean clone of commit 00e4594 (the circuits and benches of this commit). Nothing is extracted yet.

| Row | Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| sndr_typical | sine.sndr_db | >= 42 dB, tt | 48.47 |  |  |
| sndr | sine.sndr_db | >= 38 dB | 48.47 | 37.73, unmet (open) | 48.43 |
| power | sine.power_mw | <= 2.5 mW, tt | 1.00 |  |  |
| settling | settle.settle_ns | <= 40 ns | 14.8 | 17.4 | 13.0 |
| phase_margin | stb.pm1_deg | >= 60 deg | 67.8 | 71.1 | 66.0 |
| phase_margin_cm | stb.pm1_cm_deg | >= 45 deg | 80.7 | 75.5 | 86.3 |
| phase_margin_cal | stb.pm1_cal_deg | >= 60 deg | 71.4 | 73.8 | 66.6 |
| phase_margin_stage2 | stb.pm2_deg | >= 60 deg | 69.0 | 73.3 | 67.4 |
| phase_margin_stage3 | stb.pm3_deg | >= 60 deg | 77.9 | 82.5 | 75.9 |
| wake | wake.wake_us | <= 1 us | 0.35 | 0.65 | 0.35 |
| powerdown_current | powerdown.idd_ua | <= 5 uA, ff_hot |  |  | 1.29 |
| startup, pd release | startup.start_ns | <= 1000 ns | 39.0 | 52.9 | 48.6 |
| startup, supply ramp | startup.start_ns | <= 1000 ns | 76.5 | 82.4 | 0 (within 5 % before the ramp reaches 90 %) |
| threshold_mismatch | offset.error_mv | +-31.25 mV, mean and 3 sigma of 16 samples | -15.7 to +19.4 (mean +1.9) | | |
| (no row) | offset.ota_offset_mv, ota1 in the same draws | | sigma 4.0, -7.2 to +9.7 | | |
| deltasigma_swing, deltasigma_decode | deltasigma | | in CI, over its time-out, open | | |
| model_agreement, calibrated_sndr, logic and flow rows | | | not built yet | | |

The spectrum of the sine at the typical corner, from the same run:

![Spectrum of the 64-sample sine at tt](sine_fft_tt.png)

## Crossings

The shortest bench of each block was also run once outside CI, on the circuits of commit 00e4594, at the crossings of the specification's ranges (`make crossings`, long/crossings.toml): fast and hot at the lowest supply (ff_hot_low: ff, 85 C, 1.08 V, fast passives), slow and cold MOS with fast passives (ss_cold_fastpassives), and fast and hot MOS with slow passives (ff_hot_slowpassives). Every row held on the schematic. The threshold error was run under mismatch with 16 samples at each crossing.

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

The whole converter holds about 2,000 MOS devices. Before the benches were written, a 4-cycle run of the whole converter at ss_cold was timed: 727 s of analysis with reltol 1e-4 (and trtol forced to 1 by XSPICE), 346 s with reltol 1e-3, and 206 s with `xtrtol=7`, against about 94 s for each further clock cycle at reltol 1e-3. The benches run with reltol 1e-3 and `xtrtol=3`, since `xtrtol=7` stopped too often, and the sine record is split into four segments that run at once. The wake bench and the delta-sigma bench keep reltol 5e-4, because they cannot be run again in parts.

The CPU minutes below were read from the process table every 20 s during the run of .ci/run on a clean clone of commit 00e4594, where up to 18 ngspice runs shared 8 cores.

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| sine, each of 4 segments (23.5 cycles) | 26.2 to 26.6 CPU-min | 27.3 to 27.6 CPU-min | 25.0 to 25.3 CPU-min |
| wake (17.5 cycles, reltol 5e-4) | 20.8 CPU-min | 22.8 CPU-min | 19.8 CPU-min |
| settle | 4.1 CPU-min | 4.2 CPU-min | 3.8 CPU-min |
| powerdown | | | 1.4 CPU-min |
| startup | 0.7 CPU-min | 0.7 CPU-min | 0.6 CPU-min |
| stb | under 0.1 CPU-min | under 0.1 CPU-min | under 0.1 CPU-min |
| offset, each of 16 samples | under 0.1 CPU-min | | |
| deltasigma (outside CI then, reltol 5e-4) | more than 50 CPU-min | more than 50 CPU-min | more than 50 CPU-min |

The whole run took 400 CPU-minutes and 56 minutes of wall time, of which about 23 minutes were shared with three delta-sigma runs outside CI. On 8 free cores it needs at least 50 minutes, over the 45-minute budget. The sine segments set that length.

## Notes

- Every figure comes from the schematic with estimated wire loads. Nothing is drawn yet, so no figure is extracted.
- ngspice simulates no noise in a transient, so the sine and the settling runs are noiseless. The sampled kT/C noise is 0.2 mV rms differential at 200 fF a side, against 1.1 mV of quantization noise.
- The whole-converter benches start from zero charge, because the operating point of the whole converter does not converge, and drop their first samples. The test loop starts instead from a set initial state of the bias and of both amplifiers' bias and common-mode nodes, with levels written as lines in vdd, and its request rises with the reset release, so cal rises on the third clock fall. The 64-sample record is converted in four segments of 16 samples at once, each after five warm-up samples, and the codes are put together in record order. A segment that stops with 'timestep too small' runs once more with reltol 5e-4. The digital block answers each clock edge after 200 ps.
- The loop-gain bench places each amplifier in a replica of its amplify-phase network: the same MIM half units, a kit NMOS as the feedback switch with its gate held one vdd above the output common mode, and the comparator inputs as capacitors.
