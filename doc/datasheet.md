# khatune datasheet

khatune is a fractional-N clock generator IP for the clock tree of a system on chip, built on SKY130 (sky130A). From a 100 MHz reference it makes any frequency from 0.9 to 1.2 GHz in steps of 100 MHz/65536 (1.53 kHz), from one 1.8 V ±5 % supply over −40 to 125 °C. The loop is a charge-pump PLL around a three-stage current-starved ring oscillator. The ring is tuned coarsely by two MIM bits and six mid bits, which a band search sets at start-up with the control voltage held at mid-rail, and finely by an 8-bit binary array on one stage with three one-LSB dither cells beside it. A MASH 1-1 at the reference rate drives the dither cells from the fraction of a 16-bit fine word, so the fine word moves the ring in steps of a few kHz. A tracker moves that word whenever the filter voltage leaves a window around mid-rail, which lets the loop follow the die's temperature without being opened and without a band switch. The array's carries are crossed only when the tracker moves the word's code, never at the reference rate.

The IP has these features:

- ratio N from 9.0 to 12.0 as a 4-bit integer part and a 16-bit fraction, in fractional or integer mode
- band calibration, loop close and lock detection in hardware, with one retry on the neighbouring band and a cal_fail flag
- lock flag 47.81 µs after reset on a first-band lock (model with the RTL, sim 8c89d64), and within 100 µs on every path of the sequencer that locks
- drift tracking of the fine word, which software can freeze and release without a restart
- output gated off until lock and on every restart, switched in the ring's low phase
- APB3 registers on the reference clock
- 9.50 mW from the supply in lock at 1.0 GHz at tt, the logic's cells not counted (transistor run, run A, extracted ring)
- integrated jitter of 23.24 ps rms from 10 kHz to 50 MHz at 1.0008 GHz at tt (model estimate, run B, extracted ring)

The IP is delivered as two parts, which the chip's top level connects. The analog core `khatune_core` (`circuits/core.spice`) holds the ring, the divider, the phase detector, the charge pump, the filter, the window comparator, the bias block and the output buffer. The control logic `khatune_logic` (`rtl/`) is synthesisable SystemVerilog on the reference clock. Only the ring is drawn, and every other block is a schematic.

At the slow corner the drawn ring's fastest code runs at 1.052 GHz (run A, extracted), and channels above about 10.5 end in cal_fail there. This and the other unmet rows are listed under "What is not verified".

## Block diagram

```
 ref 100 MHz ──►┌─────┐ up/dn ┌────┐     ┌──────────┐ vctrl ┌──────────────────────┐ osc ┌────────┐
                │ pfd ├──────►│ cp ├────►│   lpf    ├──────►│ ring  mim[1:0]       ├────►│ outbuf ├─► clk_out
            ┌──►└──┬──┘       └────┘     │ hold→vmid│       │       mid[5:0]       │  │  └───▲────┘
            │      │ wide            vc1 └────┬─────┘       │       fine[7:0]      │  │      │ oen
            │      ▼                     ┌────▼─────┐       │       dith[2:0]      │  │      │
            │  ┌────────────────────────┐│ wincomp  │       └──────────▲───────────┘  │      │
            │  │ logic (ref domain)     │◄ hi / lo  │                  │              │      │
            │  │ seq, band, lockdet,    ├──────────────────────────────┘──────────────┼──────┘
            │  │ regs, track, 2× MASH   │ p[2:0]   ┌──────────────────────┐           │
            │  └──────────▲────────────┘─────────►│ divider 2/3 ×3, 8–15 │◄──────────┘
            └─────────────┴──── div ──────────────┴──────────────────────┘
  bias: currents for cp, ring, wincomp; vmid and window thresholds from a ladder on vdd
```

The detector is a tri-state PFD with reset delay, and it flags any up or dn pulse longer than about 3 ns on wide. The pump is a current-steering charge pump with a replica amplifier. The filter is third order in res_high_po and cap_mim_m3_1, and its hold switches tie vctrl and C1 to vmid (vdd/2) while the loop is open. The window comparator watches the C1 node (vc1) against vmid ± 60 mV. The divider is a chain of three 2/3 cells dividing by 8 + p, and it latches p at its own end of count.

## Pins

No single netlist holds the whole IP. The pins of the analog core and of the logic top are given in two tables below. The chip's top level connects each logic output of the second table to the core pins of the same names (mim[1] to mim1 and so on), connects the core's div, wide, hi and lo to the logic inputs of the same name, and feeds the reference to both ref and ref_clk (the logic cannot use the name ref, which is a SystemVerilog keyword).

