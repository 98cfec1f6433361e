# Design failures

Each entry is a failure met while designing a block, a bench or the closed loop, with its cause and the fix. Figures are from schematic simulation at the typical corner: of the block's own bench unless an entry names the loop run.

## Ring oscillator

### Floating bottoms held a phase-dependent charge

The first mid and fine units were nmos capacitors with the gate on the stage node and a floating bottom when off. The bottom keeps the charge it had when its switch opened, and that charge depends on the ring phase at that instant. Sixteen units switched off at different phases gave off-state periods spread over 3 to 6% of their step (1.8% for a mim unit with a minimum switch). A carry of 127 units switched at a random phase would therefore land several LSB away from its neighbours, and a dithered fine array would turn that into noise. A long switch whose turn-off charge kicks the bottom into the junction clamp made the state repeatable, but only with fast code edges, so it was not kept. The mid and fine bottoms are now driven: a pmos pull-up gated by the same code line holds the off bottom at vdd, and the spread fell to the resolution of the bench.

### Mos capacitors with floating bottoms carried too much fixed load

An nmos capacitor with a floating bottom loads the stage in its off state with 1 to 2.5 times its switched step (gate to body, overlaps, and the series junctions of the bottom). With 63 mid units on each stage and 255 fine units on stage 1, the first ring ran at 1.09 GHz with every code at zero, far below the 1.75 GHz top band. Driven bottoms cut the fixed load to about 0.5 to 0.9 times the step, and lvt devices with lengths of 0.57 to 0.83 um were chosen because the ratio improves with length.

### Series mim capacitors left nodes without a DC path

Two or six minimum mim capacitors in series give a small linear unit, but the nodes between them have no DC path. The operating point failed gmin and source stepping and took ten minutes before the transient operating point found it. Adding a junction to each inner node gave the DC path but turned the chain into a ladder, and the switched step fell about fifteen times. Series mim units were dropped.

### Weak pull-ups on floating bottoms

A long-channel pmos pull-up (l = 4 to 12 um) was tried to give floating mim bottoms a DC level. The channel of the conducting pull-up is itself a large capacitor on the bottom, so the step fell to a third and the bottom took more than 30 ns to settle. Not kept.

### Mim scaling of the fine unit

A fine unit whose step follows the stage capacitance needs extra parts of about 0.27 and 0.54 of the unit for mim0 and mim1. At a fine step of 0.6 to 0.7 ps the mim0 part is below the smallest kit device, and each extra tier adds its own off-state load of about 140 ps of period over 255 units. Only the mim1 tier is built (a minimum nmos through a pass switch). It holds the relative fine step within about 10% across all four bands.

### Longer inverter nmos

The inverter nmos at l = 0.3 um (twice the minimum, for lower flicker noise) slowed the ring by 35% and the top band fell to 1.43 GHz. It stays at the minimum length.

### Control path pole

With 0.5 um starve devices (about 3 pF of gates on nbias and pbias) and single diodes, a vctrl step settled with a time constant near 20 ns. That pole at about 7 MHz would take more than 10 degrees of phase from a 1.4 MHz loop. The starve units were shortened (pmos 1.4/0.35, nmos 1/0.25, same W/L) and the diodes doubled, which brought the time constant to about 3 ns.

### Control voltage to current

An nmos follower sinking from the iring diode has no headroom at vctrl = 1.35 V, and an nmos pair with mos tails leaves its tails at about 50 mV at vctrl = 0.45 V. The pair is built from lvt pmos with resistor loads and steers its reference-side current into nbias. The ring is lightly starved (frequency moves by 0.13 to 0.27 of a current change over temperature), so nmirror and pdiode2 carry the vctrl part to the pmos starve devices as well.

### Slow drift after a mim change

A mim bit that is off left its bottom floating, and so did the fine array's mim1 extension while mim1 was low. From the operating point the junctions pumped those bottoms for hundreds of ns (the extension bottoms moved from +0.1 to -0.24 V), and the ring drifted by about 1.3% over 250 ns at the loop's codes, enough to pull the first closed loop off. The extension bottoms are now held at vdd by a pmos gated by mim1, and each mim bottom has a 50 k res_high_po to its own stage node. The ring_settle bench at tt (run ring_settle-tt) now shows a drift of -95 to -243 ppm from the 20-40 ns window to the 0.9-1 us window on the four bands, and the loop takes that up.

### Temperature drift differs between bands

At a constant 20 uA the ring drifts by 2.6% from -40 to 125 C on band 1 (mid 45) but by 6.4% on band 2 (mid 6), where the fine unit includes cext and the mid varactors carry more of the load. A single current TC cannot cancel both. About -1300 ppm/K holds both bands within about 2.5%, and the bias block has to supply it.

### Bench vectors

In the ngspice control language `vector(n)` returns 0 to n-1, not zeros. The first drift deck built its vctrl table from it, so vctrl rose by 1 V per segment and the drift figures were wrong. Every table is now filled element by element or from `0*vector(n)`.

### Weighted fine lines at the major carry

The fine lines came straight from the logic's buffers, each loaded by its own weight, so the MSB line carried 128 switch pairs and rose about 380 ps after the lower lines fell. At every 127/128 crossing the units then stood all off or all on for a moment. The ring_carry bench (fine 127 and 128 held, and the two crossed about every 10 ns at phases spread over the ring's cycle) measured -30.5 ps per crossing at tt, which by the narrow-band estimate in the bench would put the slowest beat beside the carry tens of dB above the -35 dBc limit. A first version of the bench crossed at a fixed 10 ns and read +16 ps; the crossings then met the ring within half a cycle, and small changes to the drivers moved the figure between -10 and +16 ps, so the crossings were spread over the ring's phase. Each line now has the same two-inverter driver and the same load (dummy switch pairs make up 128 on every line). With the second stage's pmos at 8 and 11 um the error was -0.94 and +1.95 ps at tt, and at 9 um it was -0.24 ps at tt. In the sign-off run with the bench's final cycle count the same ring gave -0.75 ps at tt, -1.82 ps at ss and +3.32 ps at ff, against 1.37 ps either way for the row carry_crossing; the half-picosecond between the two tt figures is about what the bench resolves. The balance of the units' on and off times moves with the corner, so the row stays pending; segmenting the upper fine bits, so that a carry swaps 32 units rather than 255, is the next step.

### Carry deck on an ideal current

The ring_carry deck fed the ring 20 µA from an ideal source in place of its bias block. It now takes iring from the bias block, as every other ring bench does, and counts 30 crossings from 60 ns in place of 40 from 100 ns to save a quarter of its time. On 2026-12-21, before iring had its own generator (`python3 -m khatune.spice benches/ring_carry.sp --corner C` at commit edee944, schematic), one crossing moved the ring by -0.78, -2.19 and -0.28 ps at tt, ss and ff, and one dither toggle by -0.108, -0.074 and -0.071 ps. The model's spur takes these figures. The ss crossing still misses the row carry_crossing. With the ring current generator the ss crossing moves the ring by -2.51 ps and a dither toggle by -0.084 ps (the same command at commit ec92c3c, schematic), so the ring's slower current at 125 C does not close the gap.

### Cycle count past the end of the run

The ring_carry deck first counted its cycles from the first period after 100 ns. With crossings spread over the ring's phase, that period could fall on a disturbed cycle, the count ran past the end of the run, and ngspice stopped with a measure out of interval at three of five settings. The count now comes from the mean of ten periods, less ten cycles.

### Settling bench over the runner's time-out

The ring_settle deck (4 us and 1 us of the ring) did not finish within the deck runner's 30 minutes while eight other runs shared the machine. The runner now takes `--minutes`, and the deck ran in about 45 minutes.

### Whole divider and output buffer as the ring bench's load

The first ring bench loaded the ring with the whole divider and output buffer, the latter driving its 100 fF and clock buffer. That deck ran 100 ns of the ring in about 30 s of CPU, against 13 s without the two blocks, and a corner's sweeps, fine codes and drift would not fit in ten minutes on eight cores. The bench now loads the ring with the blocks' first stages only, taken from their own netlists: the divider's first cell and the output buffer's delay line and latch enable, which hold every gate on osc.

### Alternate cycles of the divider's first cell

With the divider's first cell running, the ring's period alternates by about 2.5 ps at 1 GHz, since the cell loads osc differently in its two states. A frequency counted over an odd number of periods is then off by up to half that over the count, about 0.06 of a fine LSB at 26 periods. The bench counts periods in pairs.

### Temperature of the drift runs

The first drift runs set their temperature with `.option temp` after the corner's header, which already holds a `.temp` line. ngspice kept the header's temperature, and the runs at -40, 27 and 125 C gave the same frequency to the last digit. Each drift run now gets a copy of the header with its `.temp` line replaced, and the run at the corner's own temperature must agree with the fine runs within 0.2%.

### Floorplan wire on the stage nodes

The first ring carried 3 fF of estimated wire on each stage node. With the loads of the floorplan (97 fF on s1, which passes the whole fine array, 28 to 31 fF on s2 and s3, 53 to 84 fF on the code lines and 68 fF on each fine line), the same ring reached only 0.607 to 1.409 GHz at tt (ring_reach deck on a scratch copy of the ring, schematic), against the 0.664 to 1.746 GHz it gave with 3 fF. The ss top would then have been about 1.1 GHz. The stage was scaled by 1.8 (inverters and starve devices together, so Kvco and the bias ratios hold), the MIM unit grew from 5.25 to 7.95 um and the mid unit from l = 0.83 to 1.5 um, so the bands reach about 0.63 to 1.89 GHz at tt. The stronger stage halved the fine unit's step, and a fine unit at l = 1.1 to 1.2 um restored it but loaded s1 enough to cost 80 to 90 ps of period at the fastest code. The unit was set at l = 0.8 um with a 0.2 um extension, which keeps the relative fine step within about 20% between the fastest and slowest bands.

The heavier fine lines (68 fF of wire each) moved the balance at the major carry. The ring_carry runs with the new ring (signoff sim at each corner, schematic) gave -0.75 ps at tt, -2.39 ps at ss and -0.70 ps at ff against 1.37 ps either way, so the row carry_crossing stays pending at ss. One dither cell steps the period by 0.609, 0.786 and 0.448 ps at tt, ss and ff, within 0.5% of the array's LSB at the carry in the same runs.

### Drift with the bias block

The loaded ring was run with the bias block's iring at -40, 27 and 125 C (ring_bias_drift deck, band 1 mid 32 and band 2 mid 32, vctrl at vdd/2, schematic). At tt band 1 ran at 0.955, 1.052 and 1.111 GHz and band 2 at 0.756, 0.834 and 0.882 GHz, a spread of 15% against the 5% allowed. At ss the spread was 24% on both codes (0.653 to 0.838 GHz on band 1), and at ff it was 4.6 and 4.9%. At a constant 20 uA the same codes at tt gave 1.014, 1.053 and 1.079 GHz and 0.804, 0.835 and 0.855 GHz, a spread of 6.2 and 6.0%, so the loaded ring alone runs faster when hot and already exceeds 5%. The beta multiplier's current rises with temperature and adds to it. The ring needs an iring that falls with temperature, and that temperature coefficient of the bias block is not built yet. The ring's gain at 27 C was 2.44, 3.06 and 1.67 %/V at tt, ss and ff, and at tt it fell from 4.71 %/V at -40 C to 1.18 %/V at 125 C with the same bias.

### Repeated unit instances

Every bank bit was first written as 2^k separate unit instances, about 2200 devices in all. The ring_reach run at tt gave the same frequencies to five digits as the netlist with one instance per bit (1.40851 against 1.40853 GHz and 0.60730 against 0.60725 GHz) but took 1556 s of analysis against 159 s. At that rate the ring_carry deck and the loop would run about ten times longer, so each bit is one instance of its unit cell with a count parameter n that sets m on the kit devices inside.

### Drift runs that switched MIM bands

The first drift runs measured every band in use in one run per temperature. After each MIM change the off bottoms settled for hundreds of ns, and at tt the run at 27 C read band 2 at 1.02563 GHz where the fine run read 1.02219 GHz at the same code, 0.34% apart. Each band now has its own drift run at each temperature.

### End of run compared too finely

The bench compared the waveform's last time point with the stop time to nine digits, while the deck wrote the stop time to nine significant digits, so a run that had finished was taken as short. The deck now writes twelve digits and the check allows one part in a million.

### Settling after a mid carry

With 1.5 ns of settling in the coarse sweeps, the segment after each mid carry of five or six bits read fast: at tt on band 0, mid 32 read 1.4261 GHz between 1.388 GHz at mid 31 and 1.3678 GHz at mid 33. The kit buffers switch the heavily loaded mid lines in a few hundred ps, the units pass through a state with most of them off, and the ring's period recovers over about 2.5 ns. A code that is a multiple of 8 now gets 4 ns more.

### Sweep windows at the slow corner

The coarse sweeps first counted over 6 ns. At ss the slowest band runs at about 0.49 GHz (2.04 ns a period), so a window could hold two edges, one period, which the count in pairs rounds to none, and the bench stopped at band 3, mid 57. The windows are now 9 ns.

### Sweep time in the sign-off run

The coarse sweeps counted every mid code for 9 ns at vmid and at both ends of the control range in one run a band, about 2.2 µs of ring each, and the ring bench took most of an hour of CPU a corner. The vmid sweep now counts 7 ns, three periods of the slowest code at ss, and the two ends run afterwards as their own job with windows of 3.3 periods of each code's own vmid frequency. The fine codes count 10 periods in place of 16. At tt the bench's CPU fell from about 5800 s to 4219 s before the fine change (`benches/ring.py --corner tt` on a loaded machine, schematic), and the least overlap read 65.8 % against 70.5 %, since the ends now start from their own operating point.

### Edge times rounded to six digits

The first run of the side sweeps stopped at ss with a time step of 2.5e-23 s at 1.017 µs. The code lines' edges were written to six significant digits, which is 10 ps at 1 µs, and once the windows followed each code's period the rounded edges of neighbouring lines no longer matched ngspice's breakpoints. The same deck with the times in full ran through. Every PWL time is now written to fifteen digits.

### Supply runs' stop rounded to six digits

The first ring bench at ss with the supply runs stopped after all its simulations, because the supply deck wrote each transient's stop time to six significant digits, a few 1e-6 short of the count window that the reader then checked (commit 14e890c, `signoff sim signoff/khatune.toml ring --corner ss`). The stop is now written to fifteen digits, as the other runs' are, and a test holds it.

### Drift with the ring's own bias block

