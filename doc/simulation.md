# Simulation cost

The converter holds about 1930 MOS devices on the kit's PSP model, and device evaluation takes 83 to 90 % of a transient's analysis time. The cost of a run is therefore set by the number of Newton iterations. Most of them sit around the clock edges: in the 6.5-cycle sine deck below, 80 % of the accepted time points lie within 4 ns after an edge, where the early phase falls, the comparators regenerate, the delayed phase falls and the next phase starts. The settled parts of each phase cost little.

All counts here are from ngspice's `rusage all`. Seconds are not compared, because the runs shared the machine with others.

## Solver settings

The sine deck was cut to 3 warm-up samples and 1 kept sample (650 ns at tt, circuits of commit 807676f, schematic with wire estimates). Each setting was run on the same record. The residue column is the largest change of the stage-1 residue at the end of five amplify phases against the first row. The power is that of the kept cycle.

| Settings | Time points | Rejected | Iterations | Power (mW) | Residue change (mV) |
|---|---|---|---|---|---|
| gear, reltol 1e-3, xtrtol 3, sparse solver, 0.5 ns step limit (previous) | 3786 | 789 | 14452 | 0.9857 | |
| as previous, KLU | 3784 | 786 | 14409 | 0.9857 | |
| as previous, 2 ns limit | 3003 | 782 | 12154 | 0.9859 | |
| KLU, 5 ns limit | 2889 | 788 | 11871 | 0.9892 | 0.55 |
| KLU, 5 ns limit, vntol 1e-5, abstol 1e-10 | 2893 | 791 | 11644 | 0.9891 | |
| KLU, 5 ns limit, xtrtol 7 | 1881 | 468 | 9028 | 0.9884 | 0.34 |
| trap, KLU, 5 ns limit | 1845 | 451 | 8361 | 0.9888 | 0.06 |
| trap, KLU, 5 ns limit, 100 ps logic edges | 1836 | 448 | 8340 | 0.9818 | |
| trap, KLU, 5 ns limit, xtrtol 5 | 1287 | 289 | 13566 | 0.9903 | 0.55 |
| trap, KLU, 5 ns limit, xtrtol 7 | 1025 | 186 | 5817 | 1.0455 | 1.12 |

KLU gives the same solution and cuts the factor time from 56 to 21 s, so every bench uses it. Trapezoidal integration with KLU needs 42 % fewer iterations and follows the previous settings most closely. With xtrtol 7 it moves the power by 6 %, so xtrtol stays at 3.

## Proof on the sine and the settling bench

| Run | SNDR (dB) | Power (mW) |
|---|---|---|
| previous settings, CI run of commit 00e4594 | 48.47 | 1.00 |
| trap, KLU, 5 ns limit, same circuits | 48.47 | 0.995 |

The 64-sample sine at tt agrees, so the whole-converter decks (sine, wake, deltasigma) use trapezoidal integration. With the 29-device comparator the sine at tt reads 48.73 dB both with the 5 ns limit in four segments and with the settings in use below in two segments (CI run of commit 9d72786, 1.003 mW). The settling bench does not. Its figure at tt moved with every setting:

| Settings | settle_ns at tt |
|---|---|
| gear, reltol 1e-3 (used) | 14.82 |
| gear, reltol 1e-4 | 16.03 |
| trap, reltol 1e-3 | 14.02 |
| trap, reltol 1e-4 | 14.95 |

Trapezoidal integration moves it by 0.8 ns, more than the 0.5 ns we allow a new setting, so the block benches keep gear. Note that the figure itself moves by 1.2 ns between reltol 1e-3 and 1e-4. It is far inside the 40 ns row at every corner, but its last nanosecond is not resolved.

## Stops

A run that stops with 'timestep too small' fails, because ngspice retries the kit's OSDI devices from the diverged iterate (Design failures, section Whole converter). The bench clock now carries a vertex every 0.25 ns from 1 to 3.5 ns after each edge, which makes the solver reach the delayed phase edges with short steps. Each reproduced stop was run again on the same deck:

| Deck | Settings | Plain clock | Clock with vertices |
|---|---|---|---|
| test loop, ss_cold, 0.3 us | gear, xtrtol 30, 0.5 ns | stopped at 253.7 ns | ran through, 1085 points, 4241 iterations |
| test loop, ss_cold, 1.45 us | gear, xtrtol 7, 0.5 ns | stopped at 1.403 us | ran through, 7036 points, 25443 iterations |
| test loop, tt, 3.25 us | trap, reltol 5e-4, 5 ns | stopped at 3.10 us | ran through, 13400 points, 51802 iterations |
| test loop, ss_cold, 2.7 us | trap, reltol 5e-4, 5 ns | stopped at 2.61 us | ran through, 11912 points, 49763 iterations |

A 0.1 ns step cap also cured the 1.45 us case, at 16515 points and 45998 iterations.

The 5 ns step limit brought a second kind of stop at ss_cold, 14 to 17 ns after an edge. One sine segment at ss_cold (12 cycles from zero charge, clock with vertices) gave:

| Settings | Result |
|---|---|
| trap, 5 ns, plain clock | stopped at 317 ns |
| trap, 5 ns | stopped at 467 ns |
| gear, xtrtol 3, 5 ns | stopped at 117 ns |
| gear, xtrtol 7, 5 ns | stopped at 714 ns |
| trap, 1 ns | ran through 1.2 us, 4871 points, 19822 iterations |

## Test loop

The test loop was measured at tt on a short record that ends 10 cycles after cal rises. The first deck starts from zero charge and waits three cycles before the request. The second starts from a set initial state of the bias and of both amplifiers' bias and common-mode nodes, and raises the request at the reset release, so cal rises on the third clock fall. Every run keeps the deck's earlier reltol 5e-4 unless noted.

| Deck | Settings | Time points | Rejected | Iterations |
|---|---|---|---|---|
| zero charge, request after three cycles (15.5 cycles) | previous | 10516 | 2365 | 37426 |
| set initial state, request at reset (12.5 cycles) | previous | 8359 | 1820 | 29770 |
| as above, stage-1 comparators idle in calibration | previous | 8359 | 1936 | 29330 |
| as above | trap, KLU, 5 ns limit | 4589 | 1285 | 19051 |
| as above, reltol 1e-3 | trap, KLU, 5 ns limit | 3178 | 765 | 15045 |

The set initial state saves three of 136 cycles. Idling the stage-1 comparators saves 1.5 % of the iterations and no time points, because their edges fall on the phase edges of the other blocks. Per cycle, the previous settings take 670 time points and 2350 iterations, and trapezoidal integration at reltol 1e-3 about 250 and 1200.

The full loop (130.5 cycles) then ran at each corner with the settings in use below, on commit fd92dda, three runs at once beside up to thirteen other ngspice runs on 8 cores:

| Corner | Time points | Iterations | CPU time |
|---|---|---|---|
| tt | 50025 | 182890 | 58 min |
| ss_cold | 50053 | 193220 | 61 min |
| ff_hot | 48308 | 175817 | 56 min |

That is about 1400 iterations and 27 CPU-s a cycle under load, for the 1365 devices of stages 1 and 2. The alternating feedback drives and the precharge clamps then added about 80 devices (1446 in the loop). The loop on commit c002782, with four to ten other runs on the machine, took:

| Corner | Time points | Iterations | Analysis time |
|---|---|---|---|
| tt | 52492 | 195863 | 74 min |
| ss_cold | 50775 | 201085 | 78 min |
| ff_hot | 49719 | 183660 | 66 min |

A loop run therefore needs about twice the 35 minutes of wall time allowed for it, and stays outside CI.