### khatune_core

| Pin | Direction | Domain and level | Function |
|---|---|---|---|
| vdd | supply | 1.8 V ±5 % | supply of all blocks |
| vss | supply | 0 V | ground |
| ref | in | 1.8 V CMOS, 100 MHz | reference to the phase detector |
| en | in | 1.8 V CMOS, ref rising edge | high enables the bias block and the pump |
| hold | in | 1.8 V CMOS, ref rising edge | high closes the filter's hold switches, vctrl and C1 to vmid |
| rst_pfd | in | 1.8 V CMOS, ref rising edge | high holds the detector's flip-flops in reset |
| rst_div | in | 1.8 V CMOS, ref rising edge | high holds the divider in reset |
| oen | in | 1.8 V CMOS, ref rising edge | high opens the output gate, which follows only in the ring's low phase |
| mim1, mim0 | in | 1.8 V CMOS, ref rising edge | MIM band, 0 the fastest and 3 the slowest |
| mid5 to mid0 | in | 1.8 V CMOS, ref rising edge | mid code, a higher code is slower |
| fine7 to fine0 | in | 1.8 V CMOS, ref falling edge | binary fine array, the fine word's code − 1, a higher code is slower |
| dith2 to dith0 | in | 1.8 V CMOS, ref falling edge | three one-LSB dither cells, thermometer coded |
| p2 to p0 | in | 1.8 V CMOS, ref falling edge | divider modulus code, the divider divides by 8 + p |
| clk_out | out | 1.8 V CMOS, 0.9 to 1.2 GHz | gated output clock |
| div | out | 1.8 V CMOS, divider domain | divider output, to the logic's edge counter |
| wide | out | 1.8 V CMOS, asynchronous | high after an up or dn pulse over about 3 ns, held until a reference rising edge has sampled it |
| hi | out | 1.8 V CMOS, asynchronous | vc1 above vmid + 60 mV |
| lo | out | 1.8 V CMOS, asynchronous | vc1 below vmid − 60 mV |

The core has no analog test pin. vctrl, vc1, vmid and the bias currents stay inside it. In the loop bench the reference reaches ref through 50 Ω and a sky130_fd_sc_hd__buf_2 with 100 ps edges, clk_out drives 100 fF and the input of a sky130_fd_sc_hd__clkbuf_16, the lines p, fine, dith, rst_div, rst_pfd and hold are driven by sky130_fd_sc_hd__buf_1 cells, and wide, hi and lo each drive a sky130_fd_sc_hd__inv_1. The code search drives all code lines through a sky130_fd_sc_hd__buf_2.

### khatune_logic

| Port | Direction | Width | Function |
|---|---|---|---|
| ref_clk | in | 1 | reference clock, the core's ref, which also clocks the APB3 port |
| presetn | in | 1 | asynchronous reset, active low, for the logic and the APB3 port |
| div | in | 1 | divider output of the core |
| wide, hi, lo | in | 1 each | detector and window comparator flags, each through a two-flop synchroniser |
| psel, penable, pwrite | in | 1 each | APB3 request |
| paddr | in | 8 | byte offset of the register |
| pwdata | in | 32 | write data |
| prdata | out | 32 | read data, zero outside the access phase of a read |
| pready | out | 1 | always high (no wait states) |
| pslverr | out | 1 | error response in the access phase, see "Registers" |
| mim[1:0], mid[5:0] | out | 8 | coarse code |
| fine[7:0], dith[2:0] | out | 11 | fine array and dither cells, registered on the falling reference edge |
| p[2:0] | out | 3 | divider modulus code, registered on the falling reference edge |
| rst_div, rst_pfd, hold, en, oen | out | 1 each | divider reset, detector reset, filter hold, bias enable and output gate |

After reset the gate is shut, the bias is off, the loop is held open and the divider is held in reset, and every output is known from the first reference edge in reset on. The divider's edges are counted in the divider domain by a Gray-coded counter and reach the reference domain through a two-flop synchroniser.

## Registers

The registers are 32 bits wide at byte offsets. Bits not listed read as zero, and writes to them are ignored, except in ratio, where they must be zero.

