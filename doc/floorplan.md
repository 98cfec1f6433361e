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

The length of each net is the unit pitch times the number of units it passes, plus the runs between rows (20 µm between stage rows, 10 µm between fine rows). A stage node also runs to the next stage's input, 20 µm for s1 and s2 and 40 µm for s3, which returns to stage 1. For example, s1 passes its stage (20 µm), three MIM units (25.95 µm), 63 mid units (88.2 µm) and 258 fine units (361.2 µm), crosses the three fine rows (30 µm) and runs 20 µm to stage 2, which gives 545 µm. The bias lines pass the three stages and cross the stage rows to the mirrors. The loads are written as plain capacitors in the ring's schematic and are removed once the ring is drawn and extracted.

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
