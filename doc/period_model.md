# Ring period model

The ring's period at vmid is written as a fixed part, a part that grows with the wiring on the stage nodes, and the switched period of each tier that a code turns on:

T = T0 + k·ΣC + Σ (ΔT_tier + κ_tier·ΣC), summed over the tiers that the code switches in

ΣC is the capacitance on s1, s2 and s3 summed (each net's capacitors, couplings included, for an extraction, and the lumped capacitors to vss for the schematic). The tiers are the two MIM bits, the six mid bits and the fine array. The fine array's ΔT is that of all 255 codes and is taken in proportion to the code, so fine code 127 adds 127/255 of it. κ_tier is the tier's own slope with the wiring, so the k of a code is k plus the slopes of the tiers that it turns on. `khatune/period.py` holds the model, its least-squares fit and the rules that the range is judged by below.

## Fit runs

`benches/period.py` runs the ring with its own bias block, vctrl at vmid through 1 kΩ, the first stages of the divider and output buffer, the core's wires between blocks and every code line driven through a kit buffer, as the ring bench does. One ngspice process a corner steps through 18 codes in one transient: fine codes 0 and 255 at mid 0, the mid codes 0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32 and 63 at MIM 0 and fine 127, then MIM 1 and 3 at mid 63 and MIM 3 and 2 at mid 0. Each code is counted over whole pairs of periods after the ring bench's settling, with the bias nodes' slow pull left below 1e-3 of the period. The same transient is repeated for each lumped wire load with `alterparam` and `reset`. Every run's fit holds each tier at least once on its own, so the fit is over-determined, and its residual is given below.

The schematic runs add 0, 200 and 400 fF to each of s1, s2 and s3 (ΣC of 0, 600 and 1200 fF). The extracted runs take the drawn ring at its corner's capacitance, the merged netlists build/extracted/CORNER/ring.spice that `make ring-layout` makes (the nominal style at tt, Magic's `ngspice(hrhc)` at ss and `ngspice(lrlc)` at ff), and add 0 and 100 fF to each node. The runs below were made while the bench still extracted ss and ff itself in the same two styles, capacitance only, with its nodes named after the nominal extraction; its stage-node wiring equals that of `make ring-layout` (352.3, 155.1 and 152.2 fF at ss).

`make period-fit CORNER=C` runs both sources at one corner into build/run and prints the fit (`python3 -m khatune.period FILE...`). The figures below come from `python3 benches/period.py --corner C [--source extracted] --out build/period/runs/C-SOURCE` with benches/period.py of commit c0dd167. The tt schematic and the tt and ss extractions ran on an earlier state of the script with shorter count windows and without the supply current, and neither changes the circuit or the codes. The tt schematic's last load left only one pair of periods in its first window, and its periods were read again from its waveforms with the one-pair count of c0dd167.

| Run | Netlist | s1 (fF) | s2 (fF) | s3 (fF) | ΣC (fF) | CPU (s) |
|---|---|---|---|---|---|---|
| tt, schematic | circuits/ring.spice | lumped | lumped | lumped | 0, 600, 1200 | about 700 |
| ss, schematic | circuits/ring.spice | lumped | lumped | lumped | 0, 600, 1200 | 548 |
| ff, schematic | circuits/ring.spice | lumped | lumped | lumped | 0, 600, 1200 | 831 |
| tt, extracted | nominal | 243.4 | 106.4 | 104.3 | 454.1 | 423 |
| ss, extracted | Magic ngspice(hrhc) | 352.3 | 155.0 | 152.2 | 659.5 | 395 |
| ff, extracted | Magic ngspice(lrlc) | 198.2 | 87.7 | 85.8 | 371.7 | 567 |

Each extracted run adds 300 fF to its own ΣC for its second load.

## Fitted model

All figures in this section are model fits to the runs above. The tiers are given at ΣC = 0 for the schematic and at the corner's own wiring for the extraction, with their slopes κ beside them.