With iring from the bias block rather than a fixed 20 uA, the ring runs faster as it heats. At tt (ring bench, schematic, fixed codes at fine mid and vmid) it rose from 1.0788 to 1.2902 GHz between -40 and 125 C on band 1 at mid 11 and from 0.8774 to 1.0619 GHz on band 2 at mid 0, a spread of 21.0% at worst. The fine array reaches 6.42% from its mid code, so fine_reach_over_drift is 0.364 against 1. At ss the spread is 34.5% and the figure 0.234. The bias current's temperature coefficient must fall, towards the -1300 ppm/K that the constant-current drift runs called for (Temperature drift differs between bands), before the row can be met. The bias block now gives iring its own generator (Bias, Ring current that rose with temperature), which meets the row at tt but not at ss or ff.

### Control range at the top of band 0 at ss

At ss (1.71 V, 125 C) the fastest codes of band 0 gain only 1.07 to 1.24 %/V from vctrl, about half of their gain at tt, while a mid step there is 0.6 to 0.94 %. Over vmid ± 0.45 V neighbouring codes then overlap by 8.6 % of their step between mid 0 and 1, and by less than 25 % up to mid 5 (ring bench at ss, schematic), so the row band_overlap fails at ss. With the ring current that falls with temperature (Bias, Ring current that rose with temperature) band 0 gains 1.99 %/V at ss and the least overlap there is 49.8 % (ring bench at ss, schematic).

### Standard-threshold pull-up and the drift at ff

With the ring current generator the drift was 10.94 % at ss (band 1 mid 0, faster when hot) and 9.29 % at ff (band 2 mid 63, slower when hot) in a short characterisation run at commit 5af6b38 (the ring bench's decks with the bias block and the floorplan's loads, fixed codes at fine mid and vmid, schematic), the figures of the ring bench. At full gate drive and vds = vdd/2 the standard-threshold pmos gains 18 % of current from -40 to 125 C at tt and ff and 25 % at ss, while the lvt nmos loses 21 to 22 % at every corner (dc runs of one device a micron). Widening the pull-up from 30.6 to 45 and to 60 um left ss at 11.1 % and took ff to 7.2 and 5.7 %, and made the ring about 10 % faster at the same codes. The pull-up was set to 60 um, and to 72 um once the larger fine unit had slowed the ring (table below).

Three other stage changes were run at ss and ff on the same codes and dropped. An lvt pull-up (36/0.35 um, the kit's shortest lvt pmos) made the ring slower when hot at every corner, by 12 to 18 % at ss and 16 to 21 % at ff, which the ring current could cancel only with a coefficient that rises by about five times the present fall, since the ring moves by about 0.2 of a current change. Lvt starve nmos devices, with their diode and mirror, gave 10.2 % at ss and 6.5 % at ff. Starve devices cut from 188 to 120 slowed the ring by a quarter and gave 11.8 % at ss.

### MIM switch resistance at ss

With the 60 um pull-up the MIM bands still drifted more at ss than band 0 (band 1 mid 0 at 11.1 %, band 0 mid 20 at 5.1 %). The MIM unit's 300 ohm switch rises with temperature, and at ss (slow nmos at 1.71 V) it decouples enough of the capacitor when hot to speed the ring. An 8 um switch took band 1 mid 0 at ss to 6.3 % and left ff at 6.6 %. A 12 um switch gave 5.2 % at ss and 7.2 % at ff. The switch is 8 um, which balances the two corners.

### Band cover between MIM centres

With 7.95 um MIM units and 1.5 um mid units each MIM step in period was 1.4 to 1.6 times half the mid bank's period range plus the control voltage's reach (206 to 219 ps against 151 + 10 to 22 ps at tt, 288 to 312 ps against 190 + 11 to 25 ps at ss, with the two changes above), so a frequency between neighbouring band centres lay in one band only, with gaps of 60 MHz at tt and 106 MHz at ss. The MIM step grows more than the mid range at ss, so ss sets the rule. The mid unit is now 2 um long and the MIM unit 7.4 um. With the final ring (last row of the table below) the mid unit is 6.0 to 6.3 ps at tt with steps of 0.40 to 0.92 %. The MIM steps are 175 to 192 ps at tt against half the mid range (190 to 197 ps) plus the control voltage's reach (10 to 19 ps). At ss the step from band 0 to band 1 is 252 ps against 245 ps plus 12 to 15 ps, while the slower steps (272 and 252 ps) exceed the rule by a few ps where both band centres lie below 0.9 GHz. Every frequency of 0.9 to 1.2 GHz between two band centres therefore lies in both bands at tt, ss and ff. At ss the margin is 2 MHz, between band 0's centre at 0.9526 GHz and band 1's top at 0.9546 GHz.

### Top of the range at ss

The plan asks for 1.44 GHz at ss and at most 0.9 GHz at ff. With the corner ratios of this ring (the ss top about 0.78 of tt's, the ff bottom about 1.38 of tt's) the fastest code at tt must then run 2.84 times the slowest. The base ring gave 2.91 with the band gap above; the wider pull-up took it to 2.75, the band cover rule to 2.59, and the larger fine unit lower still. Three stronger stages were run at tt and ss, each with range_low at ff estimated from the tt bottom and the ff ratio. Inverters 1.25 times wider gave 1.33 GHz at ss and 0.684 GHz at tt (about 0.95 at ff). Inverters and starve devices 1.4 times larger gave 1.594 GHz at ss and 0.862 GHz at tt (about 1.19 at ff). Stage and starve 1.3 times larger, with a 2.4 um mid unit and an 8 um MIM unit, gave 1.437 GHz at ss and 0.711 GHz at tt (0.98 at ff). In each the ratio stayed at 2.4 to 2.6, because the stage's own load and the off units grow with it while the stage's drive is partly spent on them. The ring is sized for range_low at ff, which the specification binds, and its top at ss stays below the plan's 1.44 GHz: the final ring (table below) runs from 0.887 GHz at ff to 1.244 GHz at ss, 3.7 % above range_high's 1.2 GHz, against 1.413 GHz for the base ring. An extracted ring that runs at 0.8 of the schematic would miss range_high.

### Sizing runs for drift, band cover and fine reach

Every run below is a short characterisation with the ring bench's decks (bias block, the floorplan's loads, the first stages of the divider and output buffer, fixed codes at fine mid and vmid, schematic), one ngspice process a job. Drift is the spread of the quadratic through -40, 27 and 125 C at the worst code in use, reach is the smaller of the two directions from fine code 127 over 125 codes, and the range is the slowest and fastest code at vmid. Runs on the base ring and the stage changes measured the drift only, at the codes in use of the base ring.

| Run | Change from the row above it, or from the named run | tt | ss | ff | Kept |
|---|---|---|---|---|---|
| base | ring at commit 5af6b38 | | drift 10.94 % | drift 9.29 % | |
| pull-up 45 | pull-up 30.6 to 45 um | | 11.14 % | 7.20 % | no |
| pull-up 60 | pull-up 60 um | | 11.06 % | 5.72 % | yes |
| lvt pull-up | pull-up lvt 36/0.35 um in place of 30.6/0.15 um | | 12.2 to 18.0 %, slower when hot | 16.1 to 20.6 %, slower when hot | no |
| lvt starve | pull-up 60, starve nmos and its diode and mirror lvt | | 10.16 % | 6.53 % | no |
| fewer starve | pull-up 60, 120 starve devices | | 11.83 %, 25 % slower | 4.48 % | no |
| switch 8 | pull-up 60, MIM switch 4 to 8 um | 0.683 to 1.877 GHz, band gaps of 60 MHz | 6.30 %, 0.509 to 1.464 GHz, gap of 106 MHz | 6.55 %, 0.946 to 2.539 GHz | yes |
| switch 12 | MIM switch 12 um | drift 2.80 % | 5.15 % | 7.17 % | no |
| units | switch 8, mid unit 2 um, MIM 7.4 um, fine unit 1.05 um | 0.639 to 1.653 GHz, cover met | 0.479 to 1.286 GHz, cover met | 0.881 to 2.247 GHz, cover met, drift 7.54 %, reach 6.67 % (0.88 times) | mid and MIM |
| wider inverters | units, inverters 1.25 times | 0.684 to 1.699 GHz | 0.519 to 1.330 GHz | | no |
| larger stage | units, inverters and starve 1.4 times | 0.862 to 2.045 GHz | 0.649 to 1.594 GHz | | no |
| larger stage and units | inverters and starve 1.3 times, mid 2.4 um, MIM 8 um, fine 1.2 um | 0.711 to 1.841 GHz | 0.535 to 1.437 GHz, gap of 2 MHz | | no |
| flatter current | units, fine 1.3 um, degeneration 152 kohm, ring current sense device 3 um (-1698 ppm/K at tt) | 0.620 to 1.593 GHz, drift 4.13 % | 0.468 to 1.245 GHz, drift 9.54 %, reach 0.92 times, gap of 1.1 MHz | 0.852 to 2.173 GHz, drift 6.30 %, reach 1.19 times | no |
| fine 1.3 | units, fine 1.3 um, degeneration 136 kohm, 197 starve devices | 0.636 to 1.628 GHz | 0.477 to 1.266 GHz, drift 7.91 %, reach 1.12 times | 0.877 to 2.223 GHz, drift 7.61 %, reach 0.98 times | no |
| fine 1.6 | fine 1.6 um, 205 starve devices | | 0.471 to 1.243 GHz, drift 9.75 %, reach 0.92 times | 0.869 to 2.194 GHz, drift 7.49 %, reach 1.08 times | no |
| final | fine 1.5 um, pull-up 72 um, 205 starve devices, degeneration 127 kohm | 0.644 to 1.600 GHz, cover met, drift 2.85 %, reach 3.05 times, largest fine step 2.04 MHz | 0.485 to 1.244 GHz, cover met, drift 8.50 %, reach 1.05 times, 1.85 MHz | 0.887 to 2.190 GHz, cover met, drift 6.96 %, reach 1.10 times, 1.59 MHz | yes |

The larger fine unit slows the top of the range, and at ss the code for 1.2 GHz then moves to the lightest codes of band 0, which drift most (band 0 mid 4 at 8.5 to 9.8 %, mid 40 at 3.9 %). The drift at ss and the reach at ff pull the fine unit in opposite directions, and the final ring meets fine_drift at every corner with reach over drift of 3.05, 1.05 and 1.10 at tt, ss and ff, short of the plan's 1.2 times at ss and ff. The final row is from commit 49c18f9.

The ring bench at commit 49c18f9 (`KHATUNE_RING_JOBS=2 python3 benches/ring.py --corner C`, schematic) gives:

| Figure | tt | ss | ff |
|---|---|---|---|
| Slowest code at vmid | 0.6441 GHz | 0.4845 GHz | 0.8871 GHz |
| Fastest code at vmid, fine at mid | 1.6000 GHz | 1.2441 GHz | 2.1902 GHz |
| Least overlap of neighbouring mid codes | 106.4 % | 88.8 % | 92.9 % |
| Largest fine step | 1.859 MHz | 1.880 MHz | 1.707 MHz |
| Largest carry error | 0.33 LSB | 0.34 LSB | 0.39 LSB |
| Drift with the bias block | 2.85 % | 8.52 % | 6.97 % |
| Least fine reach from mid code | 8.22 % | 8.63 % | 7.68 % |
| Fine reach over drift | 3.053 | 1.044 | 1.101 |
| Dither cell against the mean LSB | 7.66 % | 7.97 % | 10.87 % |
| Worst segment settling | 281 ppm | 741 ppm | 478 ppm |

A dither figure of 8 to 11 % of an LSB stands for 60 to 80 ppm of frequency, a fraction of the worst segment settling in the same runs, so it may be settling rather than the cells' match. The plan's 2 % was not resolved here, and the ring_carry deck, which measures the dither step as a time step, was not run on this ring.

### Drawn ring: gates of the pass device beside the lvt capacitor

The fine column first had a 0.4 µm contact row between the lvt capacitor's gate and the pass device's gate, so the lvtn layer, which must enclose the capacitor's gate by 0.18 µm, ended 0.22 µm from the pass gate. Magic's rules want 0.415 µm between lvtn and a standard-threshold gate (lvtn.3b), and every fine column failed. The row is now 0.6 µm long.

### Drawn ring: a line driver's output over the other lines' vias

The lowest line driver first sat beside the fine bank's tracks, and its output ran on metal2 at the height of the tracks, across the via pads where two other lines leave their tracks. Lines lf7, lf3 and lf2 were shorted. The driver column now starts above the tracks.

### Drawn ring: floating wells of the control pair

The control pair's pmos devices each sit in their own well tied to their source. The tap strips first stopped short of the source spines, so both wells floated and LVS found the body of the follower and the steering device open. A short metal1 strap now joins each tap to its spine.

### Drawn ring: upper resistor heads at the poly's end

The upper contact of each poly resistor segment was drawn 0.08 µm too high, flush with the end of its poly, so the nitride poly cut enclosed it by 0.095 µm against the kit's 0.1 µm (licon.15), at all 152 segments. Signoff's DRC, the kit's KLayout deck that it runs and Magic's rules, does not hold that rule and passed it. Both heads now place the cut 0.08 µm inside 2.16 µm of poly, as Magic's own resistor contact does, and `make ring-layout` checks licon.15 with `layout/rules.py`. The resistors' extracted lengths did not change, and the wiring on the stage nodes moved by less than 0.1 fF at every corner's extraction.

### Drawn ring: control path pole

The control path was sized for a time constant of about 3 ns, and the schematic still gives 3.21 ns (a 100 mV step of vctrl up and down through the filter's output branch at band 0 mid 44, 1.207 GHz, tt, `python3 -m khatune.model.fit --corner tt --control` at commit ca908e8). The drawn ring, simulated from its merged extraction at the same code, gives 7.65 ns at tt (1.000 GHz), 10.12 ns at ss (band 0 mid 7) and 5.76 ns at ff (band 3 mid 23), the nominal extraction at every corner (`--ring build/extracted/ring_merged.spice`, same commit, written into the committed parameter files). The loop bench's own deck gave 7.64 ns at tt. The extraction adds only about 125 fF of wiring to nbias and 139 fF to pbias, against some 1.3 and 2.6 pF of starve gates, so the wiring's load alone does not explain the change. The pole is now carried by the model, the behavioural ring and the phase-step comparison, and at these values the loop holds its rows (model bench at tt: see the edge-by-edge model's figures), but the plan's 3 ns is not met. The next step is a deck that records nbias and pbias beside the ring's frequency on the extraction, to split the two poles and find the node that slowed, before the diodes are widened.

## Bias

### Start-up released too early