| Offset | Name | Access | Reset | Contents |
|---|---|---|---|---|
| 0x00 | ctrl | RW | 0x00000000 | enable, restart |
| 0x04 | ratio | RW | 0x000a0000 | integer part and fraction of N |
| 0x08 | mode | RW | 0x00000001 | fractional, tracking frozen |
| 0x0c | fine | RW, RO | 0x80008000 | park word, fine word in use |
| 0x10 | cal | RW | 0x29334350 | band-centre gaps, count window, tracker interval |
| 0x14 | status | RO, W1C | 0x00000000 | lock, flags, coarse code, wide count, sequencer state |

| Register | Bits | Field | Access | Reset | Meaning |
|---|---|---|---|---|---|
| ctrl | 0 | enable | RW | 0 | 1 starts the sequence from idle. 0 returns the sequencer to idle at the next reference edge, with the gate shut, the bias off, the filter held and the divider and detector in reset. |
| ctrl | 1 | restart | W | 0 | writing 1 restarts the sequence while enable is 1, reads 0 |
| ratio | 15:0 | fraction | RW | 0x0000 | fraction of N in units of 2^−16, ignored in integer mode |
| ratio | 19:16 | integer | RW | 0xa | integer part of N, 9 to 12 |
| mode | 0 | fractional | RW | 1 | 1 fractional, 0 integer mode |
| mode | 1 | freeze | RW | 0 | 1 holds the fine word, 0 lets the tracker move it |
| fine | 15:0 | park | RW | 0x8000 | fine word loaded at each restart, code in [15:8] and fraction in [7:0], clamped to 0x0100 to 0xfdff when loaded |
| fine | 31:16 | word | RO | 0x8000 | fine word in use |
| cal | 7:0 | gap01 | RW | 80 | ratio of the centres of bands 0 and 1, less one, times 256 |
| cal | 15:8 | gap12 | RW | 67 | the same for bands 1 and 2 |
| cal | 23:16 | gap23 | RW | 51 | the same for bands 2 and 3 |
| cal | 27:24 | window | RW | 9 | log2 of the search's count window M in reference cycles, 6 to 12 (the MIM decision and the reach check count M/8) |
| cal | 31:28 | interval | RW | 2 | log2 of the tracker's interval in reference cycles, 0 to 11 |
| status | 0 | locked | RO | 0 | lock flag |
| status | 1 | loss | W1C | 0 | lock was lost since the bit was last cleared |
| status | 2 | cal_fail | RO | 0 | the retry failed too |
| status | 3 | busy | RO | 0 | the sequencer is between the gate step and lock or failure |
| status | 4 | hi | RO | 0 | window comparator, after the synchroniser |
| status | 5 | lo | RO | 0 | window comparator, after the synchroniser |
| status | 6 | limit | W1C | 0 | the tracker met a limit of the fine word since the bit was last cleared |
| status | 7 | retried | RO | 0 | the calibration used its retry |
| status | 9:8 | mim | RO | 0 | MIM band in use |
| status | 15:10 | mid | RO | 0 | mid code in use |
| status | 23:16 | wide_count | RO | 0 | wide samples since the last restart, saturating at 255 |
| status | 27:24 | state | RO | 0 | sequencer state: 0 idle, 1 gate, 2 wait, 3 search, 4 close, 5 settle, 6 acquire, 7 reopen, 8 locked, 9 failed |

The bus is refused with pslverr in these cases, and a refused write changes no register and starts nothing:

- any access to an offset other than the six above, which reads as zero
- a ratio write outside 0x00090000 to 0x000c0000 (9.0 to 12.0), or with any of bits 31:20 set
- a cal write with a window outside 6 to 12 or an interval above 11

A ratio write that changes the value restarts the sequence, and so does a mode write that changes the fractional bit. A write of the same ratio, a change of the freeze bit and writes to fine, cal and status restart nothing. A write of 1 to a W1C bit clears it unless its event recurs on the same cycle. The park word acts at the next restart. The gaps and the window are taken at the start of each search and kept to its end, so a cal write during a search acts from the next search, while a new interval acts at once.

With N = integer + fraction/65536 in fractional mode, or the integer part alone in integer mode, clk_out runs at N × 100 MHz. The dither inside the divider's modulator adds half an LSB to its mean, so a channel with a nonzero fraction runs 763 Hz above N × 100 MHz (0.76 ppm at N = 10). Integer mode and a zero fraction have no modulation and no offset.

The reset values of the gaps are the ratios of neighbouring band centres of the schematic ring at tt in the model's typical fit (1.312, 1.261 and 1.201). A gap that is off moves the MIM decision within the overlap of two bands, and the reach check and the retry take up the difference. M = 512 resolves about 0.2 % of the ring in one count, at most half the smallest mid step.