The clock vertices and the step limit were tried again on the test loop at tt, on a short deck of 7.2 cycles (0.72 us) with the DAC order mended (commit 8118acf without its feedback drives), and then the trapezoidal truncation tolerance on a deck of 10.5 cycles (1.05 us, commit 8118acf). Three to ten other runs shared the machine.

| Deck | Settings | Time points | Rejected | Iterations |
|---|---|---|---|---|
| 7.2 cycles | settings in use, vertices every 0.25 ns | 2850 | 378 | 10755 |
| 7.2 cycles | plain clock | 2301 | 431 | 10394 |
| 7.2 cycles | vertices every 0.5 ns | 2580 | 393 | 10103 |
| 10.5 cycles | settings in use | 4135 | 593 | 15624 |
| 10.5 cycles | xtrtol 7 | 3132 | 246 | 12089 |

The vertices cost at most 6 % of the iterations, so they stay. About 70 % of the accepted points of a loop cycle lie within 4 ns after its two edges, where the comparators regenerate and the phases and bootstraps switch, about 45 ps apart, and the rest are the 1 ns limit in the settled parts. xtrtol 7 cut the loop's iterations by 23 %, and the integrator state at the end of eight amplify phases agreed with the settings in use within 0.2 mV. The 64-sample sine at tt (commit 8118acf, `signoff sim` with xtrtol 7 in a copy of the configuration) then read 48.06 dB and 0.995 mW against 48.73 dB and 1.003 mW with the settings in use. SNDR moved by 0.67 dB, more than the 0.3 dB we allow, so xtrtol stays at 3. xtrtol acts only where XSPICE devices are present, so the settling bench does not see it.

## Cost of a cycle

The same 6.5-cycle deck at tt, with the settings in use below and the circuits of commit 9d72786, took 2614 time points, 10138 iterations and 209 s of analysis on an otherwise idle machine, or 32 CPU-s a cycle with the start from zero charge included. The previous settings and circuits took 309 s (47.5 CPU-s a cycle). In the CI run the sine segments cost 35 to 39 CPU-s a cycle. Both are still above the 20 CPU-s that would let the test loop fit its 35 minutes.

## Loop-gain bench

The loop-gain bench holds about 3400 MOS devices in 12275 equations, against 1540 equations for the replica it replaced, and its cost is almost all operating point. The first Newton iteration never converges, because the floating n-wells of the bootstrap PMOS start at zero under sources at vdd, so each operating point comes from gmin stepping. Source stepping converges for stage 1 or stage 3 alone in 120 to 210 iterations but fails for the whole bench. A sweep of 201 frequencies takes under 3 s, and reading the netlist about 26 s.

Each ac run repeats the operating point, so the bench makes two runs where the replica bench made five: the differential voltage injection with the common-mode injection and the gm read on a second ota1, then the differential current injection with the cancelled common-mode loop. The injections are sized so that the two runs agree with four separate runs to 0.0001 degree at tt.

| Corner | Iterations per operating point | Iterations | CPU time |
|---|---|---|---|
| tt | 1416 | 2832 | 155 s |
| ss_cold | 1414 | 2828 | 151 s |
| ff_hot | 1736 | 3472 | 186 s |

These are runs of commit 2225be4, each beside about twelve other ngspice processes on 8 cores. The replica bench took about 1325 iterations for each of its five operating points, and about 0.7 CPU-min a corner.

## Settings in use

- Every bench: gear, reltol 1e-3, KLU, `xtrtol=3`.
- Loop-gain bench: gmin stepping without a first Newton try, and no transient operating point, so a failed operating point fails the run.
- Whole-converter decks (sine, wake, deltasigma): trapezoidal integration, a 1 ns step limit and the clock with vertices. The wake deck keeps reltol 5e-4.
- A run that stops fails. The retry of a stopped sine segment with gear was dropped once no run with the clock vertices had stopped in the CI runs of commits 9d72786 and fbfa547 and about thirty sine segments, wake runs and test-loop runs beside them.