The first start-up was a standard-threshold PMOS from vbp to ground with its gate on vbn. It let go once vbp - vbn fell below its threshold of about 1 V, which happens at vbn near 0.4 V, where the multiplier still carries only nanoamperes and grows slowly on its own. The core took 2.3 us to come up after en at tt. Widening the device and tying its well to vbp brought tt to 0.5 us, but at ss, -40 C and 1.71 V the core had still not started 4 us after the end of the supply ramp. An lvt version was fast but leaked 17 to 49 nA once running. The start-up is now an NMOS from vdd (through an en switch) into vbn with its gate on vbp. It senses vbp falling and vbn rising together, stays on until the core carries microamperes, and starts the core in 0.16 to 0.49 us after en at every corner tried, with at most 2 nA of leakage once running (ff, 125 C, 1.89 V).

### Decoupling on vbn

A 0.8 pF MIM capacitor on vbn, meant to keep load kicks off the mirror gates, slowed the start further. It was removed, because the output mirror gates already put about 2 pF on vbn.

### Temperature sweep step

The first grid deck swept temperature with `dc vsup ... temp -40 125 82.5`, whose middle point is 42.5 C, not 27 C. The core resistor was tuned on that point and the current came out 4 % low at 27 C. The deck now sets each of the three temperatures with `option temp` before its supply sweep, and the resistor was retuned.

### Ring current that rose with temperature

iring was a mirror of the beta multiplier, whose current rises by 2700 ppm/K (bias_grid at tt, schematic) and speeds the ring further as it heats (Drift with the ring's own bias block). iring now has its own generator. A follower holds the vgs of an lvt sense device, taken at 5 uA from the core, across a 55 kohm n+ diffusion resistor, and two mirrors copy the resistor's 10 uA as 20 uA. The bias_grid runs (schematic) give 23.03, 20.04 and 16.69 uA at -40, 27 and 125 C at tt, a coefficient of -1919 ppm/K, with -1953 and -1841 ppm/K at ss and ff and a change of 1.6 % from 1.71 to 1.89 V. icp_ref and icomp still come from the multiplier and did not move (10.00 uA and +2703 ppm/K at tt). The block's own power rose from 0.063 to 0.125 mW at tt. With a res_high_po resistor the same generator fell by only 980 ppm/K and moved by -8 and +12 % at ss and ff (27 C, 1.8 V), while the diffusion resistor moves it by -3 and +5 %. Since the sense device is fed from the core, the generator starts with the core and has no start-up of its own. The bias_startup runs at every corner at -40 and 125 C bring iring to 90 % within 74 to 262 ns of en.

In the ring bench (make ring at commit 3434ac7, with the sweeps of before their shortening, schematic) the ring now drifts by 3.89 % at tt and 10.95 % at ss from -40 to 125 C, against 21.0 and 34.5 % before, and fine_reach_over_drift is 1.87 at tt and 0.736 at ss. At ss the fastest code of band 1 (mid 0) limits the row with a drift of 10.95 % against a reach of 8.06 %, as the ring_current_sweep runs foresaw. The coarse range is 0.622 to 1.813 GHz at tt and 0.460 to 1.413 GHz at ss. The least overlap at ss rose from 8.6 to 49.8 %, because the smaller iring at 125 C leaves the control voltage a larger share of the starve current and band 0 gains 1.99 %/V. At ff the ring_bias_drift runs gave 1.8 to 7.0 % on its codes, and ring_bias_reach put the slowest code at 0.876 GHz at -40 C, against 0.842 GHz before and 0.9 GHz allowed. The ring bench at ff (`KHATUNE_RING_JOBS=2 python3 benches/ring.py --corner ff` at commit ec92c3c, shortened sweeps, schematic) gives a range of 0.876 to 2.458 GHz, a least overlap of 45.2 % and a largest fine step of 1.108 MHz. There the ring slows as it heats, because the current falls faster than the ring's own drift at ff asks for. Band 2 mid 63 falls by 9.29 % from 1.0167 to 0.9302 GHz against a reach of 6.38 %, so fine_reach_over_drift is 0.687, and band 3 mid 55 gives 0.693 (8.44 % against 5.85 %). The ring_bias_drift runs also show a steadier gain, 2.63, 2.44 and 2.10 %/V at -40, 27 and 125 C at tt on band 1 mid 32, where the beta multiplier gave 4.71 to 1.18 %/V.

### Threshold-referenced source with its own loop

The first generator was the usual threshold-referenced source, with the follower's current returned to the sense device by a pmos mirror and iring mirrored from the sense device's gate. The pmos loop added a pole at the mirror gates, and the source fell into a relaxation oscillation between about 10 and 27 uA with a period of several microseconds (bias_startup at tt on that version, schematic). Mirroring from the sense gate also moved iring by 13 % over temperature, because the sense device's drain and the iring pin sit at different voltages that move apart with temperature. Feeding the sense device from the core removed the pmos loop, and taking iring from the resistor branch through its own diode removed the drain error.

### Ring drift at a fixed current differs between corners

The ring_current_sweep runs (schematic) hold the ring at a fixed iring of 16 and 24 uA at -40, 27 and 125 C on the codes in use at each corner. The frequency moves by 0.25 to 0.28 of a current change at -40 C, 0.18 to 0.21 at 27 C and 0.12 to 0.15 at 125 C. At 20 uA the ring alone drifts by 3.8 to 10.6 % at tt, 7.6 to 18.1 % at ss and 2.1 to 3.8 % at ff, and the mid 0 code of a band drifts most. The linear coefficient that best cancels the worst code is -2100 ppm/K at tt, -3550 ppm/K at ss and -150 ppm/K at ff, and even then the spread between codes leaves 3.4, 4.8 and 3.4 %. No single coefficient meets the fine reach at all three corners. The best common one lies near -1900 to -2000 ppm/K, where the generator was sized, and at -2000 ppm/K the sweep leaves 3.7, 10.5 and 9.1 %.

The generator was left at about -1900 ppm/K, and the ring's stage was changed instead (Ring oscillator, Standard-threshold pull-up and the drift at ff, MIM switch resistance at ss), which holds the drift within 9 % at every corner. A sense device of 3 um in place of 6 um, with the resistor retuned to 497 um, flattened the generator to -1698 ppm/K at tt (bias_grid on a scratch copy, schematic) and took the drift at ss to 9.54 %, so it was not kept.

### Core current blended into the ring current

A share of the beta multiplier's current added to a steeper generator gives the coefficient a process dependence in the right direction, since the core's current falls at ss and rises at ff. With 15 % of it the blend fell by 2070 ppm/K at ss and 1730 ppm/K at ff (operating points of that version at each corner, schematic, applied to the ring_current_sweep results), far from the -3550 and -150 ppm/K that the ring asks for, and the worst reach over drift stayed at 0.63. It was not built.

## Divider

### Keepers stronger than the logic

The first static latches had 0.42/0.5 µm keeper inverters. Their NMOS carried about 85 µA, as much as the 0.6 µm pull-up of the OAI21 that writes the master through its pass, so the master node stalled near 0.7 V and the second cell never toggled. The keeper NMOS now has a 1 µm channel (about 50 µA) and every pull-up that writes a latch through a pass is at least 1 µm wide.

### NMOS-only passes too slow

With single NMOS passes, the slave node of the second cell rose to only about 0.86 V within one clk period, short of the trip point of its loaded inverter, and the keeper pulled it back when the latch shut. Every latch of the second and third cells now has a full transmission gate. Only the two p latches keep a single NMOS pass, because p settles nanoseconds ahead.

### Shared keeper switch

To save devices, the keeper pull-downs of two latches on the same clock phase once shared one clocked NMOS. While that NMOS was off, the two keepers joined the two latch nodes, and state3b was held at 0.5 V by the input of the mod3 slave. Each keeper now returns to vss on its own, with a long channel instead of a clock switch.

### Device budget

The first netlist, with three p latches and a reset inverter, came to 111 devices. p2 is now taken into the third cell's state on the edge that raises mod3, which removes its latch, and every reset device is an NMOS on a node that resets low, which removes the inverter.

### Bench stalled on a p source

The count bench stopped at 138 ns of the 1 GHz run with "timestep too small" on a p source. Branch-current convergence at the default abstol of 1 pA failed at the tiny steps near a source breakpoint. The divider benches set abstol to 100 pA, and every source drives its kit cell through a resistor.

### Ratioed keepers at ss and -40 C

At ss devices, 1.71 V and -40 C the divider counted nothing, because the third cell's 0.42 µm passes could not write a one past the 0.42/1 µm NMOS keepers (see the crossings section below). Wider passes and longer keepers only moved the stall to the next latch. Every keeper of the second and third cells and of the p latches is now a clocked inverter, with a PMOS and an NMOS switch driven by the latch's own clock pair (out1, out2 or mod3 and their complements) that turn it off while its pass is open. No pass fights a keeper any more, so the keepers are at minimum length and the write no longer depends on a ratio. Each keeper has its own switches, to avoid the coupling described under Shared keeper switch. The first cell is unchanged, so the ring still sees the same load.

| Figure (schematic, commit 0c55264) | tt | ss | ff | ss_cold | ff_hot_low | ff_passives_high | ss_passives_low |
|---|---|---|---|---|---|---|---|
| divider_fmax before | 2.629 GHz | 2.102 GHz | 3.285 GHz | 1 GHz, every count missed | 3.051 GHz | 3.285 GHz | 2.102 GHz |
| divider_fmax after | 3.051 GHz | 2.371 GHz | 3.859 GHz | 2.172 GHz | 3.332 GHz | 3.859 GHz | 2.371 GHz |
| divider_count misses after | 0 | 0 | 0 | 35 at 2.3 GHz, 0 below | 0 | 0 | 0 |

The figures before the change are from divider_fmax on the netlist of commit ab98ca8 at the three corners and from the crossings table of commit f520429. At tt the divider's power at 1 GHz fell from 139.8 to 118.8 µW and the clk to div delay from 610 to 467 ps (divider_count before and after), because no latch node fights a keeper while it switches.

## Phase detector

### Long-pulse timer spread over corners

The first timer charged a 72 fF MIM capacitor through 44 kΩ of res_high_po and tripped a mid-supply inverter. Its delay was 3.1 ns at tt but 2.1 ns at ff and more than 4 ns at ss, because at ss the resistor, its temperature coefficient and the MIM capacitance are all high together (RC about 1.38 times nominal, 0.70 at ff). At ss a 4 ns error was missed. The capacitor is now the gate of a 4x4 µm PMOS held in inversion, whose oxide moves only about 4 % between corners, and the trip inverter has a strong NMOS and a weak long PMOS, so it trips near the NMOS threshold. That threshold falls at 125 C and rises at -40 C, which works against the RC. The flag now rises 2.8, 3.3 and 3.9 ns after a pulse starts at ff, tt and ss, and the ±2 and ±4 ns cases fall on the right side at all three corners.

### Unequal clock loads on ref and div

The arming flop and the inverter for the clear stack both hung on ref, so ref arrived about 10 ps after div at the flops and the up pulse came out shorter than the dn pulse at zero error. The arming flop is now a falling-edge flop clocked from the local refb inverter, which leaves ref with one clock pin and one minimum inverter.

### Slow pass-gate outputs set the pump offset

With the first drivers, one output of each pair came through a transmission gate and had 120 to 180 ps edges while its complement came from an inverter with 40 ps edges. The pump's switches conduct only near the rails (the PMOS switches below about 0.5 V, the NMOS switches above about 1.3 V), so the charge of a pulse depends on the edge shapes and not only on the 50 % crossings. The locked net charge moved between +80 and -56 ps equivalent as the driver sizes changed, with the 50 % skews below 1 ps throughout. Both outputs of a pair now come from equal inverters, and the pass gate sits in front of one of them in place of an inversion. All four outputs have edges of 35 to 56 ps and the locked offset at tt is 2 ps.

### Pulse width depended on the pump state

During a one-sided pulse the pump's dummy node, with the first buffer, fell to the rail, and the gate charge of the dummy-side PMOS switch changed with it. The up output then rose 28 ps later when dn had led, so the net width for -1 ns came out -1055 ps. The fix was in the pump (stronger buffer and a 1 pF capacitor on the dummy node); the net width for ±1 ns is now within 9 ps of the error.

### String tests in the bench

The first wide bench chose the sign of the error with `if $sign eq m`. ngspice compares such words as vectors, the test was always false, and every case ran with a positive error. The bench now loops over -1 and 1 and compares numbers.

## Charge pump

### Switch drop at high out

The first PMOS switches were 2 µm lvt devices. With their body at vdd they needed about 1.2 V of gate drive for 100 µA, the source node rose to 1.59 V at out = 1.35 V and the source fell into triode, so the up current was 15 % low there. The switches are now 5 µm wide and the source units run at W/L = 8, which leaves the up current 2 % low at 1.35 V (tt).

### Dummy buffer too weak

The first buffer had 10 µA tails. Its offset grows with the current it supplies, which is the up/dn mismatch, and at the ends of the range the dummy node sat 35 mV from out. The drains of the source and sink (about 100 fF together) swing by that much at every pulse, and the locked offset reached ±45 ps at 0.45 and 1.35 V. During a one-sided pulse the buffer could not carry 100 µA and the dummy node ran to a rail. The dn switch that opened next onto the sagged sink drain took about 12 fC from out, so a 1 ns error delivered only 86 to 87 fC, and the state of the steering switches changed the detector's edge timing by up to 28 ps. The tails are now 50 µA each and the dummy node carries a 1 pF MIM capacitor. At tt the locked offset is now within ±15 ps over 0.45 to 1.35 V, and the net charge for ±1 ns errors is within 3 % of 100 fC.

### PMOS switches tripping near ground

Standard-threshold 6 µm PMOS switches gave a lighter gate load, but they conduct only once their gate is below about 0.2 V, while the NMOS switches stop conducting about 0.5 V below vdd. The charge of each pulse then depended on the shape of the bottom of the up edges, and the locked offset with the real detector moved between +80 and -56 ps as its driver sizes changed. The switches are lvt again, which puts both trip points about 0.5 V from their rails.

### Headroom at ss

At ss (1.71 V, 125 C) the top of the control range, vmid + 0.45 = 1.305 V, left the source and its switch 0.405 V. The switch took 0.14 V of it, the W/L = 8 source units left saturation, and the up current fell 5.1 % below dn there (8.3 % at 1.35 V). The source units are now W/L = 16 at L = 6, which keeps them saturated on the 0.26 V that remains, and the sink units W/L = 4 at L = 6 for output resistance. The pump bench now gives +2.0 to -1.3 % at tt, +2.1 to -2.1 % at ss and +2.0 to -1.7 % at ff over vmid ± 0.45 V, and +0.2, +0.5 and -0.2 % at vmid. The larger gates put about 60 pF on icp_ref, so the pump's current now settles within 1 % 2.2 µs after en rises at tt, against 0.8 µs before.

### Fast and hot at low supply

The pump bench was run once at four crossings of the specification's ranges. At ff, 125 C and 1.71 V the bias block gives 161 µA in place of 100 µA, the source and its switch need more of the 0.405 V above vmid + 0.45 V, and the up current falls 6.3 % below dn there. The other crossings stay within 2.3 % (ss at -40 C with 1.71 and 1.89 V, ff at 125 C with 1.89 V, where the bias gives 66 to 166 µA). This is open. In a sizing probe with 161 µA from an ideal reference, 8 µm PMOS switches bring that end to -2.1 %, but they load the detector's up drivers, whose edges were matched on the 5 µm switches, 60 % more. Either the bias current's spread or the switch drop must come down before the crossings can close.

### Sink fingers moved the locked offset

The first resized sink was drawn as two 12 µm fingers a unit. With the detector, its locked offset at 0.9 V came out about 6 ps more negative than the earlier pump at all three corners (-4.1 ps against 2.1 ps at tt in cp_lock). With single 24 µm fingers it stays within 2 ps of the earlier pump (1.7, 11.6 and -3.2 ps at tt, ss and ff), so the loop sees the same pump near vmid.

### Sweep end lost to rounding

The first pump bench swept the forced output from vmid - 0.45 to vmid + 0.45 V in steps of 0.45 V. Under mismatch vmid moved, rounding dropped the last point, and ngspice printed the vmid value as the high end with only a warning. The sweep now stops 0.15 V past its last point.

## Loop filter

### Leakage read on the wrong side

The first leakage check read the current of the vmid source with the filter nodes forced. That current is the reverse leakage of the switches' vmid-side junctions, which the ladder supplies and the filter never sees. The check now reads the current drawn from the filter side. At tt and ff the reading sits at the simulator's conductance floor (gmin), so only the ss figure at 125 C is a real leakage.

## Window comparator

### Hysteresis centring overshot

The hysteresis current is switched into one side of the first stage, so by itself it leaves one trip point on the threshold and moves only the other. The first centring made the mirror output 15 % stronger than the diode, with a 0.5 uA hysteresis source. The trips came out at +11.4 mV and -3.5 mV with 14.9 mV of hysteresis, because the mirror ratio also widens the hysteresis. The ratio is now 6 % and the source is a W=2 L=6 copy of about 0.3 uA, which gives about +/-5 mV and 10.4 mV at tt.

### Large mirror slowed the response

To cut the offset, the mirror and gain stage devices were grown to W=4 L=4 along with the input pair. That put about 130 fF on the high-impedance node and the 20 mV step delay rose to 110 to 186 ns. The mirror and gain stage went back to W=2 L=2. The pair kept its 32 um2, since the NMOS transconductance is about a third of the pair's and the mirror adds little offset.

### Kickback read through shared thresholds

The first bench held a ramped copy and a stepped copy of the comparator on the same threshold nodes. The steps coupled through the stepped copy's pair onto vwin_lo and vwin_hi and from there onto the ramped vc1, which read as a 140 uV kick. The ramp and the steps are now in separate decks, and the kick is taken as the step in vc1 against an unloaded copy of the filter node across each trip. It is about 1 uV (0.03 fC).

### Flop loads in a metastable state

The flip-flop loads had their clock tied low, and at ff the operating point left one slave latch at mid supply, drawing 30 uA through the comparator's supply. The flops now have their own supply, so the comparator current is measured alone. Their D inputs still load the outputs.

## Output buffer

### Ratioed keeper in the enable latch

The first enable latch held its node with a weak 0.42/1 µm inverter. Against minimum pass gates fed by a kit buffer, the node rose to only 0.74 V while the latch was open, and clk_out never started. The latch feedback now runs through a pass gate that is on only while the latch is shut, so nothing fights the input.

### Shortened first pulse

With a single latch, open while osc and osc_4 were both low, an en edge that arrived with the osc rise left the latch node at mid level when the latch shut. The feedback loop resolved it only as the gate opened, and the first pulse was 45% of the period instead of 50%. A first latch now samples en as osc_4 falls and has the whole low half period to settle. The second latch passes it to the gate only while the gate is shut.

### Second latch shut at ss near 1.2 GHz

The second latch of the gate took en only while osc and osc_4 were both low. At ss the four stages from osc to osc_4 take nearly all of osc's low phase at 1.2 GHz, and the drawn ring's osc, high for 51 to 52 % of its cycle, shortens that phase further. The latch's enable was then above half the supply for only 163 ps of each cycle, too short for the pass into hold to flip the latch against its feedback, so en_gate kept its state and clk_out ran rail to rail with en low (the copy of the gate's bench below, at commit 1e0b029). In the gate's bench (osc at 1.2 GHz and high for 52 % of the period, en toggled at 50 phases) 80 clk_out edges fell where en had been low for four periods, at ss, against none at tt and ff (`signoff sim signoff/khatune.toml outbuf --corner ss` at commit 73e30e7, schematic). The bench that the buffer had, outbuf_enable, toggled en only at 1 GHz and ran only at the crossings.

