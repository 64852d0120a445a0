# phesigmacal

An 8-bit, 10 MS/s fully differential switched-capacitor pipeline ADC on IHP SG13G2 1.2 V devices, for a duty-cycled sensing chip that sleeps between bursts. Three 2.5-bit MDAC stages and a 2-bit flash convert a 1.0 V peak-to-peak differential input. At first power-up the stage-1 array is rearranged into a delta-sigma integrator with stage 2's sub-ADC as the quantizer, so that the stage-1 weights can be calibrated blind. Every analog block is a hand-written SPICE subcircuit on the kit's devices, and the digital block is SystemVerilog that runs in ngspice under d_cosim.

```
          +---------+      +---------+      +---------+      +-------+
 vin ---->| stage1  |----->| stage   |----->| stage   |----->| flash |
          | mdac1   |      | mdac    |      | mdac    |      | 3 cmp |
          | ota1    |      | ota23   |      | ota23   |      +-------+
          | 6 cmp   |<--+  | 6 cmp   |      | 6 cmp   |          |
          +---------+   |  +---------+      +---------+          |
               | t1     |       | t2             | t3            | m
               v        |       v                v               v
          +-------------+------------------------------------------------+
          | adc_digital: capture, alignment, code, test-loop control     |---> dout[7:0]
          +--------------------------------------------------------------+
```

The design is described in doc/architecture.md, the review of its plan in doc/design_review.rst, the failures met on the way in doc/failures.md, the figures in doc/datasheet.md, and the cost of simulating the converter in doc/simulation.md. The drawing of the stage-1 amplifier and its extracted phase margins are in the document Stage-1 layout.

## Results

Every figure below is from the schematic with estimated wire loads, made by `signoff run signoff/adc.toml` in a run of .ci/run on a clean clone of commit 50b7886 (the circuits and benches of this commit), except the test loop, which runs outside CI. The datasheet has the full table and the CPU time of every bench.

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

The test-loop figures come from runs of long/deltasigma.toml (`make deltasigma`) on commit c002782, with the same loop bench. The common-mode feedback of ota1 has changed since (Design failures, section Layout), and that bench has not been run again. Its rows are met at every corner, but the loop costs 66 to 78 CPU-minutes a corner, so CI does not run it and its rows stay open. The phase margins come from the loop-gain bench on the stage cells, which reads them 1 to 3 degrees below the replica bench of earlier runs, and pm1_cm 13 to 16 degrees above it. pm1_cal is read in the integration phase of the test loop, with the S halves on the summing node and the loop DAC at zero. After p2e falls (S halves off, drive A alone) and in the hold phase of calibration (p1 with cal high, drive B alone) the feedback factor is larger, and there the margin is under 60 degrees at ff_hot, with the schematic of ota1 and with the drawn one. No bench reads those two states yet, so the row is met as measured while the specification's margin is not held in every state (listed as open). ota1 is drawn and passes DRC and LVS (signoff/stage1.toml, run in CI). The drawn ota1 misses the calibration-mode margin at ff_hot in all three states (Stage-1 layout notes), so the converter's own configuration still uses its schematic, and a second configuration, signoff/adc_drawn.toml, runs the converter with the extracted ota1 for the sine at tt and for a wake at ff_hot next to a stage-2 threshold (table below). The model, the calibration and the logic flow are not built yet. Everything that is unmet or not built is listed in signoff/pending.

The converter with the extracted ota1 and every other cell schematic (signoff/adc_drawn.toml, same CI run):

| Row | Figure | Limit | Corner | Value |
|---|---|---|---|---|
| sndr_typical | sine.sndr_db | >= 42 dB | tt | 48.38 |
| wake_near_threshold | wake.wake_us, -0.1985 V and -0.198 V differential DC | <= 1 us | ff_hot | 0.35 and 0.35 |

The whole converter in the test loop, with stage 3 and the flash in place, the extracted ota1 and every other cell schematic, from a 100 ns supply ramp with rstb released at 150 ns and calreq raised at 530 ns (long/deltasigma_adc.toml, `make deltasigma_adc`, signoff sim on commit 83e343a, outside CI). Its rows are at ff_hot, and the other corners are printed beside them:

| Row | Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| deltasigma_adc_decode (project's own) | deltasigma_adc.decode_error_pct | +-0.5 %, ff_hot | +0.293 | 0.000 | +0.293 |
| deltasigma_adc_reference (project's own) | deltasigma_adc.reference_v, mean over the 128 loop cycles | 0.4959 to 0.5 V, ff_hot | 0.4970 | 0.4972 | 0.4967 |
| (no row) | deltasigma_adc.swing_v | | 0.241 | 0.254 | 0.223 |

The reference row allows the decode 0.207 % of full scale for the reference drop, the 0.5 % row less one step (0.293 %) of the final state as stage 2 reads it. In calibration only stage 2's ladder draws reference current.

## Tools

The project needs ngspice 45 with the XSPICE d_cosim model and its Icarus interface, Icarus Verilog 13, tclsh 8.6, gnuplot (for the plot of make sim), GNU make, Magic 8.3 for the layout, the IHP SG13G2 PDK under `$PDK_ROOT`, and the sign-off command `signoff`. The layout picture needs KLayout's Python module (`PYTHON_EXE`). `signoff` judges every row of the specification on the project's own benches. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the list of open items in signoff/pending, which CI prints.

## Use

| Command | What it does |
|---|---|
| `make sim` | builds the digital block, runs the coherent 64-sample sine on the whole converter at the typical corner, prints its SNDR and plots its spectrum to doc/sine_fft_tt.png |
| `make test` | what CI runs: the Tcl and SystemVerilog tests, the layout, `signoff validate` on each configuration of long/, then `signoff run` on each configuration of signoff/ (stage1.toml, then adc.toml with adc_drawn.toml beside it on four cores), then the open items, ending with a line `N passed, N failed` |
| `make layout` | draws ota1 in Magic from layout/ota1.tcl into build/layout/ota1.gds, with the LVS schematic beside it; `signoff run signoff/stage1.toml` then checks it (DRC, LVS, extraction) |
| `make doc/ota1_layout.png` | renders the layout picture of the documents |
| `make deltasigma` | the 128-cycle test loop at tt, ss_cold and ff_hot, outside CI (about an hour of CPU a corner) |
| `make deltasigma_adc` | the same loop in the whole converter with the extracted ota1, at tt, ss_cold and ff_hot, outside CI (about 45 CPU-minutes a corner) |
| `make crossings` | the shortest block benches at the crossings of the specification's ranges, outside CI |

`signoff sim signoff/adc.toml BENCH --corner tt` runs one bench at one corner while designing.
