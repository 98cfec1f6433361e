# Logic RTL

The control logic calibrates the ring at start-up, closes the loop, watches for lock and moves the fine word as the die drifts. It runs from the 100 MHz reference. The only other clock is the divider output, which drives a Gray-coded edge counter. The counter reaches the reference domain through a two-flop synchroniser, and so do the analog flags wide, hi and lo. The top module `khatune_logic` wires the parts below to the block ports of the core and to an APB3 slave. The reference enters on `ref_clk`, because `ref` is a SystemVerilog keyword. The modulators take the channel and the fine word from falling-edge copies, so that their adders have a whole reference period rather than half of one. Every line into the core (mim, mid, fine, dith, p, rst_div, rst_pfd, hold, en, oen) is the output of a flip-flop with no logic after it, so the lines of one code change together. The band search and the register settings, idle in lock, run on gated copies of the reference.

| Module | Function |
|---|---|
| seq | start-up sequence, loop close, acquire, one retry, cal_fail, output gate |
| band | band search: MIM decision, reach check, mid code by successive approximation |
| edge_counter | divider edges, Gray-coded, in the divider domain |
| synchroniser | two flip-flops on wide, hi, lo and the Gray count |
| lockdet | lock flag, loss indication, wide counter |
| track | fine word tracking on hi and lo |
| regs | APB3 registers |
| divider_modulus, fine_dither | the two modulator uses, described under Modulators below |
| clock_gate | the kit's integrated clock gate (sky130_fd_sc_hd__dlclkp_1) in synthesis, a latch and an AND gate in simulation |

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| ref_clk | in | 1 | reference clock, the core's ref |
| presetn | in | 1 | asynchronous reset, active low, also the APB reset |
| div | in | 1 | divider output |
| wide, hi, lo | in | 1 each | detector and window comparator flags |
| psel, penable, pwrite, paddr[7:0], pwdata[31:0] | in | | APB3 request |
| prdata[31:0], pready, pslverr | out | | APB3 response, pready always high |
| mim[1:0], mid[5:0] | out | 8 | coarse code |
| fine[7:0], dith[2:0] | out | 11 | binary array code and dither cells, from fine_dither |
| p[2:0] | out | 3 | divider modulus code, from divider_modulus |
| rst_div | out | 1 | divider reset |
| rst_pfd | out | 1 | detector reset |
| hold | out | 1 | filter hold switches, vctrl and C1 at vmid |
| en | out | 1 | bias enable |
| oen | out | 1 | output gate of clk_out |

After reset the gate is shut, the bias is off, the loop is held open and the divider is held in reset. Every output is known from the first reference edge in reset on.

## Start-up sequence

Software writes ratio and mode and then sets ctrl.enable. The sequencer then runs the steps below. Only a change of ratio, a change between integer and fractional mode or a write of ctrl.restart starts it again, and every restart first shuts the output gate and holds it shut for four cycles before any code moves. The channel in use is copied from the registers at that point, so a register write changes nothing that the ring sees while the gate is still open.

| Step | Outputs | Cycles | Time |
|---|---|---|---|
| enable | ctrl.enable reaches the sequencer on the edge after its write | 1 | 0.01 µs |
| gate | oen low | 4 | 0.04 µs |
| bias and precharge wait | en high, hold and rst_pfd high, divider running at N_int, fine word parked | 500 | 5.0 µs |
| search start | the search pulse reaches the band search | 1 | 0.01 µs |
| MIM decision | two counts of M/8 | 2 × 80 | 1.60 µs |
| reach check | one count of M/8 at the mid end code nearest the target | 73 | 0.73 µs |
| mid search | six counts of M | 6 × 520 | 31.20 µs |
| nearest-code check | one more count of M only when every trial was slow | 3 or 523 | 0.03 or 5.23 µs |
| loop close | rst_div for one cycle, then hold, rst_pfd and rst_div low and both modulators started on one edge | 2 | 0.02 µs |
| settle | loop closed, lock detector off | 400 | 4.0 µs |
| acquire | lock detector on, until the lock flag | at least 512 | 5.12 µs |
| locked | oen high, tracking on | | |