The second latch now opens after osc_4 falls and shuts as osc_2 rises, two stages before osc_4 rises. The first latch's pmos pass and feedback pass take a new inverter of osc_4 in place of osc_3, so the first latch opens only after osc_4 rises, when the second is shut. At ss and 1.2 GHz the enable is now above half the supply for 293 ps of the 422 ps for which osc_4 is low, and falls 51 ps before osc_4 rises (a copy of the gate's bench that also measures the enable, at commit dca5749, schematic). osc now carries only the first inverter of the delay line, 0.42/0.84 um, where it also carried the nor's 0.6 um nmos and 0.84 um pmos.

The first sizing kept the nor's series pmos at 1.68 um each and the second stage at 0.42/0.84 um. It met the gate's rows, but the larger load on osc_2 raised the osc to clk_out delay of outbuf_enable by 10 % at tt (266.0 to 292.6 ps) and 9 to 11 % at ss and ff (outbuf_enable on that sizing before it was committed, schematic). With the pmos back at 0.84 um and the second stage at 0.6/1.2 um the delay is 271.7, 357.6 and 215.1 ps at tt, ss and ff against 266.0, 351.3 and 208.5 ps before, and the power at 1 GHz 0.676, 0.621 and 0.736 mW against 0.657, 0.604 and 0.716 mW (`python3 -m khatune.spice benches/outbuf_enable.sp` at commits 1e0b029 and dca5749, schematic). The gate's rows hold at tt, ss and ff (`signoff sim signoff/khatune.toml outbuf` at commit dca5749, schematic). Copies of the gate's bench with the clock changed met every row at 1.45 and 1.6 GHz at ss, 1.8 GHz at tt and 2.2 GHz at ff, above the drawn ring's fastest code at each corner. At ss and 1.6 GHz the shortest high pulse is 0.465 of a period, against 0.527 at 1.2 GHz.

## Modulator RTL and co-simulation

### Two ivlng instances in one deck

A deck with one d_cosim instance for each use printed "This VVP simulation has already run and can not be reused" and ngspice died with a segmentation fault, leaving a log without any of its own output. libvvp keeps its engine state in the process and refuses a second start. Loading a renamed copy of libvvp.so and ivlng.vpi through lib_args failed as well (an assertion in codespace_init), because the dynamic linker binds the copy's symbols to the first library. Both uses now run in one image through modulators_cosim, whose output vector is p followed by fine, and the smoke deck has a single d_cosim instance.

### Mixed-case image path

An absolute image path with capitals in sim_args failed with "Unable to open input file" because ngspice 45 lowers the case of sim_args strings (the plusarg +N_INT=11 arrived as +n_int=11). The image is now named in lower case relative to the run folder, where the deck compiles it with a shell command, and the plusarg names are lower case. Commands in .control keep their case, so the absolute source paths there are safe.

### Dither in the second stage

Adding the LSB dither to the second stage kept the mean exact, but a fraction of 0.5 at 16 bits still repeated every 4 cycles, because the dither only passes through a first difference there. The dither was moved to the first stage input, which breaks every short cycle at the cost of a mean offset of half an LSB.

### Slow testbench

The first testbench took 72 s in Icarus, with a 17-bit dither LFSR (a 131071-cycle period per run), 33 modulators and per-cycle loops over arrays. The LFSR is now 15 bits, the statistics sit in one generate block per channel, the bare modulators were reduced to the zero-fraction pair, and the test runs the divider and fine array halves as two vvp processes side by side, which takes about 6 s.

### Redundant dither gate

A copy of mash11 without its dither gate still passed every check, because the zero-fraction branch already clears both stages and the output. The gate was removed, and the zero-fraction checks were shown to fail against a copy that keeps accumulating at a zero fraction.

### Signed and unsigned compares

The first testbench reported the highest p as −99, because comparing the unsigned p with a signed int made the compare unsigned. The outputs are now copied into int variables before they are compared.

## Closed loop

### XSPICE halved the time step

The first loop deck took 7752 time points and 30651 iterations for 80 ns, against 4271 points for the same deck with the modulators held as static levels, and a quarter of its steps were rejected. ngspice sets trtol to 1 wherever an XSPICE device is present (even an idle d_pullup did it), so its truncation check cut the step at every ring edge. `set xtrtol=7` in the start-up file puts trtol back to the analog default, and the deck now takes the same time points as the analog-only one.

### The default solver

ngspice 45 here factors with its Sparse solver unless a deck asks for KLU. With `.option klu` and device bypass the loop deck ran 80 ns in 48 s against 89 s, and 4 µs in about 42 minutes of one core at tt. Bypass was later dropped (see the next entry); it had saved 17% of the time (100 ns of the loop deck in 111 s against 133 s). In the CI sign-off run of 2026-12-20 the 4 µs loop took 4007 s of one core at tt.

### A false operating point at ff

The first loop run at ff did not lock: the ring ran up to 1.59 GHz while vctrl sat at the ground rail. Its operating point had fallen back on gmin stepping and stopped on a state that is no solution (vmid at 6 mV and the ladder's last tap at 0.4 mV on a resistor ladder from 1.89 V, and the hold buffer's output at 0.76 V with its input at 1.89 V). The bias then came up over about 300 ns, so the code search, whose trials last 40 ns, saw the ring at about 1.0 GHz before its current had settled, chose mid 8, and the loop started with C1 near 0 V. The same deck without device bypass converges directly to the right state. Bypass is gone from the loop's options, and every deck of the loop bench now fails unless vmid is at vdd/2 at its operating point.

### Code search on the whole core

The first code search ran the whole core for each trial, 40 s a trial and 13 minutes for the search. The search now runs the oscillator side alone (bias, ring, held filter, divider and output buffer with their loads), about 8 s a trial.

### Ring drift pulled the first loop off

The first closed-loop run at tt did not lock: the phase error drifted to +2 ns in the first microsecond and vctrl ran to 1.66 V, where the ring's V-to-I stage has no gain left. The ring alone, started from its operating point at the same codes, drifted from 1.0006 to 0.9873 GHz over 250 ns. The bottoms of the fine array's mim1 extension capacitors float while mim1 is low and were pumped from +0.1 to -0.24 V through their junctions. The code search, at 30 ns a trial, saw the ring before the drift. The ring now holds those bottoms at vdd and gives the off MIM bottoms a DC path, and the loop locked at tt.

### Start phase error off by half a nanosecond

The loop started with 0.58 ns and then 1.52 ns of phase error against the 1 ns that the divider's start was placed for. The modulators' outputs stayed unknown until their first falling reference edge, so the fine lines sat at mid-rail for up to 10 ns, and the reference's phase, which differs between the placing run and the loop, moved the ring by half a cycle before the divider was released. The modulators now show their plain code combinationally while start is low, and the placing run is the loop's own deck held open. In the CI sign-off run of 2026-12-20 the start error was 999, 1000 and 1001 ps at tt, ss and ff.

### Fine interpolation over one code

The search interpolated the fine word between two neighbouring codes, whose frequencies differ by about 600 ppm, while a 20 ns trial resolves about 100 ppm. One run read codes 130 and 131 as 5 kHz apart. The word is now interpolated over four codes, and each trial settles 10 ns and counts 20 cycles.

### Code search vectors lost with their plot

The first one-process code search kept its state (band, mid code, frequencies) in control-language vectors. Each transient makes a plot of its own, and `destroy all` after a trial removed the vectors made while that plot was current, so the band decision read an undefined frequency and every later trial ran on band 0. A vector named `vctrl` also stood for the node of that name and printed a whole waveform. The search now copies each trial's frequency out through a variable, keeps every vector that outlives a trial in the const plot, and names them `code_*`.

### Search started at fine code 1

The search's netlist set every code line low before the control section moved them, so the band and mid trials ran at array code 0 (fine code 1) rather than mid array, about 9% faster than intended. The band search then chose a band one step away from the first loop's and put the fine word at its clamp. The deck now sets the array to 127 with one dither cell on before the first trial.

### Behavioural divider counted by eight before its first edge

In the settling run the divider's modulus latch started at 0, so the behavioural divider ran at a modulus of 8 until its first edge, and the first compared edge came 1.3 ns early instead of 1 ns late. The latch now loads the held modulus at time zero.

### Modulus unknown at loop close

The settling run's reference started at the first compared edge, so the modulus register of the divider's modulator had seen no falling reference edge when start rose at loop close. p was then unknown, the behavioural divider read it as mid-level lines and counted 11.5 ring cycles, and the first compared cycle grew the 1 ns start error to 2.4 ns. The reference now runs one period ahead of the first compared edge.

### Slow tail of the settling run

With R1·C1 near 1 us, the response to the 1 ns start has a tail of about 1.2 us after the first undershoot. In a 4 us settling run at ss the mean phase error still moved by 59.6 ps between the last two fraction patterns (limit 50 ps), and the lock decision failed. The settling run is now 5 us after loop close.

### CPU time of two side-by-side runs counted twice

The two transistor runs with offsets of +150 and -150 ps run side by side, and each took its CPU time from the process's children. The second to finish therefore counted both. Each run now takes its own child's usage from wait4.

## Model

### Modulus taken at the rising reference edge

The first model applied each cycle's p from the reference rising edge. In lock the divider's end of count sits within a ring period or two of that edge, and the MASH moves it by whole ring periods, so two ends of count often fell into one reference period and none into the next. One p was then used twice and its neighbour never, the count no longer followed the modulator, and at 10 + 1/128 the ring wandered by about 1.6 ns rms around a frequency 10.016 times the reference. The modulus register changes on the falling reference edge, so the model now changes p there, half a period from where ends of count cluster. The same run then locks at 10.0078 times the reference with about 10 ps rms of phase wander.

