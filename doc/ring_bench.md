# Ring oscillator bench

The ring bench (`benches/ring.py`) runs the ring with its own bias block at one corner, loaded by the first stages of the divider and the output buffer and by the core's wires between blocks. Every code line is driven from a stepped source through a sky130_fd_sc_hd__buf_1, and the control voltage through 1 kΩ. Only v(osc) is kept. Each run counts whole pairs of periods, since the divider's first cell loads the ring differently on alternate cycles, from the first edge of either sign in its window.

## Runs

The bench runs in three stages, each as separate ngspice processes, at most `KHATUNE_RING_JOBS` at once (the machine's core count by default).

| Stage | Processes | Transients |
|---|---|---|
| End codes | one a MIM band | mid 0 and mid 63 at vmid, from a 12 ns start, each counted over its last pair of periods |
| Sweeps | one a MIM band | at vmid: the side codes 0, 16, 32, 48 and 63, then every mid code from 63 down; at vmid − 0.45 V and vmid + 0.45 V: the side codes alone, each from its own operating point |
| Fine codes and drift | one a band in use | at the corner's temperature: the band's codes in use at fine mid, then the reach codes 2 and 252 at both, and at the faster one on the fastest and slowest bands in use the fine palindromes; at each other temperature of −40, 27 and 125 °C: the codes in use alone |
| Supply, beside the fine codes | one | the fastest code and the code nearest 1.0 GHz at vmid and fine mid, each with the ring's own vdd 50 mV below and above the corner's, from a 12 ns start, counted over 8 periods |

The bench runs no control deck. The control path's time constant comes from the model bench, whose control deck holds the same band and mid code (the band search's choice for 1.0 GHz) and steps vctrl in the same way, and which needs it for its own fit.

The end codes give each band's time step (45 steps a period of its fastest code) and the expected period of every mid code, taken straight between mid 0 and mid 63, which held every code within 0.8 % at tt, ss and ff. Each count window holds one pair of periods (two in the fine palindromes) of the expected period, with 4 % to spare and 3 % more at the ends of the control range.

The ends of the control range are measured as ratios to the same side codes at vmid in the sweep's first transient, which has the same schedule, so the ring's slow settling after its start and after each jump between side codes drops out. The ratios are joined between the side codes by a monotone cubic and applied to every code's vmid frequency.

The supply runs hold the ring current at 20 µA from a copy of the bias block's sink mirror fed by a fixed reference, as ring_top does, and vctrl at vmid through 1 kΩ, while the ring's own vdd moves. The divider, the output buffer and the code drivers stay on the corner's supply. Both supplies start alike from their operating points, so their ratio settles within 1e-3 after 12 ns. The deck of commit a69593d, run once outside the bench at tt on the drawn ring's extraction with every code off (fine code 0), gave 1.4530 GHz at 1.75 V and 1.5812 GHz at 1.85 V, 84.5 %/V, in 86 s of CPU for four runs.

The fine palindromes are 0 1 2 3 4 3 2 1 0, each carry pair c − 1, c, c − 1 for c = 8, 16, 32 and 64, 128 with the dither cells stepped up to three and back down between its two visits to 127, and 252 253 252. Every entry of a palindrome has its mean time at the palindrome's middle, so a ring that drifts steadily through it gives its steps unchanged. The codes in use are those nearest 0.9 and 1.2 GHz, or the band's ends, at vmid.

## Settling

| Change | Wait |
|---|---|
| run start from the operating point | 35 ns in the sweeps, 30 ns in the fine runs, 12 ns in the end codes |
| mid code, units switched on (1, 2 to 3, 4 to 7, 8 to 15, 16 to 31, 32 to 63) | 1.4, 1.6, 2.0, 2.8, 3.5 and 5.0 ns |
| mid code, units switched off, same groups | 1.0, 1.2, 1.4, 1.6, 1.8 and 2.0 ns |
| jump between side codes | 5 ns at least |
| fine code | 3 periods |
| step in frequency by a share s before a palindrome | 9 ns × ln(0.015 s / 1e-4) more |

