# Stage-1 layout

The residue amplifier ota1 is drawn by one Magic Tcl script that places cells of the kit's Magic device generators at written coordinates and wires them. `make layout` runs Magic in batch mode and writes the GDS to build/layout. Nothing built is committed. The stage-1 array (mdac1) is not drawn yet.

![ota1 layout](ota1_layout.png)

## Floorplan

Devices sit in rows. Every source, drain and gate stripe runs a straight Metal2 stub to its net's Metal3 track below or above its row, and each net has one Metal4 riser that joins its tracks. Metal5 and TopMetal1 carry only the MIM capacitors. From top to bottom:

| Rows | Contents |
|---|---|
| compensation capacitors | Miller (xccp, xccn) and calibration (xckp, xckn) capacitors, p-side left |
| output current sources | xm7, xmds, xm8 |
| tail and bias PMOS | xmp0, xmbc, xmr1, xmt |
| input pair | xm1 and xm2 as four cells of four fingers in the order xm1 xm2 xm2 xm1, in their own n-well on the tail |
| second stage | cascodes, loads, second stage, nulling resistors, calibration switches and the bias NMOS, mirrored about the centre |
| analog switches | CMFB switches, clamps on signal nodes, output reset, one NMOS and one PMOS row |
| CMFB capacitors | each p/n pair symmetric about the centre, so that every pair shares its centroid |
| control logic | inverters and gates of the phases, bias clamps, NMOS and PMOS side by side |

Each row has its own taps under its lowest track, which carries vss for NMOS rows, vdd for PMOS rows and the tail for the input pair. The risers of p-side nets mirror those of their n-side twins about the centre line, with a supply or bias riser between two signal risers. The common-mode control ctrl runs on the centre line.

We fold wide devices into fingers of the same total width (for example xm5c, 20 um, as four fingers of 5 um). LVS merges the fingers, so cells/ota1.spice is unchanged. The LVS schematic is that file without its two wire estimates, which the drawn wires replace.

## Results

Made with the layout of commit bbe631e, on this machine, one thread each.

| Item | Value | Time |
|---|---|---|
| devices | 88 MOS (162 fingers), 12 MIM, 2 rppd | |
| size | 59.7 x 142.8 um, 8522 um2 | |
| make layout | | 3 s |
| DRC, kit KLayout decks (`signoff run signoff/stage1.toml --only drc`) | 0 errors | 16 to 24 s |
| LVS, Magic and netgen (`--only lvs`) | match, 115 devices and 47 nets after merging | 2 to 5 s |
| extraction (`signoff extract`) | 621 capacitors | 4 s |

The loop-gain bench was run by `signoff sim ... stb` at each corner, once with the schematic of ota1 and once with its extracted layout (a local copy of the converter's configuration with ota1's layout key). Both columns come from the same commit. The rest of the bench is schematic.

| Figure | Limit | tt schematic | tt extracted | ss_cold schematic | ss_cold extracted | ff_hot schematic | ff_hot extracted |
|---|---|---|---|---|---|---|---|
| stb.pm1_deg | >= 60 deg | 67.8 | 63.2 | 71.1 | 67.2 | 66.0 | 61.1 |
| stb.pm1_cm_deg | >= 45 deg | 80.7 | 74.4 | 75.5 | 54.1 | 86.3 | 82.5 |
| stb.pm1_cal_deg | >= 60 deg | 71.4 | 67.0 | 73.8 | 56.6 | 66.6 | 61.8 |

The extracted layout misses the calibration-mode margin at ss_cold and leaves about 1 degree at ff_hot. The wiring adds 36 to 38 fF to o1p and o1n, 52 to 57 fF to outp and outn, and 47 fF to ctrl. In scratch runs at ss_cold, not kept in the project:

- grounded capacitors of the extracted sizes on every signal node of the schematic cost 8.7 degrees of the calibration-mode margin, about half of the loss;
- the extracted netlist with every coupling capacitor moved to ground kept 55.1 degrees in calibration mode, so that loss does not come from coupling;
- the same netlist gave 93.3 degrees of common-mode margin, so the common-mode loss comes from the coupling of ctrl and the outputs.

Neither cause is mended yet (Design failures, section Layout).

## Kit notes

- Magic writes no EXTBlock for rppd. The script adds it as a MASKHINTS_EXTBLOCK property of the resistor cell, 0.18 um around the poly (Rppd.d). Magic reads that property in the current units, microns here, not in internal units.
- Separate gate pads of adjacent fingers at l = 0.2 um are closer than M1.b, so every multi-finger device has its gates joined by the generator (conn_gates), and the input pair is split into cells rather than drawn as one interdigitated device.
- IHP's MIM top plate is reached only through TopVia1, so every capacitor brings its top plate out on a 1.64 um TopMetal1 strap to a Metal5 island beside its bottom plate.