### Fine weights read after a large code change

The first ring deck measured each fine bit against code 0 held right after mid 63. Fine bit 0 came out at 0.83 ps of period, against 0.67 ps for the step between codes 128 and 129 held longer in both orders, because the mid bank had not settled from its own change and the ring drifts by a few hundred ppm over its first microsecond. Each code is now held between two holds of the centre code and read against their mean, with bit 7 and mid bit 5 taken as the centre against code 0.

### Fault patch against an older pump

The planted fault pump_mirror_short was written against the pump before its headroom change, so in the first CI run with both its patch no longer applied and the fault check failed. The patch now narrows the present mirror (w = 90.06 against 94.56).

### Deck time-out under a loaded machine

The model bench gave each of its block decks 30 minutes. In the first CI run with every bench of this work, 23 ngspice processes shared eight cores, and the first ring deck had not finished after 30 minutes at tt and ss, so the model bench failed at every corner although it meets its rows when run alone. A deck now has 100 minutes, inside the bench's own limit of 110.

### Control gain taken in one direction

The ring decks stepped vctrl once through five levels from vmid − 0.45 V to vmid + 0.45 V at the end of each band's run and fitted a quadratic to them. The ring still drifts by several hundred ppm over that run (the centre holds of band 0 spread by 860 ppm at tt), and a drift that slows down adds curvature of its own. When the decks were split in two so that a band's runs go side by side, the vctrl steps came about 250 ns earlier in band 0's run and its curvature k2 doubled, from −0.0010 to −0.0021 per V² (`benches/model.py --corner tt`, schematic). The worst bandwidth then moved from 2.32 MHz at channel 10 to 2.10 MHz at channel 12. Each end of the range is now held between two holds at vmid and read against their mean, as the codes are, and k1 and k2 are the quadratic through the two ends and vmid.

### Retry band at the top of the range at ff

With the ring current generator the ring runs faster at ff and −40 °C, and band 1's slowest code reaches only 1.2204 GHz at vmid and 1.2041 GHz at vmid − 0.45 V (ring bench at commit ec92c3c, schematic). The logic bench's case retry_after_failed_band takes the first channel between two band centres, which at ff is N = 12, forces the first band (2) to fail and retries on band 1, which cannot come down to 1.2 GHz, so the lock flag is never set and the model bench counts the case as 200 µs (`benches/model.py --corner ff` at commit a8e7cb3). Only band 2 reaches that channel at ff. Not fixed yet: band 1 needs a slower bottom at ff (a heavier top mid bit on the fast bands, or less current from the generator at −40 °C), and the row lock_time is pending. The ring sized for band cover (Ring oscillator, Band cover between MIM centres) brings band 1's slowest code at ff to 1.1315 GHz at vmid and 1.1129 GHz at vmid − 0.45 V, so 1.2 GHz lies in bands 1 and 2 there (characterisation run at commit 49c18f9, schematic). The model bench has not been run on that ring.

### Ring holds started from their operating points

The model's ring decks settled each code inside one long transient between centre holds, which cost about 16 CPU-minutes a corner (987 s at tt at commit 5af6b38). Each code now runs its own short transient from its operating point, so the ring's start is the same for every code and cancels in their differences. The ring started that way runs 0.4 to 0.6% fast over its first periods and settles with a time constant near 12 ns, so each band's periods are scaled by the ratio of its settled period to its period over the holds' edges, from one 40 ns hold a band. The settled centres then agree with the old fit's within 0.1% (model-tt-8 against model-old-tt-1). The first holds' stop times were written to six digits, which fell up to 5 ppm short of the reader's check, and are now written in full.

### Fine array read as a linear bank

The first fit of the new bench took each fine bit from code 128 to 128 + 2^k and added the bits linearly. Checked at the codes in use (band 1 mid 41 and band 2 mid 0 at tt, model-tt-3 at commit fe572e1), the model missed the step at the 63/64 carry by −108% and −119%, because the array's and cells' step shrinks as that stage's load grows (0.68 ps a code at code 1 against 0.56 ps at code 253 on band 1) and as the mid load falls. A curvature of the array's own load brought the worst case to +29% (commit c350d79), a coupling between the array's and the mid load to +17% (d52ff65), and bit 6 taken from its own 63/64 carry to −6.2% (127a6ab). At e867de0 the worst case is +4.56% at band 1's 31/32 carry, and a 0.07% change of the holds' time step moved that case by 5%, so single-code steps between two holds of four periods scatter by a few percent. The row model_fine_step stays unmet at tt, since the holds would need more periods or a tighter solver tolerance to resolve it, and the CPU budget has no room for either.

### Carry switches bunched in phase

The carry's time step changes with the moment in the ring's cycle at which the lines switch, from about −25 to +3 ps a crossing at tt. The first runs stepped each switch by a sixteenth of the period over the holds' edges, which is 0.6% short of the settled ring, so the 16 switches covered only 0.02 to 0.41 of the cycle and gave −0.58 and −6.75 ps on band 1 and band 2 (model-tt-3). A longer run that met the phases in order read −1.79 ps on band 1 against −4.44 ps in a run that met them out of order, because the ring's slow drift then read as a phase dependence. The switches now step by seven sixteenths of the settled period from the first fit, and the mean is taken over the measured phases, so that the bench gives −3.73 and −6.96 ps against −3.70 and −7.61 ps in a run of 32 crossings at the reference rate (carry-long-tt-3).

### Carry crossing at tt

With the steps measured at phases spread over the whole cycle, one 127/128 crossing moves the ring by −3.73 ps on band 1 at mid 41 (the code for 10 + 1/128) and −6.96 ps on band 2 at mid 0 at tt (model-tt-8, commit e867de0, schematic), against 1.37 ps either way for the row carry_crossing. Most of it comes from crossings that fall between about 0.75 and 1.0 of the cycle after osc rises, where one crossing moves the ring by 10 to 25 ps. The ring_carry bench read −0.91 ps at tt on band 1 at mid 39 from the mean frequency of a toggled run against two held ones. The two methods were not run side by side on one code here, so that difference is not explained. The row is unmet at tt, and the carry is crossed only at tracker steps. Balancing the lines' timing against the ring's phase, or segmenting the upper fine bits so that a carry swaps 32 units rather than 255, is the next step.

On the resized ring, whose fine unit is 1.5 µm, the crossing moves the ring by −13.56, −19.27 and −6.35 ps at tt, ss and ff on the worst band in use (the clean-clone CI of commit 31fa483, schematic), and the row misses at every corner. The three attempts are recorded above: lines loaded by their own weight (−30.5 ps at tt), matched line drivers with dummy loads (−0.91 ps at tt at one phase of the cycle, −2.51 ps at ss), and the mean over crossings spread across the cycle, which is the figure that the row now takes.

### Fine step check below its own scatter

The row model_fine_step compares single array steps of about 0.06% of the period, so ±2% of a step is about 1e-5 of the period (10 fs at 1 GHz). Each attempt is listed with its figures, all on the schematic.

1. The check holds of four periods at period / 80 (commit 4b24bc6) gave +4.56% at tt (model-tt-10), −4.71% at ss (model-ss-1, commit bad73c2) and +7.39% at ff (model-ff-2). A change of 0.07% in the holds' time step moved single steps by up to 5%. The code 1 and code 253 pairs of band 1 at tt held for 16 periods (run folder model2/probe-1) showed why. At period / 80 the step read from one period to the next scattered by ±40 fs about 694 fs, and at period / 160 by ±3 fs. The run at period / 160 thinned to every other point scattered as much when its edges were placed by the cubic through four points, but within ±2 fs when they were placed by the area under the edge. The run at period / 80 scattered by ±40 fs with either, so its own solution moves the edges, and only a finer time step removes that. The fit's bits carry the same scatter, and the model's step at the 31/32 carry is the difference of six of them.
2. The precise holds and the checks now run at period / 160 over two periods, and round 3 holds the code 1 pair again on a step 0.07% finer. At tt (model2/model-tt-1, commit 69d6f2e) the repeat agreed within 0.38%, the carries and the cell within 1.7%, and the ends of the array came out low: −2.85% and −2.17% at codes 1 and 253 on band 1, −4.28% and −2.52% on band 2. The quadratic law had also missed both ends of the array in the fit by −0.3 to −1.0%, so the step does not fall linearly with the code.
3. The array's law has a cubic term, fitted with its curvature exactly to array codes 0 and 255. The same holds read again gave −1.82% at tt, and the runs at commit e8e266d gave −1.82% at tt (model2/model-tt-3), −2.54% at ss (model2/model-ss-3, band 1 mid 0, code 1, repeat +0.07%) and +3.68% at ff (model2/model-ff-3, band 2 mid 63, 31/32 carry), where the repeat itself moved by up to 1.83%.

A cubic term on the whole period, fitted exactly to mid 0 and mid 63 as well, was tried by refitting the holds of model2/model-ss-3. It moved band 1's steps at mid 0 up by 3 to 5% and was dropped. The step at code 1 on the slowest band in use at ss, at mid 0 where the mid load is smallest, is still 2.5% below the measured one. The coupling between the array and the mid load is one product fitted to the two crossed ends, and a second term for it is the next step. At ff the code 1 repeat moves by 1.1 to 1.8%, so period / 160 does not yet resolve ±2% of a step there, and the +3.68% at ff is within about twice that scatter. The row stays unmet at ss and ff with these figures.

On the resized ring (the clean-clone CI of commit 31fa483, schematic) the same bench gives +3.48% at tt (repeat 0.14%), −0.89% at ss (repeat 0.02%) and +2.99% at ff (repeat 0.61%), so the row is met at ss and missed at tt and ff by more than its checks' own scatter. The array law, not the check, is what misses there, and the row stays in the pending list with these figures.

## Control logic

### Lock judged by a 1 ns phase error

The logic bench first took a phase error within 1 ns over 512 cycles as its evidence of lock. On 10 + 1/128 the largest error came out at 1.008 ns, because each step of the divider's modulus moves the divider edge by whole ring periods. The bench now bounds the error by the detector's own 3 ns wide threshold and requires one divider edge in every reference cycle.

### Old lock flag read as the new lock

The ratio change case waited for the lock flag right after its write, while the flag of the old channel was still up for the three cycles that the restart takes to reach the lock detector, and it timed a relock of 0 µs. The case now waits for the flag to drop before it waits for the new lock.

### Products in the band search's decision path

The first band search compared each count with its target through products up to 48 bits wide, formed in the cycle that ended the count. Mapped by Yosys onto the kit's standard cells at ss, 100 °C and 1.60 V and timed by OpenSTA before placement, that path took 34 ns against the 10 ns reference period. Each search now turns its target into whole counts once at its start, forms the one product with a band ratio by shift and add, and registers every comparison before the decision uses it, which costs four cycles a count and eight more for a MIM decision. The same unplaced timing still shows about −2.7 ns on 30-bit additions, which is left to the flow's timing-driven mapping.

### Half-period paths into the modulators

The channel and the fine word left rising-edge registers for the modulators' falling-edge flip-flops through the modulators' adders, an 11 ns path in the same unplaced timing against half a period. Both now pass through falling-edge copies in the top, so the path has a whole period. The modulators' own adders still take about 11 ns from one falling edge to the next in that timing, 1.5 ns over the period, which is also left to the flow.

### Forced flags that hid the model's own

The cases that force the first acquire to fail first replaced the model's wide flag for the whole case, so after the retry the lock detector never saw the model's own flag. A new case that lets the first acquire run out its time at N = 10.5 then reported a lock on the retry, although the retry ran on band 0, whose slowest code reaches only 1.063 GHz at tt. With the model's flag passed through outside the forced cycles, that retry ends in cal_fail as the sequence prescribes, because the target sits near the centre of band 1 and neither neighbour reaches it. The forced cases now add their flags to the model's, and the time-out case uses a target between two band centres, where both bands reach.

### Detector released on the loop-close edge

The bench released the model's detector on the reference edge that closes the loop, so the model compared that edge with the divider's first edge. On the chip rst_pfd comes from a flip-flop on that edge and clears the detector's flip-flops asynchronously, so the edge finds them still in reset and the first comparison is the divider's edge. The two starts drive vctrl to opposite sides: over the first 1,000 cycles after the close at N = 10.0 the control voltage rose to 1.675 V with the wrong release and fell to 0.144 V with the chip's (model with the typical fit, driven by the logic bench's harness in a one-off probe). The bench now releases the model's detector just after the edge on which rst_pfd falls. The lock flag times did not change, since the loop settles within the 4 µs settle step either way.

### Cal fields read under a running search

The band search read log2 M and the gaps from the cal register on every cycle, so a write during a search changed the count window and the thresholds part way through it. At N = 10.0 a write of log2 M = 10 and gaps of 255 during the MIM decision or during the mid search ended without a lock flag. Each search now latches both fields on its first cycle and derives its thresholds from the latched window, so such a write acts from the next search on, and the same starts lock on the same cycle and code as with no write.

### Tracker stalled by a shorter interval

The tracker stepped when its count equalled the terminal count of the interval. A change from 2048 cycles to 4 with the count at about 1,000 left the count above the new terminal, so it ran on to 4,095 and wrapped, and the word did not move for about 3,000 cycles. The compare is now a less-than, so the count steps on the next cycle after such a write.

### Failed calibration tested with a stuck flag

The case for a calibration that can't succeed held wide high for the whole case, which tests a stuck detector and never runs the search's saturation or the check at code 0 with the model's own flags. It now runs N = 12.0 on a ring whose periods are all scaled by 1.89, so that its fastest code runs at 0.96 GHz. Both searches end on mid 0 after counting code 0, each acquire ends at its first loss indication, and cal_fail comes 88.64 µs after reset with the gate never open (model, typical fit).

### Bench model taken from another tree

cocotb's runner hands the bench's own sys.path to the simulator's Python and drops the PYTHONPATH that the bench gave it, so the cases imported khatune from the editable install, which pointed at another checkout. The bench now puts its own tree first on its sys.path, and the harness refuses to run with a model from outside that tree.

### Array code through a decrement

The array code was the word's high byte less one, formed after the falling-edge copy of the word with no register, and the dither lines passed a multiplexer from start. In the routed block at the slow library the eight array lines arrived between 7.73 and 9.52 ns after the reference's rising edge, so a carry passed through codes far from either side for up to 1.8 ns, and with the dither lines the spread was 5.57 ns, since start reached them from the rising edge (`python3 flow/flow.py` on commit a4c10e4 with the arrival report of the next commit, routed, OpenRCX extraction). The array code is now registered beside the word's copy, the cells' register is reset by start, and p is registered with its held value, so every line into the core leaves a flip-flop directly.

### A search's done taken by the next sequence