A count starts four cycles after the codes move, which covers the ring's settling and the synchroniser's latency. After each count the arithmetic takes four cycles, and eight more for the shift-and-add of a MIM decision, so that no multiplier or wide comparison has to settle within one cycle. A cold start thus reaches the lock flag 4776 cycles (47.76 µs) after the edge that takes the ctrl.enable write, about 47.8 µs after reset. The package holds these steps and the register map below as data (khatune/data/startup.toml and registers.toml), and tests/test_logic_data.py holds both to the RTL in Icarus.

rst_pfd is a flip-flop output that clears the detector's flip-flops asynchronously. It falls just after the loop-close edge, so that edge finds the detector still in reset, and the first comparison after the close is the divider's first edge followed by the next reference edge.

An acquire ends at its first loss indication, or after 576 cycles without a lock flag. The first failure opens the loop again and, 16 cycles later, starts a mid search on the neighbouring MIM band (the faster one if the failed mid code lies in the faster half of its band, the slower one otherwise), followed by the close, settle and acquire steps. A failure of the retry sets cal_fail and leaves the loop held open with the gate shut until the next restart. A retry can lock only where the two bands overlap, so after a failure on a target near the centre of its band the retry ends in cal_fail. A retry after a loss indication ends about 83.3 µs after reset. The slowest path, a first acquire that runs out its 576 cycles and both searches needing the extra count, adds up to about 9950 cycles (99.5 µs) from reset, within the 100 µs of the specification.

The lock flag drops on a loss indication after lock, and the sticky loss bit is set. The sequencer stays locked, with the gate open and tracking on, and the flag returns after 512 clean cycles, since the codes have not moved.

## Band search

The divider divides by N_int while the search counts and by N from the loop-close edge on. A count of C divider edges over W reference cycles then gives the ring at C·N_int/W times the reference. Each search first turns the target N·W into whole counts (rounded up or down as each comparison needs), so every decision compares integers without a division.

The MIM band is chosen by two counts of M/8 at mid 32 with vctrl at vmid. Band 2 is counted first and compared with the midpoint between the centres of bands 1 and 2. Band 3 or band 1 is then counted and compared with its own midpoint. A band's midpoint with its faster neighbour lies at (1 + gap/512) times its own centre, where gap/256 is the measured ratio of the two centres less one, held in the cal register. Band 0 is never counted, and its centre is taken from band 1's count and their ratio.

The reach check then counts M/8 cycles at mid 0 if the target lies above the chosen band's centre, or at mid 63 otherwise. If that end code does not reach the target, the search moves one MIM band toward it at once. The mid search sets the six bits from the top, keeping a bit when the ring is still at or above the target (a higher mid code is slower). The code found and the next slower code (where there is one) have both been counted on the way, so the nearer of the two is taken without another count. Only when every trial was slow is code 0 counted before it is chosen over code 1.

With M = 512 one count is about 0.2% of the ring, at most half the smallest mid step.

A restart or a disable sends the band search an abort pulse, which stops a running search and clears its done. Without it a search left running after a restart could end on the cycle that the new sequence enters its search, and the sequencer would take that done as its own and close the loop on the new search's start codes. The logic bench's case restart_at_search_end times a ratio write so that this happens, and it fails on the logic without the abort.

The search's flip-flops are clocked through a clock gate whose enable is busy, done, the search and retry pulses and the abort pulse, so a start or an abort reaches an idle search, and done is cleared on the edge after it is set. While the gate is shut the thresholds derived from the channel are not recomputed. They follow the channel within two cycles of each search's start, long before its first comparison.

Each search, the first one and the retry alike, takes log2 M and the three gaps from the cal register on its first cycle and keeps them to its end. A cal write during a search is accepted but acts only from the next search, so it can't change a count window or a threshold under the running search. Refusing such writes with pslverr was the alternative, but it would also refuse a tracker interval written while a calibration runs.

## Lock detection and tracking

The lock flag is set after 512 consecutive cycles without wide. A loss indication is 4 wide samples in the last 16 cycles. It clears the flag and, once locked, sets the sticky loss bit. The detector's wide flag is held until a rising reference edge samples it, so each error over the detector's threshold is one sample. Wide samples are counted, saturating at 255, from each restart.