A unit that turns on must pull its bottom down from vdd through its switch while the kit buffer drives a heavily loaded line, so units that turn on settle slowest. A large step in frequency moves the bias nodes, which pull the ring back by about 1.5 % of the step with a time constant near 9 ns. The same time constant follows a step of the control voltage: 20 ns after a step of 0.45 V the ring was still 6 % of the step short (band 0, mid 32, tt, schematic, ngspice deck run from the bench's own netlist).

## Figures

| Figure | Meaning |
|---|---|
| wire_s1_ff, wire_s2_ff, wire_s3_ff | wiring on the stage nodes, every capacitor of the ring's netlist on the node summed, read from the netlist that the bench includes; left out, with a note, when the ring is its schematic, which holds no capacitor |
| f_low_ghz, f_high_ghz | slowest and fastest mid code of all bands at vmid |
| overlap_min_pct | least overlap of neighbouring mid codes' ranges over vmid ± 0.45 V, in % of their step, over every pair in every band |
| cover_gap_pct | widest part of 0.9 to 1.2 GHz that no code of any band reaches over vmid ± 0.45 V, in % of the frequency at its centre |
| retry_gap_pct | widest part of the span between two neighbouring bands' centres (mid 32 at vmid), inside 0.9 to 1.2 GHz, that is not reached by both bands, in % of the frequency at its centre |
| bandN_top_ghz, bandN_bottom_ghz, bandN_kvco_pct_per_v | each band's range at vmid and median gain |
| fine_step_mhz | largest step at codes 1 and 253, their neighbours and the binary carries, fastest and slowest bands in use |
| carry_error_lsb_max, dither_match_pct | largest carry error in mean period steps, largest dither cell error against one mean step |
| fine_reach_min_pct, drift_pct, fine_reach_over_drift | fine reach from mid code, drift over −40 to 125 °C from the quadratic through three runs, and their least ratio over the codes in use |
| segment_settle_ppm_max | largest difference between the halves of a palindrome's count |
| acquire_ratio, acquire_step_max_pct, acquire_reach_pct, acquire_band | over each band in use, its codes inside 0.9 to 1.2 GHz and one either side: (half the largest step between neighbouring mid codes + one band-search count of 0.2 % + 0.1 %) over the least reach of vmid ± 0.45 V toward the nearer end, every term in % of the frequency; the band with the largest ratio, which the plan wants at most 0.7 |
| supply_fast_pct_per_v, supply_1ghz_pct_per_v | df/f per volt of the ring's own vdd at the fastest code and at the code nearest 1.0 GHz, with the ring current and vctrl held |
| supply_fast_low_ghz, supply_fast_high_ghz, supply_1ghz_low_ghz, supply_1ghz_high_ghz, supply_fast_band, supply_fast_mid, supply_1ghz_band, supply_1ghz_mid | the supply runs' frequencies and codes |
| bench_cpu_s, bench_wall_s | CPU of the bench and its ngspice runs, and wall time |

The bench fails when a waveform is short, garbled or missing, when a window holds too few periods, when ngspice ran at another temperature than the one asked for, or when a fine run at the corner's temperature reads a code in use more than 0.2 % away from the sweep. `--full` measures both ends of the control range at every mid code, counts three pairs in the sweeps and three in the palindromes, and adds every 16th fine code and codes 254 and 255.

## Against the full characterisation

`make ring-check CORNER=tt` runs the bench with `--full` and without, and `python3 -m khatune.ringcheck` prints the difference of every figure and the largest difference of the per-code frequencies and overlaps. The comparison below was made on the ring before its re-sizing for band cover and drift (the ring of commit 5af6b38), at tt, schematic, on a machine shared with other work:

| Figure | Replaced bench | Full | This bench |
|---|---|---|---|
| f_low_ghz | 0.6221 | 0.6218 | 0.6218 |
| f_high_ghz | 1.8134 | 1.8176 | 1.8177 |
| overlap_min_pct | 74.24 | 78.00 | 75.67 |
| cover_gap_pct | | 0 | 0 |
| retry_gap_pct | | 5.853 | 5.874 |
| fine_step_mhz | 1.197 | 1.196 | 1.162 |
| carry_error_lsb_max | 0.236 | 0.245 | 0.284 |
| dither_match_pct | 8.3 | 13.1 | 11.6 |
| fine_reach_min_pct | 6.419 | 6.426 | 6.423 |
| drift_pct | 3.896 | 3.905 | 3.900 |
| fine_reach_over_drift | 1.866 | 1.864 | 1.867 |
| bench_cpu_s | 1154 | 1939 | 529 |

The replaced bench is commit 5af6b38 run with one ngspice process at a time, the full run is `--full` at commit 8943945 and this bench is commit 16cf1e5, both with two at a time. Against the full run, every code's frequency at vmid is within 261 ppm, the ends of the control range within 377 ppm, the drift points within 219 ppm and the fine codes within 868 ppm (band 2 mid 16 code 252, a reach code counted once after a jump). The overlaps of band 0, which holds the least overlap, are within 6.8 points of the step, and those of band 2, near 290 %, within 45 points. The replaced bench read band 0 up to 2350 ppm slow, since its 20 ps step gave 28 steps a period there.

## Corners

On the same ring, this bench at ss (commit 0bbcba7) and ff (commit 8943945), schematic, against the replaced bench's figures from the last clean-clone CI:

| Figure | ss, replaced | ss | ff, replaced | ff |
|---|---|---|---|---|
| f_low_ghz | 0.460 | 0.4599 | 0.876 | 0.8756 |
| f_high_ghz | 1.413 | 1.4138 | 2.458 | 2.4727 |
| overlap_min_pct | 50.3 | 58.38 | 45.2 | 65.19 |
| cover_gap_pct | | 0 | | 0 |
| retry_gap_pct | | 6.429 | | 2.967 |
| fine_step_mhz | 1.441 | 1.313 | 1.108 | 1.120 |
| drift_pct | 10.95 | 10.88 | 9.29 | 9.29 |
| fine_reach_over_drift | 0.737 | 0.741 | 0.687 | 0.683 |
| bench_cpu_s | | 424 | | 589 |

The replaced bench stepped at 20 ps, which gave band 0's fastest codes 35 steps a period at ss and 20 at ff, where one pair of periods scatters by 2e-4 or more and the ends of the control range were counted over one pair each, so its least overlaps there read low. The full characterisation at ff (`--full` at commit 1e345c7, 2210 s of CPU) reads a least overlap of 67.83 % against 65.19 % here, a range of 0.8756 to 2.4723 GHz, a retry gap of 2.979 %, a drift of 9.283 % and a reach over drift of 0.685, and agrees with this bench within 300 ppm on every code at vmid, 582 ppm at the ends of the control range and 143 ppm on the drift points.

The fine steps between neighbouring codes scatter by about ±0.15 MHz about their mean in every variant, the replaced bench and the full characterisation included (at ff 0.86 to 1.22 MHz over codes 1 to 4 in the full run), since a step is 1e-3 of the frequency and a count of two or three pairs resolves about 1e-4. fine_step takes the largest, so it reads 1.196 and 1.162 MHz at tt and 1.221 and 1.120 MHz at ff in the full run and here, which is far inside the 2.5 MHz limit but moves by about 10 % from run to run. No MIM band leaves a gap in 0.9 to 1.2 GHz at any corner, but a retry on the neighbouring band can't lock everywhere between band centres. At tt band 2 reaches up to 0.9915 GHz, short of band 1's centre at 1.0515 GHz, and at ss band 1 reaches up to 1.0095 GHz, short of band 0's centre at 1.0766 GHz. At ff band 1's slowest code runs at 1.2216 GHz at vmid and reaches down to 1.2052 GHz, so from band 2's centre at 1.1649 GHz up to 1.2 GHz only band 2 reaches.

On the resized ring (72 µm pull-up, 8 µm MIM switches, 2 µm mid unit, 7.4 µm MIM unit, 1.5 µm fine unit) the bench gives cover and retry gaps of 0 at tt, ss and ff, least overlaps of 116.6, 114.2 and 98.3 %, a range of 0.644 to 2.199 GHz over the corners, drifts of 2.79, 8.41 and 7.01 % and reach over drift of 3.13, 1.06 and 1.10, in 613, 420 and 703 s of CPU (benches/ring.py at commit b97e5b1 for tt and ff and 61b0ed3 for ss, schematic, two ngspice runs at a time beside other work).