## Start-up and operation

### Software steps

1. Release presetn with the reference running.
2. Write cal and the park word in fine if the defaults are not wanted.
3. Write ratio, then mode.
4. Write 0x1 to ctrl to set enable.
5. Poll status until locked (bit 0) or cal_fail (bit 2) is set. busy (bit 3) is high while the sequencer runs.

The slowest path to the lock flag, a first acquire that runs out its time with both searches needing their extra count, takes about 9950 cycles (99.5 µs). A cal_fail after two acquires that both run out their 576 cycles comes 64 cycles later, so a poll should allow a little over 100 µs before it treats the IP as stuck. On cal_fail the loop is held open with the gate shut until the next restart.

### Sequence

The sequencer runs these steps from the enable or from a restart. The channel in use is copied from the registers at the end of the gate step, so a register write changes nothing that the ring sees while the gate is still open.

| Step | Outputs | Cycles | Time |
|---|---|---|---|
| gate | oen low | 4 | 0.04 µs |
| bias and precharge wait | en high, hold and rst_pfd high, divider running at N_int, fine word parked | 500 | 5.0 µs |
| MIM decision | two counts of M/8 at mid 32 against the midpoints between band centres | 2 × 80 | 1.60 µs |
| reach check | one count of M/8 at the mid end code nearest the target | 73 | 0.73 µs |
| mid search | six counts of M, by successive approximation | 6 × 520 | 31.20 µs |
| nearest-code check | one more count of M only when every trial was slow | 3 or 523 | 0.03 or 5.23 µs |
| loop close | rst_div for one cycle, then hold, rst_pfd and rst_div low and both modulators started on one edge | 2 | 0.02 µs |
| settle | loop closed, lock detector off | 400 | 4.0 µs |
| acquire | lock detector on, until the lock flag | at least 512 | 5.12 µs |
| locked | oen high, tracking on | | |

During the search the divider divides by N_int and the logic counts its edges over windows of reference cycles. A count starts four cycles after the codes move, and each count is followed by four cycles of arithmetic, eight more for a MIM decision. rst_pfd falls just after the loop-close edge, so the detector's first comparison is the divider's first edge against the next reference edge. The lock flag is set after 512 consecutive cycles without a wide sample.

An acquire ends at its first loss indication (4 wide samples in the last 16 cycles) or after 576 cycles without a lock flag. The first failure opens the loop and, 16 cycles later, starts a mid search on the neighbouring MIM band, followed by the close, settle and acquire steps. A second failure sets cal_fail. A retry can lock only where the two bands overlap.

The cycle counts are set by the RTL and do not depend on the corner. The table below gives the logic bench's starts around the model's typical fit and the model bench's worst start at each corner. Each time runs from the release of presetn, with ratio, mode and ctrl written in the first cycles.

| Start | tt | ss | ff | Kind, run |
|---|---|---|---|---|
| cold start locked on the first band, N = 9.0, 10 + 1/128, 10.5, 11.99, 12.0 and two targets between band centres | 47.81 µs | | | model with the RTL, typical fit, sim 8c89d64 |
| retry after a failed band | 83.30 µs | | | model with the RTL, typical fit, sim 8c89d64 |
| retry after an acquire that times out | 88.99 µs | | | model with the RTL, typical fit, sim 8c89d64 |
| calibration that cannot succeed, to cal_fail | 88.64 µs | | | model with the RTL, ring slowed by 1.89, sim 8c89d64 |
| relock after a ratio change from 10.0 to 11.3 | 47.75 µs | | | model with the RTL, typical fit, sim 8c89d64 |
| worst of the cold starts, band gaps and forced retries (lock_time) | 89.0 µs | 200 µs, cal_fail above 1.05 GHz (unmet) | 89.0 µs | model with the RTL, fitted to the extracted ring at each corner, run B (tt, ss) and run A (ff) |

The typical fit of the logic bench is the model's fit to the schematic ring at tt (commit 8fe3521). The 200 µs at ss is the bench's count for a start with no lock flag.

### Lock, loss and restart

After lock the gate is open and the tracker runs. A loss indication drops the lock flag and sets the sticky loss bit, but the sequencer stays locked with the gate open and tracking on, and the flag returns after 512 clean cycles, since the codes have not moved. Software that wants a new calibration after a loss writes ctrl.restart.