The tracker keeps the last 4 samples of hi and of lo and acts every 4 cycles by default (cal bits 31:28 give the log2 of the interval). A new interval acts at once. A count that is already at or past the new terminal count steps on the next cycle, so a change from a long interval to a short one never waits for the 12-bit count to wrap. A majority (3 or 4 of the 4 samples) of hi moves the fine word down one LSB, which speeds up the ring and lets vctrl fall, and a majority of lo moves it up. The word is held within 0x0100 to 0xfdff (code 1 to 253), and a step refused at a limit sets the sticky limit bit. Freezing and releasing (mode bit 1) take effect at the next reference edge without a restart, and the fine modulator keeps running on the held word.

## Register map

Registers are 32 bits wide at byte offsets. Any access to another offset ends with pslverr.

| Offset | Name | Access | Reset | Fields |
|---|---|---|---|---|
| 0x00 | ctrl | RW | 0x00000000 | [0] enable, [1] restart (write 1, reads 0) |
| 0x04 | ratio | RW | 0x000a0000 | [19:16] integer part, [15:0] fraction in units of 2^−16 |
| 0x08 | mode | RW | 0x00000001 | [0] fractional, [1] tracking frozen |
| 0x0c | fine | RW, RO | 0x80008000 | [15:0] park word loaded at each restart (RW), [31:16] fine word in use (RO) |
| 0x10 | cal | RW | 0x29334350 | [7:0] gap between bands 0 and 1, [15:8] bands 1 and 2, [23:16] bands 2 and 3, [27:24] log2 M (6 to 12), [31:28] log2 of the tracker interval (0 to 11) |
| 0x14 | status | RO, W1C | 0x00008000 | see below (mid reads 32 until the first search) |

A ratio write outside 0x00090000 to 0x000c0000 (9.0 to 12.0), or with bits above 19 set, ends with pslverr and the old value is kept. A cal write with log2 M outside 6 to 12 or an interval above 11 is refused the same way. In integer mode the fraction is ignored.

The settings (ctrl.enable, ratio, mode, the park word and cal) are clocked through a clock gate that opens only on the edge that takes an accepted write. Reads are combinational from the register outputs and need no clock. The restart pulse and the sticky loss and limit bits stay on the reference itself, since they change without a write.

| Status bits | Name | Meaning |
|---|---|---|
| 0 | locked | lock flag |
| 1 | loss | lock was lost since the bit was last cleared (write 1 to clear) |
| 2 | cal_fail | the retry failed too |
| 3 | busy | a calibration is running |
| 4, 5 | hi, lo | window comparator, after the synchroniser |
| 6 | limit | the tracker reached a fine limit (write 1 to clear) |
| 7 | retried | the calibration used its retry |
| 9:8, 15:10 | mim, mid | coarse code |
| 23:16 | wide_count | wide samples since the restart |
| 27:24 | state | sequencer state: 0 idle, 1 gate, 2 wait, 3 search, 4 close, 5 settle, 6 acquire, 7 reopen, 8 locked, 9 failed |

### Calibration defaults

The reset values of the three gaps (80, 67 and 51) are the ratios of neighbouring band centres of the ring at tt (1.312, 1.261 and 1.201), read from the model's typical fit (khatune/model/params_tt.json) at mid 32 with the array at 127 and one dither cell on (code 128) and vctrl at vmid, where the centres are 1.379, 1.051, 0.833 and 0.694 GHz. A gap that is off moves the MIM decision within the overlap of two bands, and the reach check and the retry take up the difference. M = 512 keeps one count within half the smallest mid step. A tracker interval of 4 cycles moves the ring by about 62 MHz/ms at 1 GHz, from the same fit's step of 0.63 MHz a code on band 1 at mid 41, where N = 10 locks.

## Synthesis and tests