| Term | tt, schematic | ss, schematic | ff, schematic | tt, extracted | ss, extracted | ff, extracted |
|---|---|---|---|---|---|---|
| T0 (ps) | 485.8 | 625.3 | 359.6 | 423.7 | 494.9 | 321.0 |
| k (ps/fF) | 0.546 | 0.693 | 0.424 | 0.535 | 0.680 | 0.414 |
| k of the fastest code (ps/fF) | 0.590 | 0.746 | 0.460 | 0.578 | 0.731 | 0.453 |
| k of the slowest code (ps/fF) | 0.545 | 0.691 | 0.423 | 0.521 | 0.662 | 0.404 |
| MIM bit 0 (ps) | 172.8 | 251.4 | 117.7 | 161.9 | 243.6 | 108.5 |
| MIM bit 1 (ps) | 368.6 | 522.5 | 254.0 | 346.9 | 511.8 | 234.3 |
| mid bits 0 to 5 (ps) | 6.75, 12.79, 24.70, 49.27, 98.58, 197.19 | 9.07, 16.29, 30.59, 60.99, 122.83, 247.48 | 5.01, 9.78, 19.29, 38.51, 77.10, 153.77 | 5.05, 12.06, 23.35, 46.43, 92.87, 184.85 | 7.08, 15.43, 29.10, 58.28, 116.79, 233.18 | 4.06, 9.34, 18.21, 36.23, 72.35, 143.91 |
| fine array, 255 codes (ps) | 139.4 | 178.1 | 88.4 | 149.4 | 192.1 | 99.1 |
| κ of MIM bits 0 and 1 (ps/fF) | −0.011, −0.017 | −0.017, −0.021 | −0.009, −0.015 | −0.011, −0.023 | −0.018, −0.028 | −0.009, −0.019 |
| κ of mid bit 5 (ps/fF) | −0.011 | −0.011 | −0.009 | −0.015 | −0.014 | −0.013 |
| κ of the fine array (ps/fF) | +0.086 | +0.108 | +0.070 | +0.084 | +0.101 | +0.073 |
| residual, rms and worst (ps) | 6.7, 14.7 | 8.3, 17.6 | 5.6, 12.3 | 2.6, 6.3 | 2.5, 6.5 | 2.3, 5.3 |

The fine array is not linear in its code: codes 0 to 127 switch 103.9 ps and codes 127 to 255 switch 88.3 ps on the ss extraction (75.6 and 58.8 ps on the tt schematic with no wiring), so the linear fine term sits between the two halves and the reach from mid code is larger towards code 0 than towards code 255. The banks' switched periods shrink slightly as the wiring grows, while the fine array's grows by about 0.1 ps/fF, so a lighter stage node also gives a smaller fine step. The schematic's residual comes mostly from the bend of T with ΣC, whose slope falls by about 8 % from the first to the second 600 fF. With the same ΣC lumped to vss, the schematic runs 10 to 14 % slower than the extraction at the fastest code and 7 % slower at the slowest (model at tt and ss), since its devices carry the schematic's own junction estimates, larger than the drawn ones, and part of the extraction's wiring couples to nodes that move with the stage node.

The k above is the period's slope with capacitance to vss added on the stage nodes. Between two extractions of the same layout at different styles every capacitor changes, couplings included, and the period moves less for each fF of ΣC.

## Range at each corner

| Corner | Source | ΣC (fF) | Fastest code | Slowest code | Ratio | Mid steps |
|---|---|---|---|---|---|---|
| tt | extracted | 454.1 | 1.3496 GHz | 0.6194 GHz | 2.179 | 5.05 to 7.02 ps, spread 0.21 |
| ss | extracted | 659.5 | 0.9621 GHz | 0.4435 GHz | 2.169 | 6.50 to 8.35 ps, spread 0.14 |
| ff | extracted | 371.7 | 1.9069 GHz | 0.8686 GHz | 2.195 | 3.73 to 5.28 ps, spread 0.17 |
| tt | schematic | 0 | 1.8011 GHz | 0.6730 GHz | 2.676 | |
| ss | schematic | 0 | 1.4005 GHz | 0.5063 GHz | 2.766 | |
| ff | schematic | 0 | 2.4776 GHz | 0.9269 GHz | 2.673 | |

