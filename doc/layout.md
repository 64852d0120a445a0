# Stage-1 layout

The residue amplifier ota1 is drawn by one Magic Tcl script that places cells of the kit's Magic device generators at written coordinates and wires them. `make layout` runs Magic in batch mode and writes the GDS to build/layout. Nothing built is committed. The stage-1 array (mdac1) is not drawn yet.

![ota1 layout](ota1_layout.png)

## Floorplan

Devices sit in rows. Every source, drain and gate stripe runs a straight Metal2 stub to its net's Metal3 track below or above its row, and each net has one Metal4 riser that joins its tracks. Metal5 and TopMetal1 carry only the MIM capacitors. From top to bottom:

| Rows | Contents |
|---|---|
| compensation capacitors | Miller (xccp, xccn) and calibration (xckp, xckn) capacitors, p-side left |
| output current sources | xm7, xmds, xm8 |
| tail and bias PMOS | xmp0, xmbc, xmt, and xmr1 as two fingers of the tail |
| input pair | xm1 and xm2 as four cells of four fingers in the order xm1 xm2 xm2 xm1, in their own n-well on the tail |
| second stage | cascodes, loads, second stage, nulling resistors, calibration switches and the bias NMOS, mirrored about the centre |
| analog switches | CMFB switches, clamps on signal nodes, output reset, one NMOS and one PMOS row |
| control logic | inverters and gates of the phases, bias clamps, NMOS and PMOS side by side |
| CMFB capacitors | each p/n pair mirrored about the centre, so that every pair shares its centroid; tracks above the capacitors |

Each row has its own taps under its lowest track, which carries vss for NMOS rows, vdd for PMOS rows and the tail for the input pair. The risers of p-side nets mirror those of their n-side twins about the centre line, with a supply or bias riser between two signal risers. The common-mode control ctrl runs on the centre line.

Both common-mode loops keep their level as charge on floating nodes: g1 with the refresh plates e1p and e1n, and ctrl with the refresh plates bp and bn. Charge coupled onto such a node from a neighbour whose level differs between the refresh and the sensing phase stays there as an offset of the output common mode, so these nets follow three rules:

- their risers neighbour only each other and supply or bias risers, and bp and bn keep a whole slot from ctrl;
- the clocks take the outer slots;
- the CMFB capacitors lie under the logic rows, where no clock riser runs, with their tracks between the capacitors and the logic, and each floating node takes the top plate, whose short stub meets its track first.

We fold wide devices into fingers of the same total width (for example xm5c, 20 um, as four fingers of 5 um). LVS merges the fingers. The loads xm3 and xm4 and the second-stage devices xm5 and xm6 are written in cells/ota1.spice with their drawn fingers (m=2), because the load replica xmd1 must follow their narrow-width behaviour, which the kit's model gives per finger. The LVS schematic is that file without its two wire estimates, which the drawn wires replace.

## Results

Made with the layout of commit 7e279e7, on this machine, one thread each.

| Item | Value | Time |
|---|---|---|
| devices | 88 MOS (150 fingers), 12 MIM, 2 rppd | |
| size | 59.7 x 147.0 um, 8773 um2 | |
| make layout | | 2 s |
| DRC, kit KLayout decks (`signoff run signoff/stage1.toml --only drc`) | 0 errors | 6 to 14 s |
| LVS, Magic and netgen (`--only lvs`) | match, 102 devices and 13 ports after merging | 1 to 2 s |
| extraction (`signoff extract`) | 643 capacitors, 650 fF of wiring | 1 to 2 s |

The wiring adds 36 to 37 fF to o1p and o1n, 49 to 53 fF to outp and outn, 43 fF to ctrl, 39 fF to g1, and 16 to 19 fF to each refresh plate that joins a floating node (e1p, e1n, bp, bn).

The loop-gain and settling benches were run by `signoff sim` at each corner, once on the converter's configuration (schematic of ota1) and once on a local copy of it with ota1's layout key (extracted ota1, the rest schematic), both on the circuits of commit 7e279e7.

| Figure | Limit | tt schematic | tt extracted | ss_cold schematic | ss_cold extracted | ff_hot schematic | ff_hot extracted |
|---|---|---|---|---|---|---|---|
| stb.pm1_deg | >= 60 deg | 65.2 | 62.9 | 68.1 | 66.4 | 64.0 | 61.5 |
| stb.pm1_cm_deg | >= 45 deg | 95.2 | 90.5 | 89.2 | 77.9 | 97.2 | 91.8 |
| stb.pm1_cal_deg | >= 60 deg | 66.5 | 63.6 | 68.1 | 61.6 | 62.4 | 59.5 |
| settle.settle_ns | <= 40 ns | 15.0 | 15.5 | 19.1 | 24.1 | 11.0 | 14.3 |

The drawn ota1 (the layout of commit 7e279e7, unchanged since) misses the calibration-mode margin at ff_hot in each state of the loop. The loop-gain bench reads pm1_cal in the integration phase, with the S halves on the summing node and the loop DAC at zero, where it gives 59.5 degrees. After p2e falls (S halves off, drive A alone) and in the hold phase of calibration (p1 with cal high, drive B alone) the feedback factor is larger and the margin lower, under 60 degrees at ff_hot with the schematic of ota1 as well. No bench reads those two states yet (listed as open). The drawn ota1 is therefore not used by the converter's own configuration, and the converter with it is judged by signoff/adc_drawn.toml.

## Kit notes

- Magic writes no EXTBlock for rppd. The script adds it as a MASKHINTS_EXTBLOCK property of the resistor cell, 0.18 um around the poly (Rppd.d). Magic reads that property in the current units, microns here, not in internal units.
- Separate gate pads of adjacent fingers at l = 0.2 um are closer than M1.b, so every multi-finger device has its gates joined by the generator (conn_gates), and the input pair is split into cells rather than drawn as one interdigitated device.
- IHP's MIM top plate is reached only through TopVia1, so every capacitor brings its top plate out on a 1.64 um TopMetal1 strap to a Metal5 island beside its bottom plate.
