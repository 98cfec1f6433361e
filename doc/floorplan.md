# Ring oscillator floorplan

The ring is placed as three stage rows and one fine array. Each stage row holds its inverter with the starve devices, its three MIM units and its 63 mid units, in that order along the row. The fine array sits beside stage row 1, because every fine unit and dither cell loads stage node s1. The line drivers of the fine and dither lines, with their dummy switch pairs, sit at the end of the array nearest the pins, and the bias mirrors and control-voltage pair sit at the end of the stage rows.

The units of each mid and fine bit are spread along their bank rather than grouped, so the bits match at the carries. Every code line of a bank therefore runs the whole length of that bank.

## Unit cells

| Cell | Devices | Pitch along its lines (µm) | Count | Rows |
|---|---|---|---|---|
| ring_stage | inverter and starve pair | 20 | 1 a stage | 3 stage rows, 20 µm apart |
| ring_mim_unit | 7.4 µm MIM, switch, hold resistor | 8.65 | 3 a stage | in the stage rows |
| ring_mid_unit | lvt nmos capacitor, switch, pull-up | 1.4 | 63 a stage | in the stage rows |
| ring_fine_unit | lvt nmos capacitor, mim1 extension, switches, pull-ups | 1.4 | 255 array units and 3 dither cells | 3 rows of 86, 10 µm apart |
| ring_line_driver | two inverters | 6 | 11 | at the array end |

The three dither cells take unit positions inside the array, one in each fine row, so they see the same stage wiring and neighbours as the array's own units.

## Wire capacitance

The capacitance per µm is taken from the nominal parasitic section of the kit's magic technology file (`sky130A.tech`, extract style ngspice) for a minimum-width wire: the area figure times the width, the perimeter figure for both edges, and the sidewall figure once for a neighbour on each side.

| Metal | Width (µm) | Area (aF/µm²) | Perimeter (aF/µm) | Sidewall (aF/µm) | Load (fF/µm) |
|---|---|---|---|---|---|
| metal1 | 0.14 | 25.78 | 40.57 | 44 | 0.173 |
| metal2 | 0.14 | 17.5 | 37.76 | 50 | 0.178 |

Stage nodes, bias lines and pins run on metal2 above the unit straps. Code, fine and dither lines run on metal1 along the unit gates.

## Net loads

The length of each net is the unit pitch times the number of units it passes, plus the runs between rows (20 µm between stage rows, 10 µm between fine rows). A stage node also runs to the next stage's input, 20 µm for s1 and s2 and 40 µm for s3, which returns to stage 1. For example, s1 passes its stage (20 µm), three MIM units (25.95 µm), 63 mid units (88.2 µm) and 258 fine units (361.2 µm), crosses the three fine rows (30 µm) and runs 20 µm to stage 2, which gives 545 µm. The bias lines pass the three stages and cross the stage rows to the mirrors. The loads were written as plain capacitors in the ring's schematic until the ring was drawn. They are now left out of the schematic, and the ring's extraction gives its own wiring, so the table below stays only as the record of the estimate.

| Net | Metal | Length (µm) | Load (fF) |
|---|---|---|---|
| s1 | metal2 | 545 | 97.0 |
| s2 | metal2 | 154 | 27.4 |
| s3 | metal2 | 174 | 31.0 |
| nbias, pbias | metal2 | 110 | 19.6 each |
| vctrl, iring, osc | metal2 | 10 | 1.8 each |
| mim1 | metal1 | 483 | 83.6 |
| mim0 | metal1 | 66 | 11.4 |
| mid5 to mid0 | metal1 | 305 | 52.7 each |
| lf7 to lf0, ld2 to ld0 | metal1 | 391 | 67.7 each |
| fine7 to fine0, dith2 to dith0 | metal1 | 10 | 1.7 each |

Wiring inside a unit cell (a few µm of local interconnect) is left to the extraction.

## Drawn layout

The ring is drawn by `layout/ring.py` as one flat cell of 266.2 by 81.8 µm (21,763 µm²), using metal1 to metal4 and the MIM layers, and `make ring-layout` builds it, extracts it and merges its devices. `make ring-plot` redraws the picture below.

![Drawn ring](ring_layout.png)

The fine bank is one row of 258 columns along the bottom of the cell, 200.7 µm long, with the line drivers and their dummy pairs in a column at its right end. The three stage rows sit above the left part of the fine bank, 22 µm apart. Each holds its stage on the left and its mid bank to the right, with the three MIM units and their hold resistors above the mid bank. The bias block sits above the fine bank to the right of the stage rows, and the output buffer sits above stage row 3.

Every mid and fine unit is a column 0.69 µm wide: an n stripe with the switch, the capacitor and (fine) the pass device and extension, and a p stripe with the pull-ups. The gate bars of the stage node and of mim1 run the whole bank, and the code line bars run the length of one block. Each bit above bit 0 is split into two blocks of 2^(k-1) columns placed symmetrically about the bank's centre, with bit 0 and the dither cells (fine bank order ld2, ld1, lf0, ld0) at the centre. A block's columns share their bottom and extension nodes on local interconnect, and a gap of 1.45 µm at the left of every block holds the contacts of its code line and of the stage node. The schematic writes each half as its own instance, so the simulated ring has the same devices.