A restart (a ratio change, a change between integer and fractional mode, or ctrl.restart) shuts the gate and holds it shut for four cycles before any code moves. clk_out then stays low until the new lock.

### Tracking and freeze

The tracker keeps the last 4 samples of hi and of lo and acts every 2^interval cycles (4 by default). A majority of hi (3 or 4 of the 4 samples) moves the fine word down one LSB, which speeds up the ring and lets vctrl fall, and a majority of lo moves it up. One LSB is 1/256 of a fine code, so at the default interval the word moves by at most 25 000 LSB (about 98 codes) a millisecond. The word is held within 0x0100 to 0xfdff (codes 1 to 253), and a step refused at a limit sets the sticky limit bit.

Setting mode.freeze holds the word at the next reference edge, and clearing it releases the tracker at the next reference edge, without a restart. The fine modulator keeps dithering the held word. The lock flag, the gate and the coarse code are not disturbed, and the word tracks again within 8 cycles of the release (logic bench, case freeze_and_release, sim 8c89d64).

With tracking frozen the control voltage alone holds the ring, over vmid ± 0.45 V. The static estimate below divides that reach (the fitted Kvco near 1.0 GHz times 0.45 V) by the ring's mean drift per kelvin over −40 to 125 °C, both from run A on the extracted ring. The span measured by the model's temperature ramp replaces it.

| Corner | Reach of vctrl | Ring drift, −40 to 125 °C | Static estimate of the frozen span | Frozen span in the temperature ramp (model) |
|---|---|---|---|---|
| tt | ±1.19 % | 5.13 % | ±38 °C | to be filled from the ramp run |
| ss | ±1.02 % | 4.12 % | ±41 °C | to be filled from the ramp run |
| ff | ±1.37 % | 10.43 % | ±22 °C | to be filled from the ramp run |

## Electrical characteristics

The table holds all rows of the specification and the project's additional rows. The corners are tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, resistors and capacitors high) and ff (1.89 V, −40 °C, resistors and capacitors low). Typ is the figure at tt, and min and max are taken over tt, ss and ff for a row held at every corner, with the corner in parentheses. A row held at one corner has its figure under typ alone.