Every module and the top synthesise with Yosys through read_slang with no latch and no warning besides ABC's note. Synthesis defines SYNTHESIS, as the flow does, so clock_gate becomes the kit's cell, which Yosys takes as a black box from the kit's Liberty. Without SYNTHESIS clock_gate is the behavioural latch, which is meant for Icarus only. The top, `yosys -p 'read_liberty -lib $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib; read_slang -D SYNTHESIS rtl/*.sv --top khatune_logic; synth -top khatune_logic -flatten; stat'`, gives 4414 cells, 836 of them flip-flops, and the two clock gates. tests/test_logic.py runs each synthesis, checks that band, regs and the top hold their clock gates as kit cells, and runs an Icarus reset test (tests/logic/tb_reset.sv) that fails on any unknown or floating output in reset, after it, and through the first 15 µs after enable. It also checks the bench's reading of its results file, the packing of the testbench's output vector, the detector release at the loop-close edge and the slowed ring of the failed calibration. The kit's stock OpenROAD flow routes the top as it is, and it meets setup and hold with the slow and the fast library under a 5 % derate, as the Logic flow document describes.

The settings' flip-flops see no clock edge while their gate is shut, and the gate is shut in reset. A testbench must therefore give presetn a falling edge, as the testbenches here do, because Icarus applies an asynchronous reset only on an edge of it, and a reset held low from time zero with no edge would leave the settings unknown in simulation (the chip's flip-flops reset on the level).

The logic bench (`benches/logic.py`, the command bench logic) runs the cocotb 2 cases of benches/logic/cases.py on Icarus. At each rising reference edge it reads the logic's outputs, advances the model (`khatune.model` of the same tree, parameters from khatune/model/params_tt.json or `--params`) by one reference period, plays the returned divider edges on div and drives wide, hi and lo. The model's detector is held in reset while rst_pfd is high and released just after the edge on which it falls, as on the chip. The bench prints each case as pass or MISS, the figures failures and cases, the lock times, and its CPU and wall time.

The figures below are from `signoff sim signoff/khatune.toml logic` on commit fc3902f with the model's typical fit (khatune/model/params_tt.json), in 105 s of wall time and 97 s of CPU on a loaded machine. Every case passed (failures = 0, cases = 32). The logic before the registered lines and the clock gates (commit a4c10e4) gave the same figures on the 18 cases it had, in 62 s of CPU.

| Case | Checks | Result |
|---|---|---|
| reset_values | no unknown output in reset, 600 cycles after it and 1000 cycles after enable, and the register defaults | pass |
| cold_start_channel, N = 9.0, 10 + 1/128, 10.5, 11.99, 12.0 | lock flag within 100 µs of reset, then over 512 cycles the ring within 0.2% of the channel, one divider edge a cycle and the phase error below the detector's 3 ns wide threshold | lock flag at 47.81 µs on each, codes (mim, mid) (1, 35), (1, 16), (0, 36), (0, 16) and (0, 16) |
| band_gaps | a target halfway between each pair of neighbouring band centres that the channel range meets, clamped to the channel range (N = 9.96162 and 9.00000), locked on the first band | 47.81 µs each |
| retry_after_failed_band | wide held high through the first acquire at N = 9.96162, then the retry on the neighbouring band starting at mid 32, its lock, and the gate shut until lock | band 1 then band 0, lock flag at 83.30 µs |
| retry_after_time_out | one wide sample every 64 cycles through the first acquire at N = 9.0, which neither locks nor shows a loss, so the acquire gives up after 576 cycles and the retry locks | gave up after 576 cycles, lock flag at 88.99 µs |
| calibration_fails | N = 12.0 on a ring whose periods are all scaled by 1.4067, so its fastest code runs at 0.96 GHz, with the model's own flags: both searches end on mid 0 (bands 0 and 1) after counting code 0, cal_fail after the retry, no lock flag, gate never open, loop held open, status shows cal_fail | cal_fail at 88.63 µs, each acquire ended by a loss indication (after 6 cycles each) |
| freeze_and_release | locked at 10 + 1/128 with hi held: word held and dither cells running while frozen, tracking back within 8 cycles of the release, lock, gate and coarse code held throughout | pass |
| ratio_change_after_lock | 10.0 to 11.3: gate shut before the coarse code moves, no rising edge on oen until the new lock, new channel locked | relock 47.75 µs after the write |
| cal_write_during_search, during the MIM decision and during the mid search | N = 10.0 with cal written to log2 M = 10 and every gap 255 part way through a count: lock at the same cycle and on the same code as a start with no write, then (mid) a restart with the gaps put back, whose search takes the new M | pass, lock at cycle 4781 on (1, 16) in both, 6622 cycles of search after the restart |
| restart_at_search_end, 14 offsets | a cold start at N = 10.0 whose first search ends at cycle 3868, with a ratio write of 10 + 1/128 timed so that the restart (7 cases) or the restarted sequence's search pulse (7 cases) lands 3 cycles before to 3 cycles after that end: restart on the aimed cycle, mim and mid still on every cycle with hold low, then lock on the new channel within 100 µs of the write and within 0.2% of it over 512 cycles | pass, relock 47.75 µs after the write |
| tracker_interval_write | locked at 10 + 1/128 with hi held: interval 2048 moves the word at most once in 1000 cycles, then interval 4 written part way through the long count moves it within 8 cycles and 100 LSB in 400 cycles | pass, first step on the cycle after the write |
| chattering_window | hi and lo patterns of 2 in 4 leave the word alone, and 3 in 4 on hi or lo move it 100 LSB in 400 cycles | pass |
| wide_from_up_error | wide samples as the detector holds them after a 4 ns up-leading error: 3 in 16 counted and lock held, 4 in 16 drop the lock flag within 4 cycles and set the loss bit, which clears on a one | pass |
| illegal_ratio | 8.5, 12.5, one LSB outside each end and bit 20 refused with pslverr, the old value kept and no restart, then 9.0 and 12.0 accepted and an unmapped offset refused | pass |

Both cal_write cases and tracker_interval_write fail on the logic as it was before the cal fields were latched and the tracker's compare became a less-than. With the search reading the cal register live the two cal writes end without a lock flag, and with the old compare the word does not move in the 400 cycles after the interval write.

restart_at_search_end fails on the logic without the search's abort (commit a4c10e4) in one case, the search pulse one cycle before the old search's end: the loop closes on (2, 32), the codes move three times with hold low, and no lock flag follows within the run. The planted fault tests/faults/gate_open_on_restart.patch, applied to a copy of commit fc3902f, fails ratio_change_after_lock (failures = 1 of 32 cases).

The wide case drives the held flag into the logic directly, because the model offers no way to shift the loop's phase by 4 ns. The detector's own bench shows the flag for such an error. The chattering case drives hi and lo the same way, with patterns of the ripple's period rather than the ripple itself. `make logic` runs the bench into build/run/logic.

## Modulators

The divider modulus and the dither cells beside the fine array are both driven by a MASH 1-1 modulator, mash11. The divider instance is 16 bits wide and runs on the ratio's fraction, and the fine instance is 8 bits wide and runs on the fine word's fraction. Both run from the 100 MHz reference on its falling edge.

## mash11

Two first-order accumulators of WIDTH bits are cascaded. The first accumulates the fraction and the second accumulates the residue of the first. The output is the carry of the first stage plus the first difference of the carry of the second stage, so the error of the first stage cancels and the output is the fraction plus a second-order shaped error. The output takes the values −1, 0, 1 and 2 and is registered.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | clock, rising edge |
| reset | in | 1 | asynchronous, active high; clears both stages and the output and reloads the dither seed |
| fraction | in | WIDTH | fraction in units of 2^−WIDTH |
| mash | out | 3, signed | modulator output, −1 to 2 |

### Dither

Bit 0 of a 15-bit LFSR (x^15 + x^14 + 1, seed 0x5ab3) is added to the LSB of the first stage input on every cycle. The sequence repeats every 32767 cycles with exactly 16384 ones in a period. Without it a rational fraction settles into a short limit cycle (0.5 repeats every 4 cycles and 1/128 every 256 cycles at 16 bits), and the output spectrum carries the tones of that cycle.

A zero fraction clears both stages and the output on every clock, so the output is exactly zero and the dither has no effect. Integer-N operation therefore has no modulation at all.

### Mean and its bound

Over N consecutive cycles the sum of the output equals (N·fraction + D)/2^WIDTH within ±2, where D is the number of dither ones in those cycles. Over whole dither periods D/N is 16384/32767, so the mean output is fraction/2^WIDTH plus half an LSB:

|mean − fraction/2^WIDTH − 2^−(WIDTH+1)| < 2/N

The half LSB is the price of the dither and is not corrected.

| Use | WIDTH | Dither offset | Effect |
|---|---|---|---|
| divider | 16 | 7.6·10^−6 in N | 763 Hz at the output (0.76 ppm at N = 10) |
| fine dither cells | 8 | 0.002 code | negligible |

### Reset

The reset is asynchronous so that the modulator and its uses hold defined values before the reference runs. Both uses drive it from !start, so start must be released clear of the falling reference edge. A start made on the rising edge has half a period of margin.

## divider_modulus

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | reference, falling edge |
| reset_n | in | 1 | asynchronous reset, active low; p resets to N_INT_RESET − 8 |
| start | in | 1 | low holds the modulator in reset; it runs from the first falling edge with start high |
| n_int | in | 4 | integer part of N, 9 to 12 |
| fraction | in | 16 | fractional part of N in units of 2^−16 |
| p | out | 3 | modulus code, the divider divides by 8 + p |

p is n_int + mash − 8, registered on the falling edge of the reference, so the modulus runs from 8 to 14 and p from 0 to 6. A value outside the divider's range saturates at 0 or 7. While start is low the same register takes n_int − 8 on every falling edge, and the reset sets it to N_INT_RESET − 8 (2 in the top, whose channel resets to 10), so p is known from reset on and leaves a flip-flop with nothing after it. A new n_int reaches p on the next falling edge, and p returns to n_int − 8 on the falling edge after start falls. In lock the divider's rising edge coincides with the reference's rising edge, so p changes about 5 ns after it and is stable well before the divider's end of count. The modulus follows the modulator output with one reference period of latency.

## fine_dither

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | reference, falling edge |
| reset_n | in | 1 | asynchronous reset, active low, to the word WORD_RESET |
| start | in | 1 | as for divider_modulus |
| word | in | 16 | code in [15:8], held within 1 to 253 by the tracker, and fraction in [7:0], from the rising-edge domain |
| fine | out | 8 | binary array code, word[15:8] − 1 |
| dith | out | 3 | thermometer of the three dither cells, the modulator output plus one |

The word is copied on the falling edge, and the array code word[15:8] − 1 is registered on the same edge beside the copy, so all eight array lines change together on one clock edge and cross a carry without passing through intermediate codes. The array moves only when the tracker moves the code, never at the reference rate, so its carries are crossed only at tracker steps. The modulator runs on the copy's fraction, and its output plus one (0 to 3) turns on that many dither cells as a thermometer (000, 001, 011, 111), registered on the falling edge. Each cell is one fine LSB, so the array and the cells together give word[15:8] + mash, within word[15:8] − 1 to word[15:8] + 2. The cells follow the modulator output one falling edge late.

start low resets the cells' register to 001 at once, so the array and one cell hold the plain code word[15:8] before the loop closes, and dith too leaves a flip-flop directly. With the code held within 1 to 253 the array stays within 0 to 252 and the sum within 0 to 255. A word with code 0, which the tracker never produces, leaves the array at 0 rather than wrapping to 255.

The falling edge is used so that the cells switch in the middle of the reference period. The array is registered on the same edge, so it moves there too. The phase detector and the pump act around the rising edge, and keeping the switching of the cells, the array and the modulator flops away from it keeps their supply and substrate disturbance out of the pump pulses. Both uses then share one clock edge and one timing path from start.

## Synthesis

Both uses synthesise with Yosys and its built-in slang front end:

```
yosys -p "read_slang rtl/mash11.sv rtl/divider_modulus.sv rtl/fine_dither.sv --top divider_modulus; synth -top divider_modulus"
```

| Top | Cells | Flip-flops |
|---|---|---|
| divider_modulus | 305 | 54 |
| fine_dither | 200 | 54 |

The array register and the low byte of the word's copy account for the 16 flip-flops that fine_dither gained when the copy moved into it. The high byte of the copy feeds nothing but the array register's own input, and synthesis removes it.

There are no latches and no warnings apart from ABC's note that the network is combinational. The clock inversion folds into falling-edge flip-flops and !start into an active-low asynchronous reset, so no logic sits in a clock path.

## Verification

tests/test_mash.py compiles tests/mash/tb_mash.sv with Icarus (`iverilog -g2012`) and runs it with vvp in two halves side by side, which takes about 6 s. The testbench prints a PASS or FAIL line for every check and a closing count, and the test fails on any failure, a missing tool or output it cannot parse. Every run covers one full dither period (32767 cycles). The checks are listed below.

| Check | Channels |
|---|---|
| range of p (0 to 6) and of the modulator output (−1 to 2) | divider at fraction words 512 (1/128), 256 (1/256), 32768 (0.5), 65535, 1, 12345 and 40961 |
| array at word[15:8] − 1 and the cells a thermometer | fine words 8002, 6401, c880, fdff, 01ff, 7b55, 3200, 01c8 and fd64 (hex) |
| array plus cells equal to word[15:8] plus the modulator output of the falling edge before | every fine word |
| range of array plus cells (word[15:8] − 1 to + 2) | every fine word |
| sum of the outputs equal to (N·fraction + 16384)/2^WIDTH within ±2 | every channel and fine word |
| no period of 512 cycles or fewer in the last 4096 outputs | every channel and fine word with a nonzero fraction |
| output exactly zero, p exactly n_int − 8, array plus cells exactly word[15:8] | zero fraction (fine word 3200), bare modulators at both widths |
| idle values before start, and settling at once when the fraction drops to zero | every channel and fine word |
| outputs change only on the falling edge | every channel and fine word |

The test also synthesises both tops with Yosys, failing on latches or warnings, and compiles the co-simulation shells and checks that they take their settings from the command line.

## Co-simulation

tests/cosim holds simulation-only shells that put the RTL into an ngspice deck through the d_cosim code model and ivlng, the Icarus Verilog host. Each shell has one input vector and one output vector in the order d_cosim expects, MSB first, and a 1 ps timescale.

| Shell | Inputs | Outputs | Settings |
|---|---|---|---|
| divider_modulus_cosim | clk start | p[2:0] | +n_int (10), +fraction (0) |
| fine_dither_cosim | clk start | fine[7:0] dith[2:0] | +fine_word (32768) |
| modulators_cosim | clk start | p[2:0] fine[7:0] dith[2:0] | all of the above |

The settings are decimal plusargs that ivlng passes to vvp from sim_args, so a channel is chosen per run without touching the RTL. The defaults are in parentheses. A deck has no reset for the modules, so the shells tie reset_n high and set p, fine and dith to their held values at time zero, which the modules would otherwise show only from the first falling edge.

libvvp runs one simulation a process and cannot be loaded twice, so a deck can hold only one ivlng instance. A deck that needs both uses takes modulators_cosim, whose output vector is p, then fine, then dith:

```
amodulators [ref_d start_d] [p2_d p1_d p0_d fine7_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d dith2_d dith1_d dith0_d] rtl
.model rtl d_cosim simulation="ivlng" delay=100p
+ sim_args=["modulators.vvp" "+n_int=10" "+fraction=512" "+fine_word=32770"]
```

ngspice lowers the case of every sim_args string, so the image is named in lower case and relative to the run folder, where ngspice runs. The deck compiles it there from its .control section before the transient. The same command builds it by hand, from the repository root:

```
iverilog -g2012 -o build/run/cosim_smoke/modulators.vvp -s modulators_cosim tests/cosim/modulators_cosim.sv tests/cosim/divider_modulus_cosim.sv tests/cosim/fine_dither_cosim.sv rtl/mash11.sv rtl/divider_modulus.sv rtl/fine_dither.sv
```

A single use is built the same way with its own shell and top, for example `-s divider_modulus_cosim tests/cosim/divider_modulus_cosim.sv rtl/mash11.sv rtl/divider_modulus.sv`.

ivlng is called at every accepted time point and switches threads each time. Over 4 µs at 20 ps steps (about 206 000 points) the instance costs about 5.6 s of CPU and the eleven dac_bridge outputs it had then about 3.3 s (the three dither lines came later), which is small beside the transistors of a closed-loop run.

benches/cosim_smoke.sp runs a 100 MHz reference and a loop-close edge through kit buffers into modulators_cosim and back out through kit buffers, with N = 10 + 1/128 and the fine word 128 + 2/256. From the repository root:

```
python3 -m khatune.spice benches/cosim_smoke.sp --corner tt --out build/run/cosim_smoke
```

It prints the mean modulus over 384 reference periods (n_mean), the range of p, and the mean, range and out-of-window count of the dithered code, the array code plus the cells that are on.

The loop bench takes divider_modulus and fine_dither through these shells in its settling and transistor runs. With the registered lines it locked at tt with a static phase error of −16.1 ps and agreed with the model on the phase step within 8.84 % (`signoff sim signoff/khatune.toml loop --corner tt` on commit fc3902f, the ring from its merged extraction and the other blocks from their schematics), as the whole CI run of commit e306c9d had given −16.1 ps before the change.