A restart or a disable left a running band search to finish. When the restart came 505 cycles before the search's end, the old search set done on the very edge on which the new sequence entered its search, and the sequencer closed the loop on the new search's start codes (2, 32) while the new search went on moving them with hold low. The logic bench's case restart_at_search_end found it at one offset of the fourteen (the search pulse one cycle before the old search's end), with no lock flag on the new channel. The sequencer now sends an abort pulse on a restart or a disable, which stops the search and clears its done, and the band search's clock gate opens for it.

### Reset with no edge in two testbenches

The package's start-up and register testbenches held presetn low from time zero. Icarus applies an asynchronous reset only on an edge of it, and before the clock gates the first rising clock edge in reset cleared the flip-flops anyway. With the settings' clock gated, no edge reached them in reset, so log2 M stayed unknown and the first count of the search never ended. Both testbenches now give presetn a falling edge, as the others do.

### APB read path through the stock port buffers

The first routed block with the clock gates (`signoff sim signoff/khatune.toml flow` on commit fc3902f) missed setup at the slow corner by 0.0105 ns on the read from paddr to prdata, a port-to-port path with a 4 ns budget that had 0.066 ns before. The RTL of the read is unchanged, and the placement moved enough to lose the margin. The stock flow buffers every port with the kit's delay buffer clkdlybuf4s15_1, and the path crossed one of about 0.45 ns at each end. The ports are now buffered with buf_2, and the same bench on commit 40f7632 gives 0.194 ns.

## Sign-off run

### Sign-off time

The clean-clone `.ci/run` of commit d067cf8 took 6716 s for the sign-off alone, against the plan's 40 minutes. It ran about 590 CPU-minutes on eight cores, so even a perfect packing would have needed 74 minutes. Three things stretched it further. The ring_carry deck ran its five transients one after another in one ngspice process (about 1400 s of CPU a corner) and started only after 70 minutes, the loop bench's chain of single runs (about 1600 s of CPU) shared the cores with up to forty other processes and took 68 minutes, and the model's fault run repeated its longest ring deck alone at the end (845 s).

- The ring_carry cases now run as five processes side by side (`benches/ring_carry.py`). At tt they took 291 s of wall time and gave the same figures as the single deck to six digits (carry −0.780 ps).
- Each of the model's band decks is split in two, the fine codes with the cell step and the mid codes with the vctrl holds, so that its nine decks run at once and the fault run takes half a band's time. The ring decks use KLU, which ran about 10 % faster than the default solver on a part of the ring bench's sweep.
- The ring, model and ring_carry benches start their ngspice runs at nice 10, so that the loop bench's single runs keep a whole core.
- Each ngspice run of the kit's models holds about 350 to 450 MB. With the ring bench at six runs a corner beside the model's nine decks a corner, and a whole-loop run of 4.5 GB on the same machine, the machine ran out of its 23 GB during a CI run and the kernel stopped the whole-loop runs. The ring bench now keeps only v(osc) in memory and takes four runs a corner in CI.
- Raising the ring bench's sweep step from 20 to 40 ps moved the frequency at band 0 by up to 1 % and a mid step by up to 22 %, and device bypass moved it by 0.27 %, so both were dropped. Static code lines driven through 1 kΩ in place of kit buffers saved only 15 % of a sweep's time and were dropped as well.

### Model bench past its time-out

In the clean-clone `.ci/run` of commit ca7e236 the model bench at tt and at ff ran past its 60-minute time-out and printed nothing, so every model row at those corners failed there. Its rounds took 425, 1467, 1173 and 478 s of wall time at tt with the load near 14 on eight cores, and the run at ss, which has no jitter estimate, ended at 3160 s. On that machine one ngspice run of the ring_top deck took 52 s of CPU with the machine nearly idle, against 17 s recorded for the same deck earlier, and the model, loop and ring benches had each gained a control deck of about 270 to 310 s of CPU. The time-out is now 90 minutes, and `.ci/run` gives the model bench half the cores in place of a quarter, so that its four holds decks run at once, which has not been tried in a whole run. That does not bring the whole run within its 120 minutes on such a machine, because the fault pump_mirror_short reruns the model bench at tt once every other bench has ended. A cheaper model bench, or a model row that a shorter bench can move, is still needed.

### Pending rows under stretch rows

The project's CI run of commit 7ce1eae failed after 6562 s on one item only. At ss the ramp's channel 10 + 1/128 is out of the drawn ring's reach, so neither the 5 ms nor the 2 ms ramp printed its slips there, and both pairs of rows had pending rows. The 2 ms rows are stretch rows, which fail nothing when they miss or print nothing, so signoff found nothing failing under their pending rows and failed the run. Their pending rows are removed, and the text of the 5 ms rows says that the 2 ms ramp misses for the same cause. The whole `.ci/run` of commit f4731c0 then ended SIGNOFF OPEN.

### Faults that reran the longest benches

The fault pump_mirror_short reran the whole model bench at tt through the spur row, and divider_p1_keeper_strong reran the loop bench at tt through lock_typical, each after every other bench had ended. The first is now aimed at the pump bench's pump_match_mid, which reads 5.04 % on the patched copy at tt, and the second at the divider bench's divider_counts, with 37 wrong counts of 48 at 1.75 GHz. In the whole `.ci/run` of commit f4731c0 the four faults took 720 s of CPU together, and the sign-off ended after 4371 s, against 6562 s for the project's run of commit 7ce1eae.

### Loop bench time

The loop bench took about 25 CPU-minutes a corner in the clean-clone CI run, and 724 s of CPU at tt on a loaded eight-core machine (commit e2cf324, schematic), of which the settling run took 404 s and the code search 120 s. The settling run held its step at 20 ps for the whole 5 µs, although it has no node faster than the 100 MHz reference. A longer step alone failed. The behavioural divider's edge was a tanh of the phase integrator, which ngspice evaluates only at its time points, so with a 200 ps maximum step each divider edge fell on whichever point came after the phase crossing, and the per-cycle phase error of the first microsecond moved by up to 470 ps. A 1 pF capacitor on the edge's node did not make the truncation-error control shorten the step there. The detector's and the buffers' node charges lie below the default chgtol as well, and with chgtol at 1e-16 the error still came to 46 ps rms.

- The divider's edges now come from a `d_osc` on the same rate as the phase integrator, through a `dac_bridge` into the kit buffer, so that each edge is an event at its own time, and the modulus is latched at that event. The deck runs with `trtol=1` and a 200 ps maximum step. Over the first microsecond the per-cycle phase error moved by at most 7.6, 6.7 and 5.5 ps (2.5, 3.3 and 2.3 ps rms) at tt, ss and ff against the same deck at a 20 ps step, and the run took 30 to 39 s of CPU against 78 to 80 s. The margin is narrow on one side: with `trtol=2` the error came to 170 ps rms, while `trtol=0.5` gave 1.9 ps rms for 15 % more time.
- `d_osc` takes the rate that it sees at the operating point for its first edge, and there the modulators' lines are still unknown, which placed that edge 250 ps early. The rate is now held at its start value for the first 100 ps.
- The code search restarted the ring from its operating point in each of 17 trials and counted 12 or 40 cycles after 8 ns. The ring's frequency still drifts by about 0.8 % over its first 20 ns, and twelve cycles are no whole number of divider periods, whose load pulls alternate ring periods by about 1 ps. The search is now one transient that stops for each trial (`stop when`, `alter`, `resume`), measures one or two whole divider periods after 2 ns, and waits 30 ns after a change of vctrl, whose follower settles over about 40 ns.