| Row | Min | Typ | Max | Limit | Result | Kind | Run |
|---|---|---|---|---|---|---|---|
| range_low, slowest coarse code at vmid | 0.469 GHz (ss) | 0.621 GHz | 0.850 GHz (ff) | ≤ 0.9 GHz | met | extracted | run A |
| range_high, fastest coarse code at vmid | 1.052 GHz (ss) | 1.346 GHz | 1.811 GHz (ff) | ≥ 1.2 GHz | unmet at ss | extracted | run A |
| band_overlap, least overlap of neighbouring mid codes over vmid ± 0.45 V | 118.2 % (ff) | 123.6 % | 123.6 % (tt) | ≥ 25 % of a step | met | extracted | run A |
| fine_step, largest fine step | 1.513 MHz (ff) | 1.680 MHz | 1.680 MHz (tt) | ≤ 2.5 MHz | met | extracted | run A |
| fine_drift, fine reach from mid code over the drift from −40 to 125 °C | 0.69 (ff) | 1.53 | 1.97 (ss) | ≥ 1 | unmet at ff | extracted | run A |
| cover_gap, widest part of 0.9 to 1.2 GHz that no code reaches | 0 % | 0 % | 12.3 % (ss) | 0 % | unmet at ss | extracted | run A |
| retry_gap, widest span between band centres not reached by both bands | 0 % | 0 % | 0 % | 0 % | met | extracted | run A |
| ring_top, drawn ring alone at its fastest code, vmid + 0.45 V, 20 µA bias | 1.242 GHz (ss) | 1.535 GHz | 1.957 GHz (ff) | ≥ 1.2 GHz | met | extracted | ring run b7bdfb6 |
| carry_crossing, time step of a 127/128 carry crossing, worst band in use | −18.82 ps (ss) | −9.09 ps | −6.51 ps (ff) | ±1.37 ps | unmet at every corner | extracted | run B (tt, ss), run A (ff) |
| model_fine_step, model fine step against holds the fit did not use | −5.19 % (ss) | −3.27 % | +8.12 % (ff) | ±2 % | unmet at every corner | model against extracted | run B (tt, ss), run A (ff) |
| fine_sideband, one-step fine toggle at 25 MHz against 20 log(Δf/(π f_t)) | 0.002 dB | 0.002 dB | 0.002 dB | ±1 dB | met | model | run B (tt, ss), run A (ff) |
| lock_time, cold start to lock flag, worst start | 89.0 µs (tt, ff) | 89.0 µs | 200 µs (ss) | ≤ 100 µs | unmet at ss | model with the RTL | run B (tt, ss), run A (ff) |
| logic_misses, logic bench cases that miss around the corner's fit | 0 | 0 | 6 of 18 (ss) | 0 | unmet at ss | model with the RTL | run B (tt, ss), run A (ff) |
| ramp_slips, cycle slips from −40 to 125 °C and back, 5 ms each way, ss and ff | | | | 0 | not measured in the runs named here | model | |
| ramp_lock_losses, losses of lock in the same ramp, ss and ff | | | | 0 | not measured in the runs named here | model | |
| ramp_fast_slips, the same ramp in 2 ms each way, ss and ff (stretch) | | | | 0 | not measured in the runs named here | model | |
| ramp_fast_lock_losses, the same ramp in 2 ms each way, ss and ff (stretch) | | | | 0 | not measured in the runs named here | model | |
| jitter, integrated from 10 kHz to 50 MHz at 10 + 1/128, tt | | 23.24 ps | | ≤ 30 ps | met | model estimate | run B |
| jitter_stretch, the same figure (stretch) | | 23.24 ps | | ≤ 22 ps | unmet, gates nothing | model estimate | run B |
| spur, largest spur over the channels with 2 % pump mismatch, tt | | −40.9 dBc | | ≤ −35 dBc | met | model | run B |
| bandwidth, closed-loop −3 dB bandwidth, worst channel | 2.23 MHz (ff) | 2.41 MHz | 2.41 MHz (tt) | 1.2 to 5 MHz | unmet at ss, not printed because no code reaches N = 12.0 | model | run B (tt, ss), run A (ff) |
| peaking, closed-loop peaking, worst channel | 0.84 dB (tt) | 0.84 dB | 1.04 dB (ff) | ≤ 3 dB | unmet at ss, not printed because no code reaches N = 12.0 | model | run B (tt, ss), run A (ff) |
| lock_typical, loop locks at N = 10 + 1/128, tt | | 1 | | 1 | met | extracted, two-run form | run A |
| lock_corners, the same at every corner | 1 | 1 | 1 | 1 | met | extracted, two-run form | run A |
| static_phase_error, mean over the last two fraction patterns | −35.7 ps (ss) | −15.8 ps | −7.4 ps (ff) | ±150 ps | met | settling run, ring fitted to the extraction | run A |
| power, supply power in lock at 1.0 GHz, tt | | 9.50 mW | | ≤ 18 mW | met | extracted, transistor run | run A |
| step_agreement, model against the settling run on a phase step | 8.07 % (ss) | 9.11 % | 10.46 % (ff) | ≤ 20 % | met | model against settling run | run A |
| pump_offset_sigma, spread of the pump's static offset, 30 mismatch samples, tt | | 16.6 ps | | ≤ 50 ps | met | schematic | run A |
| static_phase_error_with_mismatch (goal), worst static phase error plus 3 sigma | | 85.6 ps | | ≤ 150 ps | met | settling run and schematic | run A |
| pump_match, worst up against dn current at vmid − 0.45 V, vmid and vmid + 0.45 V | +1.95 % (tt) | +1.95 % | +2.13 % (ss) | ±3 % | met | schematic | CI 31fa483 |
| pump_match_mid, up against dn current at vmid | −0.23 % (ff) | +0.19 % | +0.50 % (ss) | ±1 % | met | schematic | CI 31fa483 |
| wide_flag, wide set by a 4, 5, 7 or 9 ns error and held to the next reference rising edge | 1 | 1 | 1 | 1 | met | schematic | sim 8c89d64 |
| logic_failures, failed checks of the logic bench, tt | | 0 | | 0 | met | model with the RTL, typical fit | run A, sim 8c89d64 |
| logic_cases, cases run by the logic bench, tt | | 18 | | ≥ 10 | met | model with the RTL, typical fit | run A, sim 8c89d64 |
| route_violations, detailed-route violations of the logic | | | | 0 | not measured in the runs named here | flow | |
| antenna_violations, antenna violations of the routed logic | | | | 0 | not measured in the runs named here | flow | |
| setup_slack_slow, worst setup slack, slow corner, 5 % derate | | | | ≥ 0 ns | not measured in the runs named here | flow | |
| hold_slack_slow, worst hold slack, slow corner, 5 % derate | | | | ≥ 0 ns | not measured in the runs named here | flow | |
| setup_slack_fast, worst setup slack, fast corner, 5 % derate | | | | ≥ 0 ns | not measured in the runs named here | flow | |
| hold_slack_fast, worst hold slack, fast corner, 5 % derate | | | | ≥ 0 ns | not measured in the runs named here | flow | |
| flow_derate, on-chip derate of the flow's timing | | | | ≥ 5 % | not measured in the runs named here | flow | |
| logic_power, power of the routed logic at 100 MHz, tt | | | | ≤ 18 mW | not measured in the runs named here | flow estimate | |
| power_total_mw (goal), power plus logic_power, tt | | | | ≤ 18 mW | not measured in the runs named here | transistor run and flow | |