| Item | Table above | Drawn |
|---|---|---|
| Mid and fine unit pitch | 1.4 µm | 0.69 µm, plus a 1.45 µm gap for each block |
| Fine array | 3 rows of 86 | 1 row of 258, 200.7 µm |
| MIM units | in the stage row, 8.65 µm pitch | above the mid bank, 18.4 µm pitch |
| Stage | 20 µm | 41 µm, rows 22 µm apart |
| Code and fine lines | metal1 | metal2 tracks above the units, metal3 between rows |
| Stage nodes | metal2 | metal2 tracks, metal3 between rows, MIM top plates on metal4 |

Devices that only need an area are drawn as few wide fingers, and LVS compares their total width: the starve pmos as 28 fingers of 10.25 µm and the starve nmos as 20 fingers of 10.25 µm, the inverter pmos as 8 fingers of 9 µm and nmos as 2 of 7.65 µm, the dummy pairs as fingers of at most 6 µm (9 fingers of 5.925 µm for 127 pairs), and each MIM switch as 2 fingers of 4 µm. The resistors are drawn as straight segments joined on local interconnect, 6.25 µm long for the MIM holds and 4.9 to 17.8 µm long in the bias block.

The bias block draws each transistor as one stack of fingers of its schematic unit: 8 fingers for pmirror, pdiode2, ndiode and nmirror, and 4 fingers of 10 µm for vsteer and vfollow, each of which keeps its own well on its source. The mirror devices sit side by side in the same orientation, as do vsteer and vfollow. Each of rdegen, rrefs and rfol is drawn as four parallel strings, each with the schematic's length in 8, 4 and 2 segments, and the strings of one resistor abut at the segment pitch. The resistor heads rise to a lower set of metal2 lanes and the transistors drop to an upper set, so the two never share a metal1 column. Nets on both sets are joined over the middle of rtop.

Magic's extraction of this layout holds 2,723 devices (1,164 nfet, 453 lvt nfet, 836 pfet, 109 lvt pfet, 152 resistor segments and 9 MIM capacitors) and 2,191 capacitors with 2,642 fF in total, against 326 device lines in the flattened schematic. `layout/merge.py` merges identical devices on identical nets into 464 lines. The extracted load of s1 is 243 fF, of s2 106 fF and of s3 104 fF (each net's capacitors summed, couplings included), against 97, 27 and 31 fF in the estimate above.

signoff extracts the wiring once, at nominal capacitance, and a corner's `cap` setting reaches only the kit's capacitor models. `make ring-layout` therefore extracts the ring three times. The nominal extraction from `signoff extract` serves tt, and `layout/extract.py` runs Magic on signoff's flattened cell with the kit's high style `ngspice(hrhc)` for ss and its low style `ngspice(lrlc)` for ff, with signoff's extraction commands, capacitance only. It takes signoff's net names from the nominal extraction device by device and fails unless the devices are identical. Each netlist is merged into build/extracted/CORNER/ring.spice, and every bench that holds the ring simulates its own corner's netlist. The three netlists hold the same 464 device lines, and the stage nodes carry the wiring below (`make ring-layout` at commit a69593d, extracted).

| Node | ff, low style (fF) | tt, nominal (fF) | ss, high style (fF) |
|---|---|---|---|
| s1 | 198.2 | 243.4 | 352.3 |
| s2 | 87.7 | 106.4 | 155.0 |
| s3 | 85.8 | 104.3 | 152.2 |
| Sum | 371.7 | 454.1 | 659.5 |

The ring bench prints the same three figures (`wire_s1_ff`, `wire_s2_ff`, `wire_s3_ff`) from the netlist that it simulates at its corner, and read them back from the ss and ff netlists (`signoff sim signoff/khatune.toml ring --corner ss` and `--corner ff` at commit 57f94af, extracted). On its ss extraction the fastest code at ss runs at 0.959 GHz at vmid, against 1.052 GHz on the nominal extraction (CI e306c9d), and on its ff extraction the slowest code at ff runs at 0.873 GHz, against 0.850 GHz.

The ring_top deck (`benches/ring_top.sp`) runs the drawn ring alone at its fastest code, with vctrl at vmid + 0.45 V through 1 kΩ, 20 µA drawn from iring by a copy of the bias block's sink mirror, and osc loaded by a kit inv_2 for the divider, an inv_1 for the output buffer and 10 fF. On Magic's extraction it gave 1.535, 1.242 and 1.957 GHz at tt, ss and ff (`signoff run signoff/ring.toml` at commit b7bdfb6, with the bias block at its present sizes), against 1.2 GHz. The same deck gave 2.124 GHz on the schematic at tt (`signoff sim signoff/ring.toml ring_top --corner tt --schematic` at the same commit), which no longer holds the estimated wire loads, so the drawn ring runs at 0.72 of its bare schematic. With the earlier bias block (commit dc54855), the merged netlist gave 1.537 GHz at tt, equal to Magic's extraction within 1e-5, in 17 s of CPU against 304 s for Magic's extraction and 31 s for the schematic (40 ns at a 10 ps step, one ngspice process each). ring_top has not been run on the merged netlist of the present layout.