The fastest code is MIM 0, mid 0 and the slowest MIM 3, mid 63, both at fine 127 and vmid (model at each run's own ΣC). The mid steps follow from the fitted bits, so they show how far the bits are from binary weights, not the scatter of single codes. Measured directly, the steps at the carries of the ss extraction run from 5.87 ps (mid 2 to 3) to 8.65 ps (7 to 8) about a mean of 7.28 ps.

## What the range needs

The fastest code at ss must run at 1.26 GHz or more (793.7 ps) and the slowest at ff at 0.86 GHz or less (1162.8 ps), both on the corner's extraction. Today's extraction gives 1039.4 and 1151.3 ps (model, ss and ff extracted). The ss top needs 245.7 ps less fixed period. At the fastest code's k of 0.731 ps/fF that is 336 fF of the ss extraction's 659.5 fF, or a stage about 1.45 times stronger if half of T0 shrank with it. The ff bottom sits only 11.5 ps inside its target. From ss to ff the fastest code's period falls by a factor of 1.98 and the switched period by 1.94, so with the ss top met the slowest code at ff needs about 762 ps of switched period against 627 ps today, and the ratio at ff must grow from 2.20 to about 2.90 (khatune.period's needed_ratio).

The mid step that the band search can use bounds that ratio. Half the largest step, one count (0.2 %) and 0.1 % must stay within 0.7 of vctrl's reach r, so the largest step is at most 2·(0.7·r − 0.3 %) of the period. At ss on band 0's fastest code the reach is 1.10 % (the smaller of −1.24 % at vmid − 0.45 V and +1.10 % at vmid + 0.45 V, schematic with the ss extraction's 659.5 fF lumped on the stage nodes, `python3 benches/period.py --corner ss --wire 219.8 --reach --out build/period/runs/a0-ss` at commit c0dd167). That allows a largest step of 0.94 % of the period, 7.5 ps at the ss top. Four bands of 63 even steps, with each MIM step at most half the mid bank's range plus the reach, then reach a ratio of at most 2.51, and 2.27 with steps spread by 0.2 about their mean (khatune.period's largest_ratio). A ratio of 2.90 needs a reach of about 1.27 % at ss on band 0, about 1.16 times today's control gain, with perfectly even steps. A smaller spread of the fixed period between ss and ff would lower the 2.90, but no choice of sizes in the ring moves it much, since both the stage's drive and its load follow the process.

Evening the mid bank, lighter off-state units and a stronger stage move the ss top, but within the bound above they can't open the ratio. The sizing tries in the design failures (Drawn ring, sizing from the period model) show it on the schematic: a 1.15 times stronger stage with lighter wiring brings the ss top to about 1.25 GHz with a ratio near 2.3, larger banks open the ratio only by breaking the search's residual, and the ratio of about 2.8 with the residual held came only with the control reach raised to 1.29 % at ss on band 0. Each unit's off-state load grows with its size, so a larger mid unit costs fixed period as well as giving switched period, which the model's scaling of the tiers does not hold.

The extraction's mid bits differ from binary weights by a few percent: at ss, bit 0 switches 7.08 ps against a mean of 7.29 ps a unit, and bit 1 7.72 ps a unit (model, ss extracted). A unit capacitance 3 % larger on bit 0 and 6 % smaller on bit 1, or the same change in the wiring of their blocks, evens the bank's steps in the model. The schematic's bits are even within 4 % at every carry (run a0-ss).