| Kind | Meaning |
|---|---|
| extracted | the ring simulated from its drawn layout's extraction, with identical devices on identical nets merged, and every other block as its schematic |
| schematic | the block's SPICE schematic with junction areas and no layout |
| model | the edge-by-edge model fitted at that corner to runs of the extracted ring and the schematic blocks, with the logic as RTL in Icarus where the row says so |
| two-run form | the settling run (detector, pump, filter, window comparator and bias on transistors, the ring and divider as a phase integrator fitted to the extracted ring, the modulators from the RTL) and ten reference cycles of the whole core on transistors, run twice with the first compared edges 150 ps apart in either direction |

| Run | Command | Commit | Date |
|---|---|---|---|
| run A | `signoff run signoff/khatune.toml` on a clean clone | af75dbc | 2026-12-22 |
| run B | `signoff sim signoff/khatune.toml model` at tt and ss, made because run A's model bench stopped at those corners on a missing cell and on a channel out of reach | 65eedf3 | 2026-12-22 |
| ring run b7bdfb6 | `signoff run signoff/ring.toml` | b7bdfb6 | 2026-12-22 |
| CI 31fa483 | the whole `.ci/run` on a clean clone | 31fa483 | 2026-12-22 |
| sim 8c89d64 | `signoff sim signoff/khatune.toml pfd_wide` at tt, ss and ff, and `signoff sim signoff/khatune.toml logic` | 8c89d64 | 2026-12-22 |

The circuits, the ring's layout and the RTL are the same at commits b7bdfb6, af75dbc, 65eedf3 and 8c89d64, and these runs therefore describe one design. Commit 31fa483 differs in the ring alone, whose schematic then carried the floorplan's wire estimates and the bias mirror at a quarter of its present size. It is cited only for the pump, whose circuit is unchanged, and run A gives the same worst pump figures (+0.50 % and +2.13 %).

The figures below complete the rows above. Those of the loop are on the channel 10 + 1/128 (1.000781 GHz).

| Figure | tt | ss | ff | Kind | Run |
|---|---|---|---|---|---|
| supply power in lock | 9.50 mW | 7.28 mW | 12.97 mW | extracted, transistor run | run A |
| Kvco of the fit near 1.0 GHz | 2.64 %/V | 2.26 %/V | 3.04 %/V | extracted | run A |
| ring drift from −40 to 125 °C with its bias block | 5.13 % | 4.12 % | 10.43 % | extracted | run A |
| codes found for the channel (MIM, mid, fine word / 256) | 0, 44, 128.57 | 0, 6, 135.55 | 3, 22, 128.03 | extracted | run A |
| time step of one dither cell toggled at the reference rate | −0.345 ps | −0.661 ps | −0.411 ps | extracted | run B (tt, ss), run A (ff) |
| largest spur over the channels, 2 % pump mismatch | −40.9 dBc | no code reaches every channel | −41.7 dBc | model | run B (tt, ss), run A (ff) |
| filter charge of the lagging run less the leading run, ten cycles | 225 fC | 212 fC | 252 fC | extracted, transistor run | run A |

The supply power is the mean over the ten transistor cycles, with the logic's line drivers counted and the clock load's supply not counted. The logic's own cells are not in it.

## Plots

![lock transient at tt](lock_transient_tt.png)

Lock transient at tt on N = 10 + 1/128, from the settling run of run A's loop bench (detector, pump, filter, comparator and bias on transistors, ring and divider fitted to the extracted ring).

![phase noise at tt](phase_noise.png)

Phase noise at 1.0008 GHz at tt by source, from run B's model bench (model estimate on the extracted ring).

![drawn ring](ring_layout.png)