With these changes the bench took 461 s of CPU at tt, 424 s at ss and 519 s at ff (commit 8a0f790, schematic, each run beside the three whole-loop runs). At tt the static phase error moved from −18.9 to −16.2 ps and the phase-step agreement from 9.1 to 8.6 % (both relative to the run's own start error), and the loop locked in both runs.

The whole loop on transistors (`make loop-full`) kept every node of the core in memory, about 4.5 GB a run, and was stopped by the kernel beside a CI run. Its decks now save only the vectors that the bench reads, about 520 MB a run.

The first whole-loop runs with the smaller memory (commit e2cf324) ran to their end at tt and ss and then failed the check that they had reached their stop. The deck writes the stop to nine digits, a few fs short of the unrounded sum that the check used, and ngspice's last point can fall a rounding error short of the stop that it was given, after which the lock window ended past the waveform. The stop is now taken as the deck writes it, and the windows end at the last time point. The figures of those two runs were taken again from their own waveforms with the corrected code.

## Ring bench

### Ring bench over its CPU budget

The ring bench counted every mid code for 7 ns at vmid and again at both ends of the control range, each end in its own run, and ran 16 ngspice processes a corner. At tt it took 1154 s of CPU on a machine shared with other work (`KHATUNE_RING_JOBS=1 nice -n 5 python3 benches/ring.py --corner tt` at commit 5af6b38, schematic), about 396,000 time points, against about 61 CPU-minutes a corner in the clean-clone CI. The bench now sizes every window and time step from its band's end codes, measures the ends of the control range at five mid codes and joins their ratios to vmid between them, and runs the three temperatures of a band in one process with the fine codes. At tt it took 529 s of CPU and about 163,000 time points (`KHATUNE_RING_JOBS=2 nice -n 5 python3 benches/ring.py --corner tt` at commit 16cf1e5, schematic), 41 % of the points and 46 % of the CPU of the bench it replaced. The same run at commit d9678bf gave the same figures and time points and took 683 s while the machine was busier, so the points are the steadier measure. That is about 27 to 36 CPU-minutes a corner in the CI's terms, over the 12 allowed, and the budget is not met. Of the points, the four sweeps take 100,000, the fine and drift runs 59,000 and the end codes 4,000.

### Sweep step of 20 ps

The coarse sweeps stepped at 20 ps at every corner, 28 steps a period of band 0's fastest code at tt and about 20 at ff. A run of band 0 mid 0 at tt (the band 0 sweep deck of the bench, schematic) read 1.8136 GHz at 20 ps, 1.8190 GHz at 10 ps and 1.8199 GHz at 7 ps, and pairs of periods scattered by 2.3e-4 rms at 20 ps, 1.0e-4 at 13.7 ps, 3.7e-5 at 12.1 ps and 2.8e-5 at 10 ps. One pair of periods at 20 ps then moves a band overlap by several points of the step. Every run now gives its fastest code 45 steps a period.

### Ends of the control range read 20 ns after a step

With the ends of the control range counted in the sweep's own run, 20 ns after a step of the control voltage, every code's span read 5 to 8 % short (band 0's gain 2.19 against 2.25 %/V) and the least overlap fell to 60.2 % against 74.2 % (commit 95fc88c at tt, schematic). After a step of 0.45 V at band 0 mid 32 the ring was still 6 % of its step short after 20 ns and settled with a time constant near 9 ns. The ends now run from their own operating points with the schedule of a run at vmid, so the start and the jumps between codes drop out of their ratios, and band 0's gain reads 2.25 %/V.

### Side codes after a jump

A jump of 16 mid codes moves the ring by about 15 %, and 1.5 ns after it the ring was still thousands of ppm from its end value, since units turning on settle slowly and the bias nodes pull the ring back by about 1.5 % of any step with a time constant near 9 ns. Settling is now set by the units that switch on and off, at least 5 ns between side codes, and the slow pull drops out of the ratios.

### Fine steps after a jump

The fine codes ran in rising order with no stepping stones, so a carry pair often followed a jump of 4 to 8 % (code 64 to 127, 128 to 252). The ring then drifted by hundreds of ppm through the pair, and the fine steps scattered by up to 30 % (fine_step 1.347 MHz against 1.197 MHz, band 2's step at 253 1.35 MHz against 0.55 MHz, commit 95fc88c at tt). The steps are now measured in palindromes, each after a wait for the slow pull to fall below 1e-4, and fine_step reads 1.162 MHz against 1.196 MHz in the full characterisation (`benches/ring.py --full` at commit 8943945, tt, schematic).

### Drift run stopped on a code edge

A drift run at another temperature stops at the end of the codes in use, which is the next segment's code edge. Written to 12 digits against the edge's 15, the stop fell 3e-21 s after the edge, and ngspice stopped with a time step too small. The stop is now written as the edges are.

### End codes counted during start-up

The slowest band's ring at tt gave its first edge 10.6 ns after its operating point, so the end code counted from 8 ns read its start-up pair 4.7 % fast, close to the windows' margin. The end codes now start 12 ns in and count their last pair of periods.

### Fine run too early after its start

The fine runs started counting 20 ns after their operating point, and at tt band 2 mid 0 read 0.983384 GHz against 0.981358 GHz in the sweep, 2.07e-3 apart against the bench's 2e-3. They now start 30 ns in.

## Drawn ring

### Range of the extracted ring at ss

The drawn ring's extraction puts 243, 106 and 104 fF of wiring on s1, s2 and s3, against the floorplan's estimate of 97, 27 and 31 fF. Most of s1's excess is coupling to the fine code lines, which cross the gate of every unit, and the poly and local interconnect of the 258 units. On the extraction, the ring bench at ss puts the fastest code at 1.052 GHz at vmid (range_high asks for 1.2 GHz) and leaves 12.3 % of the top of 0.9 to 1.2 GHz uncovered, while the slowest code at ff runs at 0.850 GHz (commit af75dbc, `signoff run` in a clean clone, extracted). The schematic with the floorplan's loads gave 1.244 and 0.887 GHz.

Three sizings were tried on the schematic with the extraction's net loads written as capacitors to ground, in a deck that reads the fastest code at ss and the slowest at ff at vmid with the ring's own bias block. That deck reads 0.992 and 0.803 GHz for the drawn sizes, against 1.052 and 0.850 GHz on the extraction, so it is about 6 % slow at both ends.

| Try | Stages | MIM area, mid length | Fastest at ss | Slowest at ff |
|---|---|---|---|---|
| 1 | 1.3 times (starve devices, pull-up and pull-down) | as drawn | 1.215 GHz | 1.018 GHz |
| 2 | 1.3 times | 1.3 times | 1.166 GHz | 0.873 GHz |
| 3 | 1.3 times | 1.5 times | 1.136 GHz | 0.799 GHz |

The slowest code is set by the starve current, so stronger stages move both ends together, and only more bank capacitance widens the ratio between them. Try 3, scaled to the extraction, gives about 1.20 and 0.85 GHz, which leaves no margin at ss, and its 1.5 times larger banks cut the fine reach in proportion where fine_drift at ff is already short. The next step is less fixed load on the stage nodes in the layout (code lines moved off the unit gates, stage nodes on a higher metal), then the sizing. Neither was drawn, so range_high and cover_gap at ss stay unmet on the drawn ring.

### Wiring at nominal capacitance at every corner

signoff extracts the drawn ring once, at nominal capacitance, and its corner settings reach only the kit's capacitor models, so every bench simulated the same wiring at tt, ss and ff. Magic's high style puts 352, 155 and 152 fF on s1, s2 and s3 against the nominal 243, 106 and 104 fF (`make ring-layout` at commit a69593d). The ring is now extracted at each corner's capacitance and every bench simulates its own corner's netlist. On its ss extraction the fastest code at ss runs at 0.959 GHz at vmid, against 1.052 GHz on the nominal extraction (CI e306c9d), and 21.4 % of 0.9 to 1.2 GHz is out of reach (`signoff sim signoff/khatune.toml ring --corner ss` at commit 57f94af, extracted). The fix corrects the figures, not the design, so range_high and cover_gap at ss are further from their limits than before.

### Drift at ff on the extracted ring

On the extraction the ring drifts by 10.4 % from −40 to 125 °C at ff, against 7.0 % on the schematic with the floorplan's loads and the same bias (ring bench at ff on commit 727d058 with the bias change, schematic). The fine reach from mid code is 7.2 %, so fine_drift reads 0.69 against 1.10 on the schematic (commit af75dbc, extracted). The slower ring locks the channels on other bands at ff than the schematic did, and the cause of the larger drift has not been traced yet. No change was tried for it here.

### Drawn ring: sizing from the period model

The period model (Ring period model) puts the drawn ring's fastest code at ss at 0.962 GHz and its slowest at ff at 0.869 GHz on the corner extractions, against at least 1.26 GHz and at most 0.86 GHz. Three sizings were chosen with it and run on the schematic, each at tt, ss and ff with lumped capacitance on s1, s2 and s3 for the wiring of a lighter layout, by `python3 benches/period.py --corner C --sizes SIZES --wire W --reach --out build/period/runs/NAME` at commit aca2794 (the third at d3382c7, whose bench writes the same decks). The lighter layout keeps 0.632 of each corner's extracted stage-node wiring: on the nominal extraction the stage's poly comes off the fine bank (55 fF on s1), two thirds of the code lines' coupling comes off the unit gates (45 fF on s1, 10 fF each on s2 and s3) and a third of the unit bottoms' (27 fF on s1, 10 fF each on s2 and s3), which leaves 287 of 454 fF, and the same share is taken of the high and low extractions. That is 95.4, 138.5 and 78.1 fF on each node at tt, ss and ff. The larger devices' own wiring is not added.

With the same ΣC lumped to vss, the schematic runs slower than the extraction, so each code's schematic period is also given times the present ring's ratio of extracted to schematic period at that corner (model, 0.901 to 0.932 at tt, 0.862 to 0.928 at ss and 0.913 to 0.933 at ff from the fastest to the slowest code). The model's own prediction scales the extracted fit: k and the tiers divided by the stage's strength, the tiers times their unit capacitance, and half of T0 divided by the stage's strength. The reach and the mid steps in the table are the schematic's, and the residual, gaps and overlaps are taken after the extraction ratio. They take vctrl's two ends at MIM 0 and 3 and mid 0 and 63, interpolated between them, and the residual is judged at the fastest code at or below 1.2 GHz. The fine step is the mean LSB there, not the largest carry. The supply current is the deck's (ring, bias block, first stages of the divider and output buffer, code buffers) at the code nearest 1.0 GHz at tt, against 4.33 mA for the present ring on the schematic with the tt extraction's wiring lumped (`--corner tt --wire 151.4`, run a0-tt). Core power adds the difference at 1.8 V to the 9.45 mW measured in lock at tt (CI e306c9d).

| Try | Sizes | Corner | Model, fastest and slowest | Schematic | Times the extraction ratio | Other figures |
|---|---|---|---|---|---|---|
| 1 | stage 1.15 times (starve m=236, inverters 82.8 and 17.6 µm), mid unit l=2.8 µm, MIM 8.6 µm | ss | 1.283, 0.444 GHz | 1.028, 0.418 GHz | 1.193, 0.450 GHz | reach −1.21/+1.01 %, residual 0.75 % against 0.71 %, steps 8.0 to 8.8 ps |
| | | ff | 2.368, 0.847 GHz | 2.012, 0.793 GHz | 2.203, 0.850 GHz | residual 0.60 % against 0.98 % |
| | | tt | 1.704, 0.609 GHz | 1.436, 0.572 GHz | 1.595, 0.613 GHz | residual 0.68 % against 0.84 %, core about 10.65 mW |
| 2 | stage 1.15 times, banks as drawn | ss | 1.283, 0.539 GHz | 1.081, 0.504 GHz | 1.254, 0.543 GHz | reach −1.18/+0.99 %, residual 0.64 % against 0.70 %, steps 6.2 to 6.5 ps |
| | | ff | 2.368, 1.026 GHz | 2.152, 0.967 GHz | 2.356, 1.037 GHz | residual 0.52 % against 1.00 %, cover gap 12.4 % |
| | | tt | 1.704, 0.737 GHz | 1.524, 0.694 GHz | 1.692, 0.745 GHz | residual 0.58 % against 0.86 %, core about 10.58 mW |
| 3 | stage 1.35 times (starve m=277, inverters 97.2 and 20.7 µm), mid unit l=3.4 µm, MIM 9.5 µm, degeneration l=100 µm | ss | 1.431, 0.448 GHz | 1.131, 0.432 GHz | 1.313, 0.465 GHz | reach −1.57/+1.29 %, residual 0.74 % against 0.93 %, steps 7.3 to 8.5 ps, retry gap 0.32 % |
| | | ff | 2.613, 0.853 GHz | 2.175, 0.811 GHz | 2.381, 0.870 GHz | residual 0.60 % against 1.35 % |
| | | tt | 1.887, 0.614 GHz | 1.565, 0.587 GHz | 1.737, 0.630 GHz | residual 0.67 % against 1.13 %, core about 11.9 mW |

Every try meets the least overlap (86 % or more), the fine step (1.02 MHz or less) and the mid steps' evenness (within 0.14 of the mean at the carries) at every corner. The only cover and retry gaps are try 2's cover gap at ff and try 3's retry gap at ss.

Try 1 gives the ratio (2.65 at ss and 2.59 at ff after the extraction ratio) and the ff bottom, but the ss top reaches only 1.19 GHz, and its 8.8 ps largest step at ss leaves the search's residual at 0.75 % against 0.71 % of the reach. The model expected 1.28 GHz, because it took the larger units' switched capacitance without their larger off-state load, which adds to T0. Try 2 keeps the banks, so its residual holds, and its top at ss comes to 1.25 GHz, but its ratio of 2.27 to 2.31 leaves the ff bottom at 1.04 GHz. Try 3 opens the ratio to 2.82 at ss and 2.74 at ff with a stronger stage and larger banks, and the shorter degeneration raises the reach at ss's band 0 from 1.10 to 1.29 %, so the residual holds at every corner. Its slowest code at ff still runs 1.1 % fast, and its MIM step at ss is larger than half the mid bank's range plus the reach, which leaves a retry gap of 0.32 %. By the model it would take about 13 ps more switched period at ff and 10 ps more half mid range at ss, so a mid unit of about l=3.6 µm with the MIM unchanged, whose larger step keeps the residual near 0.77 % against 0.93 %. A control gain that high also moves the loop's bandwidth and peaking, which the loop's rows must then show, and the stage's power at tt must be read again. None of the three was drawn, and circuits/ring.spice is unchanged.

A second round held each corner's full extracted wiring in place of the lighter layout's. The mean of the corner's stage-node wiring was lumped on each of s1, s2 and s3 (151.4, 219.8 and 123.9 fF at tt, ss and ff, from build/extracted/CORNER/ring.spice of `make ring-layout` at commit 1bd32c5). Each run is the deck of `python3 benches/period.py --corner C --wire W --reach` at commit 1bd32c5, schematic, with the candidate's netlist in place of circuits/ring.spice. The candidates were written from circuits/ring.spice by a script kept outside the repository, which also scales every resized device's junction areas and perimeters with its width (khatune.period's `resized` keeps them). No extraction ratio is applied. The mid steps are the carries measured at ss on band 0 (0 to 1, 1 to 2, 2 to 3, 3 to 4, 7 to 8, 15 to 16 and 31 to 32), the mean step is band 0's mid range over 63, and the spread is the largest distance of any of the 63 steps from the mean, from bits fitted to band 0's twelve mid codes. Cover gap, retry gap, least overlap and the acquisition ratio are estimates over 0.9 to 1.2 GHz from those bits, with the other bands set by their measured end codes and the reach interpolated between the four reach codes. The fine step is the mean LSB between fine codes 0 and 255 at MIM 0 and mid 0, taken at 1.2 GHz or at the fastest code where that is slower, and not the largest carry. The current is the deck's supply at the code nearest 1.0 GHz at tt, against 4.33 mA for the present ring (run a0-tt above).

The present sizes already give even mid steps on the schematic. With the ss wiring lumped the carries run from 7.00 to 7.66 ps and every step lies within 0.09 of the mean of 7.42 ps (try 0). The spread that the ring bench reads on the ss extraction, 4.8 to 10.0 ps on band 0 (CI ca7e236, extracted), therefore comes from the drawn bank and not from the unit, switch or bit sizes. On that extraction the bottoms of bits 0 and 1 carry 0.86 fF of wire a unit against 0.71, 0.63, 0.57 and 0.55 fF for bits 2 to 5 (0.39 against 0.31 fF of it to the stage node), and the lines mid3 and mid4 couple 6.2 and 7.2 fF to each stage node against 0.4 to 2.3 fF for the other lines (capacitors of build/extracted/ss/ring.spice summed by net, `make ring-layout` at commit 1bd32c5). The extraction's period model puts bits 0 and 1 at 7.08 and 7.72 ps a unit against 7.28 to 7.30 ps for bits 2 to 5. Which of these differences sets the steps was not separated, and the fix belongs in the layout, which this round does not redraw. Longer units break the evenness on the schematic too: try A's units of l = 3.35 µm switch more as the code slows the ring (carries 8.51 to 9.75 ps at ss, spread 0.35), while units widened at l = 2 µm keep it (tries B and D).

| Try | Sizes | ss: fastest, ratio | ss: mid steps, mean, spread | ff: slowest, ratio | Fine step at ss and ff | Supply at tt | Gaps, overlap, acquisition |
|---|---|---|---|---|---|---|---|
| 0 | as drawn | 0.819 GHz, 1.99 | 7.00 to 7.66 ps, 7.42 ps, 0.09 | 0.813 GHz, 2.11 | 0.68, 0.69 MHz | not run | cover gap 28.6 % at ss |
| A | stage 2.2 times (starve m=451, inverters 158.4 and 33.66 µm), mid unit w=0.70 l=3.35 µm with a 0.70 µm switch, MIM 11.93 µm with a 12.8 µm switch, fine unit l=3.3 µm and extension l=0.84 µm, degeneration l=70 µm | 1.081 GHz, 2.63 | 8.51 to 9.75 ps, 9.70 ps, 0.35 | 0.769 GHz, 2.70 | 0.86, 0.51 MHz | 8.87 mA | cover gap 8.2 % at ss, overlap 219 % or more, acquisition 0.50 |
| B | stage 2.4 times (starve m=492, inverters 172.8 and 36.72 µm), mid unit w=1.18 l=2 µm with a 1.18 µm switch, MIM 11.93 µm with the 8 µm switch, fine unit l=2.25 µm and extension l=0.57 µm, degeneration l=70 µm | 1.231 GHz, 2.66 | 9.12 to 9.77 ps, 9.58 ps, 0.15 | 0.859 GHz, 2.74 | 0.85, 0.44 MHz | 9.38 mA | no gaps, overlap 208 % or more, acquisition 0.53 |
| C | as B, but starve m=451 and inverters only 1.1 times (79.2 and 16.83 µm) | 0.865 GHz, 3.04 | 16.74 to 16.92 ps, 16.86 ps, 0.03 | not run | 0.78 MHz at ss | not run | cover gap 28.6 % at ss, overlap 35.8 % |
| D | stage 2.6 times (starve m=533, inverters 187.2 and 39.78 µm), mid unit w=1.386 l=2 µm with a 1.386 µm switch, MIM 13.03 µm with the 8 µm switch, fine unit and degeneration as B | 1.253 GHz, 2.83 | 9.82 to 10.51 ps, 10.44 ps, 0.15 | 0.817 GHz, 2.90 | 0.80, 0.42 MHz | 10.62 mA | no gaps, overlap 175 % or more, acquisition 0.56 |
| E | stage 2.7 times (starve m=554, inverters 194.4 and 41.31 µm), MIM 12.6 µm with the 8 µm switch, mid unit, fine unit and degeneration as D | 1.287 GHz, 2.74 | 9.54 to 10.06 ps, 10.02 ps, 0.15 | 0.864 GHz, 2.81 | 0.77, 0.41 MHz | not run | no gaps, overlap 176 % or more, acquisition 0.55 |

The runs took 446 and 586 s of CPU for try 0 at ss and ff, 435, 629 and 456 s for try A at ss, ff and tt, 451, 457 and 392 s for try B, 411 s for try C at ss, 351, 465 and 289 s for try D and 331 and 461 s for try E at ss and ff. Try 0 at tt was stopped before its end, so the present ring's current is that of run a0-tt. The degeneration at l = 70 µm raises the reach at ss on band 0's fastest code from −1.30/+1.07 % to about −2.1/+1.7 % (tries A, B, D and E), about 1.6 times the control gain.

Try C shows that the ring's speed is set by its inverters and not by its starve devices, since the starve current of try A with inverters only 1.1 times wider ran the ring at 0.865 GHz at ss. A faster ring at ss therefore costs supply current in proportion. Try A differs from try B in several sizes at once (stage, unit shapes, MIM switch and fine units), so its slower top at ss was not split between them. Try B meets the slowest code at ff, the gaps, the overlap and the acquisition ratio at ss and ff, and misses the fastest code at ss by 2.3 %. Try D misses it by 0.6 % with a ratio of 2.83 at ss and 2.90 at ff. Try E meets the fastest code at ss and misses the slowest at ff by 0.4 %, so a size between D and E (a stage near 2.7 times with the MIM of D) may meet both on the schematic, which was not run. Against the present ring's 4.33 mA, try A adds 4.54 mA, try B 5.05 mA and try D 6.29 mA at tt (try E, not run, would add more), or 8.2, 9.1 and 11.3 mW at 1.8 V. Added to the 9.45 mW in lock at tt (Datasheet, CI ca7e236, extracted), that puts the power row near 17.6, 18.5 and 20.8 mW against 18 mW, and every try over the 18 mW goal with the logic's 3.29 mW. With the present layout's wiring the range and the power can't both be met by the schematic's sizes, and the stage-node wiring must come down first, as in the earlier round. The schematic also runs slower than the extraction with the same wiring (10 to 14 % at the fastest code, Ring period model), so a drawn candidate must be judged on its own extraction. The higher control gain moves the loop's bandwidth and peaking, and the drift, fine reach and largest fine carry at the new sizes were not run. circuits/ring.spice is unchanged.

## Jitter estimate

### Flicker of the ring's bias mirror

The first jitter estimate at tt read 33.65 ps against the 30 ps row (model bench at commit 70ef1ea, run folder jitter/model-tt-1, schematic). The ring gave 30.1 ps of it, and 97% of the ring's variance comes from xndiode and xnmirror, almost all of it their flicker noise. These are the two nmos devices that set nbias and mirror it to pbias. Each is two units of w = 1 µm and l = 0.25 µm, 0.5 µm² of gate in all, and their noise moves the starve current of all three stages together, so no change of sign over the cycle cancels it. The bias block's ring current mirror adds 10.8 ps the same way. The fix belongs in the ring's bias: a larger gate area for the nbias diode and its mirror, with the starve devices resized to keep the mirror ratio. Flicker power falls with the area, so sixteen times the area would take those two devices' part from about 29 to about 7 ps. The three tries that follow took it to the fix now in the design.

### Mirror lengthened with its starve devices

The first try at the bias mirror's flicker doubled the length and width of xndiode, xnmirror and every xnstarve (w = 2 µm, l = 0.5 µm, the same W/L), so that the gate area grew four times at the same current density. The starve devices' gates then put four times the capacitance on nbias, and the model bench's first ring deck at tt stopped with the ring still 2113 ppm from settled at the end of its settling run (commit 727d058 with the change, schematic). The change was dropped.

### Mirror lengthened without its starve devices

The second try lengthened xndiode and xnmirror alone to w = 2 µm and l = 0.5 µm. The starve devices at l = 0.25 µm then no longer matched the diode, so the stage current fell and moved with temperature. At tt the range fell to 0.529 to 1.411 GHz, the drift rose from 2.8 to 18.6 %, the gain rose to 5.1 to 5.7 %/V, and the jitter estimate grew to 35.7 ps, because the wider loop gave the divider's modulator 20 ps (ring bench and model bench at tt on commit 727d058 with the change, schematic). The change was dropped.

### Mirror widened by units

The third try kept every unit as it was and gave the nbias diode, its mirror to pbias, the pmos diode of the starve mirror and the mirror from iring eight units each in place of two, with four times the current. The control pair and its three resistors were widened four times with it (m = 4), so the current that vctrl adds to nbias keeps its share and the gain stays near 3 %/V. The jitter estimate fell from 33.65 to 23.77 ps (ring 16.7, bias block 12.0, divider modulator 11.8 ps), and the ring's range, drift and gain at tt stayed within 3 % of their values (model bench and ring bench at tt on commit 727d058 with the change, schematic, run folders main/mirror-model-tt-3 and main/mirror-ring-tt-3). The ring draws about 0.35 mW more. This is the design now.

### Kick shifts lost in the ring's drift

The kicks were first fitted as the carry steps are, with a drift of degree 2 and a term that alternates each cycle. The same deck without charge then read shifts of up to 3.9 ps, and twice the charge gave 0.13 to 0.75 times the shift that the single kicks predicted. The ring's period still moves by some 10 ps over the run as its bias settles, and the divider loads it in a pattern of ten edges. The fit now has a pattern of ten edges and a drift of degree 9, the run without charge reads about 50 fs rms, and twice the charge gives 1.01 to 1.02 times the shift.

### Resistors missing from the noise sums

The first reading took the transistors' vectors alone (onoise.m.NAME, mechanisms after a dot). ngspice names a resistor's or diode's vectors onoise_r.NAME and onoise_d.NAME, with the mechanisms after an underscore, so every resistor was left out and the filter read 0.001 ps. Both forms are read now, and the filter reads 0.11 ps.

### Extracted devices mapped by schematic names

The estimate first found a device's stage from its schematic instance name (xstage1, xmid5s3, xfine7 and so on). Magic names the extracted devices X0 to X463, so on the drawn ring every device fell to the shared path, and each stage device's flicker kept one sign over the cycle and was scaled by the control gain's factor. Devices are now mapped by their nets, and a ring device that no rule places stops the estimate. On the same run the ring moved from 17.70 to 17.71 ps (signoff sim of the model bench at tt, commit f8db0c8, extracted), because the ring's part comes from its shared bias devices.

### Noise plot named after earlier analyses

The reference buffer's deck runs two DC sweeps before its `.noise`, and the noise plot was then not noise1, so `setplot noise1` failed. The deck now destroys the earlier plots before its `.noise`.

### Noise of the bias block's ring current

The bias block gave 11.57 ps of the 23.85 ps estimate (model bench at tt at commit d128b68, extracted ring), against about 4 ps in the plan. Its ring current came from xmoring, a mirror of xmnring, and every device from the sense device to xmnring reached iring unfiltered, with the output mirror pair giving 6.5 ps each. More than half of each device's part was thermal noise near the loop bandwidth, not flicker. The path from xmpsense to xmoring now has four times its gate area at the same W/L, and xmoring's gate is fed from vbring through 26 kΩ (res_high_po) with 10 pF (cap_mim_m3_1) to ground, a pole outside the loop at 527 kHz at tt, 410 kHz at ss and 678 kHz at ff with xmoring's gate capacitance (AC of the bias block alone at each corner's own temperature, schematic). A res_xhigh_po was not used, because its body is a behavioural resistor that the kit's model leaves silent in `.noise`. The longer sense device at the same W/L took iring's coefficient from −1919 to −2072 ppm/K, so it is now 9.6 µm by 2.5 µm and the diffusion resistor 452 µm, which gives 20.00 µA and −1920 ppm/K at tt (bias_grid, schematic). The bias block now gives 7.97 ps and the estimate 22.44 ps (`signoff sim signoff/khatune.toml model --corner tt` at commit 41788fc, extracted ring). What is left is mostly xmoring's own thermal noise (6.29 ps) and the filter resistor's (3.35 ps). A probe of the bias deck with xmnring and xmoring at W/L = 1 (16 µm by 16 µm) put the bias block near 4.8 ps, at the cost of about 0.23 V more on vbring, which eats into the headroom of xmpcopy and xmoring at 1.71 V, so it was not taken.

The filter slows iring's start from en: it reaches 90 % after 1.69, 2.17 and 1.32 µs at tt, ss and ff against 95, 128 and 74 ns before, and is within 0.02 % of its final value 5 µs after en at each of them (bias_startup, schematic), inside the sequencer's 5 µs bias wait. At the four crossings it reaches 90 % after 1.41 to 2.35 µs (`python3 -m khatune.crossings --block bias` at commit 41788fc, schematic). The larger xmpsense on vbp also slows the core's own start from en, from 184 to 224 ns at tt and from 433 to 669 ns at ss_cold.

## Crossings of the corners

Every block's shortest bench was run once at the four crossings of the specification's ranges with `make crossings` (commit f520429, schematic blocks and the drawn ring's extraction). The generated table is doc/crossings.md. The bias block, the detector, the window comparator and the output buffer met their rows and plan figures at every crossing. The misses follow.

### Drawn ring at ss and -40 C

At ss devices, 1.71 V and -40 C with high passives, ring_top reads 1.125 GHz against its row's 1.2 GHz (extracted). At a fixed 20 uA bias this ring slows as it cools at ss, since ring_top gives 1.242 GHz at the ss corner at 125 C (extracted). The bias block itself gives the ring 22.1 uA at that point (bias_grid at ss devices and passives, -40 C and 1.71 V), and with that current in place of 20 uA ring_top reads 1.158 GHz (probe on a copy of the deck, extracted), so the real bias does not close the gap. The cause is the lack of speed at ss that range_high already shows at 125 C, and the fix is the same, less fixed load on the stage nodes in the layout and then the sizing. A ring current that rises faster as the ring cools would help here but works against the drift at ff.

### Divider at ss and -40 C

At ss devices, 1.71 V and -40 C the divider counts nothing. divider_fmax misses every count at every try from 2.5 down to 1.01 GHz, so its figure sits at the search's floor of 1 GHz, and divider_count finds no div edge at 650 MHz either (schematic). The first and second cells toggle. In the third cell the slave node state3b rises only to 0.67 V through its 0.42 um transmission gate against the 0.42/1 um NMOS keeper, which is below the trip point of the inverter that reads it, so state3 never falls and mod3 never rises. In probes on a copy of the netlist, slave passes of 0.84 um let state3b switch, after which the masters state3_m and mod3_m stall near 0.65 V in the same way. With all six 0.42 um passes of the third cell at 0.84 um the divider still failed 11 or 12 of the 15 checks of each try (14 counts and the first edge) from 1.19 GHz down, and with the third cell's NMOS keepers also lengthened to 2 um it failed 9 or 10. Every ratioed latch of the divider must therefore be checked at ss and -40 C, the p latches with their single NMOS passes included, and the fix is a resizing of the passes against the keepers that is then run at every corner and crossing, because it loads out1, out2 and their complements and moves the delay that the model fits. The fix that was built is a clocked keeper in every latch, described in the divider's section.

### Pump at ss with low passives

At ss devices, 125 C and 1.71 V with low passives the bias block gives the pump 164 uA in place of 100 uA, and the up current falls 9.08 % below dn at vmid + 0.45 V against the 3 % of pump_match (schematic). The cause is the one of "Fast and hot at low supply" above. A low-resistance corner raises the bias block's currents, and at 1.71 V the source and its switch then need more than the 0.405 V left above vmid + 0.45 V. The crossing of ff devices at 125 C and 1.71 V gave -6.26 % with 161 uA in the same run. The other two crossings stay within 2.4 % with 66 and 69 uA. No small change is safe here. Wider switches load the detector's matched drivers, and the fix is a pump current that spreads less with the passives, or more headroom in the source.

### Filter hold at ss and -40 C

At ss devices, 1.71 V and -40 C with high passives, C1 comes within 10 mV of half the supply 5.56 us after hold rises and vctrl after 5.42 us, while the sequencer starts its first band count after a 5 us wait (schematic). A copy of lpf_hold that also prints the levels at the end of the wait gives 5.58 and 5.46 us at the ss corner, so the miss is not the crossing's own. Connecting the empty 25 pF of C1 pulls vmid down to 23 mV at this crossing, and the slow part is the bias ladder recharging vmid, whose high-resistance corner sets the time with the ss switches. The crossing of ff devices with high passives gives 4.80 us. At the end of the wait vmid is still 8.0 mV below half the supply and vctrl 4.9 mV below vmid, so vctrl sits about 13 mV low. At the plan's gain of 2.5 %/V that moves the ring by about 0.03 %, well inside the 0.2 % of a band count. The wait can't simply grow, because the slowest path to the lock flag already takes 99.5 us of the 100 us. Either the hold charges C1 from a lower-impedance copy of vmid, or the figure is set from what the band count needs (80 mV of vctrl moves the ring by a count's 0.2 %), which the deck does not print.

### Drift at tt, 1.89 V and -40 C

At tt devices, 1.89 V and -40 C with typical passives, the code nearest 1.0 GHz at vmid is band 0, mid 61 (1.001 GHz). With the supply held it falls to 0.973 GHz at 27 C and 0.934 GHz at 125 C, a drift of 7.16 % against the plan's 6 %, and the fine reach of 8.01 % from mid code covers 1.12 times that against 1.2 (`python3 -m khatune.crossings --block drift --block ramp --jobs 1` on commit 35b4f4f, extracted ring at nominal capacitance with the bias block's schematic). At ff devices, 1.71 V and 125 C the same run puts band 1, mid 43 nearest 1.0 GHz, which drifts 4.26 % and is covered 1.72 times. The cause is the one of "Ring drift at a fixed current differs between corners". The ring current falls by about 1,900 ppm/K at every process, while the tt ring asks for more. A coefficient picked after the band search can't help, since the search's code does not tell these two points apart. The fix is the one that fine_drift needs, a coefficient that follows the process by itself (a stage whose drift depends less on corner, or a ring current from a replica of the stage's devices). No change was tried here.

### Ramp started hot at ff

The model fitted at ff, locked at 125 C on N = 10 + 1/128 (band 2, mid 28, from the code search at 125 C) and cooled to -40 C in 5 ms and back in 5 ms, holds lock with no slip, but its fine word climbs from 0x8000 to its limit 0xfdff on the way down and vctrl takes the rest. It ends at 0x825a back at 125 C (same run, model, with the committed parameters fitted on the nominal extraction at commit 032da6c). Started cold, the same channel's word only comes down to 0x1755 (`khatune-model --ratio 10.0078125 --corner ff --ramp 5e-3` on commit 35b4f4f, model). The ring speeds up as it cools, and the fine array reaches less far towards the slow end than towards the fast end (7.3 against 10.6 % at ff, 1.71 V and 125 C on the extraction), so a die calibrated hot uses up its smaller reach. The model carries the ff corner's 1.89 V, at which the ring bench gives a drift of 10.3 % against a reach of 7.3 %, and not the crossing's 1.71 V. The fix is that of fine_drift at ff.

## Temperature ramp

### Two ramp channels on one band

The first model bench at ss on the drawn ring stopped in the drift round, because both of the ramp's channels took band 0 at −40 °C (mid 4 and mid 20) and the round allowed one code a band. The band's drift differs between those codes (−3.66% and −2.18% at −40 °C against 125 °C), so one curve for both would have run one channel on the other's drift. Every code held now keeps its own curve, which the ramp uses on that code, and the band's curve comes from the first channel's code.

### Logic bench away from its corner's temperature

The model took 27 °C when no temperature was given, which did not matter while the drift was zero. With the drift curves, the logic bench would have run the ss and ff rings at 27 °C instead of their corners' 125 and −40 °C. The model now runs at the fit's temperature unless it is given another.

### Code search and ramp on different curves

With one curve a band in the code search and each held code's own curve in the ramp, the second run at ss put 9.0 on band 0 mid 17 from the band's curve (−3.84% at −40 °C, held at mid 2), while mid 17 itself drifts −2.48%. The ring then ran 1.4% faster than the search had placed it, vctrl could not pull it in with the word parked, and the channel never locked before its ramp (14120 slips counted). The band's drift changes by some 0.1% a mid code at ss, so the search and the ramp now both take a code's curve linearly in the mid code between the held codes of its band, and the drift decks repeat until the ramp's codes have all been held.