The drawn ring (`layout/ring.py`, `make ring-plot` at commit af75dbc), 266.2 by 81.8 µm, the one block of the IP that is drawn. Its extraction holds 2,723 devices, which merge into 464 lines.

The temperature ramp plot (`doc/temperature_ramp.png`) is to come from the ramp run.

## What is not verified

These rows of the specification are unmet on the drawn ring, each with its best figure:

| Row | Best figure | Run |
|---|---|---|
| range_high | 1.052 GHz at ss against 1.2 GHz, because the extraction puts 243, 106 and 104 fF of wiring on the stage nodes against the floorplan's 97, 27 and 31 fF | run A |
| cover_gap | 12.3 % at the top of the range at ss, from the same cause | run A |
| fine_drift | 0.69 at ff (drift 10.4 % against a fine reach of 7.2 %), 1.53 at tt and 1.97 at ss | run A |
| lock_time | 200 µs at ss, where the starts on 11.99 and 12.0, the retries and a gap case end in cal_fail, 88.99 µs at tt and ff | run B (ss) |
| logic_misses | 6 of 18 cases at ss, every one on a channel above the ring's top at ss, 0 at tt and ff | run B (ss) |
| bandwidth, peaking | not printed at ss, because no code reaches N = 12.0 there, 2.41 MHz and 0.84 dB at tt and 2.23 MHz and 1.04 dB at ff | run B, run A |
| carry_crossing | −9.09, −18.82 and −6.51 ps at tt, ss and ff against ±1.37 ps | run B, run A |
| model_fine_step | −3.27, −5.19 and +8.12 % at tt, ss and ff against ±2 % | run B, run A |
| jitter_stretch | 23.24 ps against 22 ps (stretch, gates nothing) | run B |

Until range_high and cover_gap are met the IP makes 0.9 to 1.2 GHz at tt and ff, and only up to about 1.05 GHz at ss.

These parts are not built and their rows have no figure: the temperature ramp of the model (ramp_slips, ramp_lock_losses and their stretch rows), the logic's OpenROAD flow (routing, antenna, slack at the slow and fast corners, derate and logic power) and with it the total power. A synthesis of the logic against the slow library before placement still shows about −2.4 ns of setup slack in the logic and −1.5 ns inside the modulators, so timing at 100 MHz is not closed. The model has no ring drift against temperature yet, and no model run named here covers a temperature change.

The jitter is an estimate, not a periodic noise analysis, because ngspice has none and its devices are silent in a transient. It combines the ring's impulse sensitivity from charge kicks in one transient of the extracted ring, each device's noise from `.noise` at 16 points of the ring's cycle, the other blocks' noise from `.noise` at their lock points and the modulators' quantisation, all shaped by the model's linear loop, at tt only. It leaves out the divider's and output buffer's own noise, the supply, the time steps of the carry crossings and dither toggles and the tones of the pump's mismatch. No phase noise or jitter figure exists at ss or ff.

Two targets of the design plan are not met, though no row of the specification holds them. The ring current still falls by about 1900 ppm/K at every corner, so the ring's drift with its bias block follows the process corner instead of being held to 5 %. The schematic ring reached 1.244 GHz at ss with the floorplan's wire estimates, against the 1.44 GHz that was to leave room for the layout, and the drawn ring then fell short of range_high.

Only the ring is drawn and extracted. The bias block, divider, detector, pump, filter, window comparator and output buffer are schematics with junction areas, and the wiring between blocks is estimated. The area of the whole IP is not known.

The closed loop is checked in sign-off by the two-run form, not by one run of the whole core on transistors. The whole loop on transistors (`make loop-full`) last locked at tt, ss and ff on the schematic ring before it was drawn (commit 5babd39). It has not been run on the extracted ring. Cold start, calibration and the lock-time rows come from the model with the RTL, not from transistors.

The corners are the three of the specification. Of the crossings that the specification's ranges allow, only the pump has been run, and at ff with 125 °C and 1.71 V it misses the 3 % match at vmid + 0.45 V (−6.3 %). The other blocks have not been run at the crossings. The pump mismatch is taken from 30 samples at tt alone.

The stop of clk_out when ctrl.enable is cleared, which shuts the gate and the bias on the same edge, is not simulated. The logic bench of the rows logic_failures and logic_cases runs around the model's typical fit to the schematic ring. The model bench runs the same cases at each corner around that corner's fit to the extracted ring (logic_misses).

No silicon has been made, and every figure here comes from simulation.
