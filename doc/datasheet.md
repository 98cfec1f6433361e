# khatune datasheet

khatune is a fractional-N clock generator IP for the clock tree of a system on chip, built on SKY130 (sky130A). From a 100 MHz reference it makes any frequency from 0.9 to 1.2 GHz in steps of 100 MHz/65536 (1.53 kHz), from one 1.8 V ±5 % supply over −40 to 125 °C. The loop is a charge-pump PLL around a three-stage current-starved ring oscillator. The ring is tuned coarsely by two MIM bits and six mid bits, which a band search sets at start-up with the control voltage held at mid-rail, and finely by an 8-bit binary array on one stage with three one-LSB dither cells beside it. A MASH 1-1 at the reference rate drives the dither cells from the fraction of a 16-bit fine word, so the fine word moves the ring in steps of a few kHz. A tracker moves that word whenever the filter voltage leaves a window around mid-rail, which lets the loop follow the die's temperature without being opened and without a band switch. The array's carries are crossed only when the tracker moves the word's code, never at the reference rate.

The IP has these features:

- ratio N from 9.0 to 12.0 as a 4-bit integer part and a 16-bit fraction, in fractional or integer mode
- band calibration, loop close and lock detection in hardware, with one retry on the neighbouring band and a cal_fail flag
- lock flag 47.81 µs after reset on a first-band lock (model with the RTL, CI e306c9d), and within 100 µs on every path of the sequencer that locks
- drift tracking of the fine word, which software can freeze and release without a restart
- output gated off until lock and on every restart, switched in the ring's low phase
- APB3 registers on the reference clock
- 9.45 mW from the supply in lock at 1.0 GHz at tt without the logic's cells (transistor run, extracted ring, CI ca7e236), and 12.74 mW with the routed logic's 3.29 mW with its clock gates shut (flow bench at commit 40f7632)
- integrated jitter of 22.44 ps rms from 10 kHz to 50 MHz at 1.0008 GHz at tt (model estimate with the ring's control pole, model bench at tt at commit 41788fc, extracted ring)

The IP is delivered as two parts, which the chip's top level connects. The analog core `khatune_core` (`circuits/core.spice`) holds the ring, the divider, the phase detector, the charge pump, the filter, the window comparator, the bias block and the output buffer. The control logic `khatune_logic` (`rtl/`) is synthesisable SystemVerilog on the reference clock. Only the ring is drawn, and every other block of the core is a schematic. The logic is placed and routed by the kit's OpenROAD flow.

At the slow corner the drawn ring's fastest code runs at 0.959 GHz on its extraction at that corner's high capacitance (CI ca7e236, extracted), and every channel above about 0.96 GHz ends in cal_fail there. This and the other unmet rows are listed under "What is not verified".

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
| cold start locked on the first band, N = 9.0, 10 + 1/128, 10.5, 11.99, 12.0 and two targets between band centres | 47.81 µs | | | model with the RTL, typical fit, CI e306c9d |
| retry after a failed band | 83.30 µs | | | model with the RTL, typical fit, CI e306c9d |
| retry after an acquire that times out | 88.99 µs | | | model with the RTL, typical fit, CI e306c9d |
| calibration that cannot succeed, to cal_fail | 88.63 µs | | | model with the RTL, ring slowed by 1.89, CI e306c9d |
| relock after a ratio change from 10.0 to 11.3 | 47.75 µs | | | model with the RTL, typical fit, CI e306c9d |
| worst of the cold starts, band gaps and forced retries (lock_time) | 88.99 µs | 200 µs, cal_fail above 1.05 GHz (unmet) | 88.99 µs | model with the RTL, fitted to the extracted ring at each corner, CI e306c9d |

The typical fit of the logic bench is the committed typical parameter file, fitted from the model bench on the drawn ring at commit 032da6c. The 200 µs at ss is the bench's count for a start with no lock flag.

### Lock, loss and restart

After lock the gate is open and the tracker runs. A loss indication drops the lock flag and sets the sticky loss bit, but the sequencer stays locked with the gate open and tracking on, and the flag returns after 512 clean cycles, since the codes have not moved. Software that wants a new calibration after a loss writes ctrl.restart.

A restart (a ratio change, a change between integer and fractional mode, or ctrl.restart) shuts the gate and holds it shut for four cycles before any code moves. clk_out then stays low until the new lock.

### Tracking and freeze

The tracker keeps the last 4 samples of hi and of lo and acts every 2^interval cycles (4 by default). A majority of hi (3 or 4 of the 4 samples) moves the fine word down one LSB, which speeds up the ring and lets vctrl fall, and a majority of lo moves it up. One LSB is 1/256 of a fine code, so at the default interval the word moves by at most 25 000 LSB (about 98 codes) a millisecond. The word is held within 0x0100 to 0xfdff (codes 1 to 253), and a step refused at a limit sets the sticky limit bit.

Setting mode.freeze holds the word at the next reference edge, and clearing it releases the tracker at the next reference edge, without a restart. The fine modulator keeps dithering the held word. The lock flag, the gate and the coarse code are not disturbed, and the word tracks again within 8 cycles of the release (logic bench, case freeze_and_release, sim 8c89d64).

With tracking frozen the control voltage alone holds the ring, over vmid ± 0.45 V. The span below is measured by the model's frozen ramp (Edge-by-edge model, Temperature ramp). It locks on the channel at the fit temperature with the word parked and the tracker frozen, ramps at the 5 ms ramp's rate (33 °C/ms) toward each end of the range, and gives the temperature at which lock is first lost each way. The fit temperature is an end of the range at ss (125 °C) and ff (−40 °C), so only one direction applies there.

| Corner | Channel | Coarse code | Frozen at | Lock held over | Kind | Run |
|---|---|---|---|---|---|---|
| tt | 10 + 1/128 | band 0, mid 44 | 27 °C | −27.4 to 80.8 °C | model | typical parameters |
| ss | 10 + 1/128 | band 0, mid 7 | 125 °C | 72.0 to 125 °C | model | CI e306c9d |
| ss | 9.0 | band 0, mid 23 | 125 °C | 64.7 to 125 °C | model | CI e306c9d |
| ff | 10 + 1/128 | band 2, mid 47 | −40 °C | −40 to −14.1 °C | model | CI e306c9d |
| ff | 10.55 | band 1, mid 63 | −40 °C | −40 to −17.9 °C | model | CI e306c9d |

The model bench does not run the ramp at tt. The tt row is `ramp.frozen_span` on the committed typical parameters (khatune/model/params_tt.json, fitted from the model bench on the drawn ring at commit 032da6c), run with `python3 -c` at commit 535f970. At ff the loop holds frozen over about 22 °C from −40 °C, so software should keep tracking frozen only while the die's temperature is known to stay that close to where it was frozen.

## Electrical characteristics

The table holds all rows of the specification and the project's additional rows. The corners are tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, resistors and capacitors high) and ff (1.89 V, −40 °C, resistors and capacitors low). Typ is the figure at tt, and min and max are taken over tt, ss and ff for a row held at every corner, with the corner in parentheses. A row held at one corner has its figure under typ alone, and a row held at ss and ff alone has no typ.

| Row | Min | Typ | Max | Limit | Result | Kind | Run |
|---|---|---|---|---|---|---|---|
| range_low, slowest coarse code at vmid | 0.444 GHz (ss) | 0.621 GHz | 0.873 GHz (ff) | ≤ 0.9 GHz | met | extracted at each corner's capacitance | CI ca7e236 |
| range_high, fastest coarse code at vmid | 0.959 GHz (ss) | 1.346 GHz | 1.904 GHz (ff) | ≥ 1.2 GHz | unmet at ss | extracted at each corner's capacitance | CI ca7e236 |
| band_overlap, least overlap of neighbouring mid codes over vmid ± 0.45 V | 116.1 % (ff) | 123.6 % | 141.5 % (ss) | ≥ 25 % of a step | met | extracted at each corner's capacitance | CI ca7e236 |
| fine_step, largest fine step | 1.351 MHz (ss) | 1.680 MHz | 1.680 MHz (tt) | ≤ 2.5 MHz | met | extracted at each corner's capacitance | CI ca7e236 |
| fine_drift, fine reach from mid code over the drift from −40 to 125 °C | 0.71 (ff) | 1.53 | 1.96 (ss) | ≥ 1 | unmet at ff | extracted at each corner's capacitance | CI ca7e236 |
| cover_gap, widest part of 0.9 to 1.2 GHz that no code reaches | 0 % | 0 % | 21.4 % (ss) | 0 % | unmet at ss | extracted at each corner's capacitance | CI ca7e236 |
| retry_gap, widest span between band centres not reached by both bands | 0 % | 0 % | 0 % | 0 % | met | extracted at each corner's capacitance | CI ca7e236 |
| ring_top, drawn ring alone at its fastest code, vmid + 0.45 V, 20 µA bias | 1.242 GHz (ss, nominal extraction); 1.123 GHz on the ss extraction | 1.535 GHz | 1.957 GHz (ff) | ≥ 1.2 GHz | met by signoff/ring.toml on the nominal extraction, unmet on the ss extraction (tool: note under What is not verified) | extracted | CI e306c9d; ring_top at ss on the ss extraction at commit ca7e236 |
| carry_crossing, time step of a 127/128 carry crossing, worst band in use | −21.39 ps (ss) | −9.06 ps | −6.82 ps (ff) | ±1.37 ps | unmet at every corner | model on the extracted ring | model bench at tt and ff at commit d128b68, CI ca7e236 at ss |
| model_fine_step, model fine step against holds the fit did not use | −7.06 % (ss) | +3.12 % | +10.02 % (ff) | ±2 % | unmet at every corner | model against extracted | model bench at tt and ff at commit d128b68, CI ca7e236 at ss |
| fine_sideband, one-step fine toggle at 25 MHz against 20 log(Δf/(π f_t)) | 0.002 dB | 0.002 dB | 0.002 dB | ±1 dB | met | model | CI e306c9d |
| lock_time, cold start to lock flag, worst start | 88.99 µs (tt, ff) | 88.99 µs | 200 µs (ss) | ≤ 100 µs | unmet at ss | model with the RTL | model bench at tt and ff at commit d128b68, CI ca7e236 at ss |
| logic_misses, logic bench cases that miss around the corner's fit | 0 | 0 | 28 of 32 (ss) | 0 | unmet at ss | model with the RTL | model bench at tt and ff at commit d128b68, CI ca7e236 at ss |
| ramp_slips, cycle slips from −40 to 125 °C and back, 5 ms each way, ss and ff | 0 (ff) |  | not printed at ss, 10 + 1/128 out of reach; 0 on 9.0 | 0 | unmet at ss | model | CI e306c9d at ff, CI ca7e236 at ss |
| ramp_lock_losses, losses of lock in the same ramp, ss and ff | 0 (ff) |  | not printed at ss, 10 + 1/128 out of reach; 0 on 9.0 | 0 | unmet at ss | model | CI e306c9d at ff, CI ca7e236 at ss |
| ramp_fast_slips, the same ramp in 2 ms each way, ss and ff (stretch) | 0 (ff) |  | not printed at ss, 10 + 1/128 out of reach; 0 on 9.0 | 0 | unmet at ss | model | CI e306c9d at ff, CI ca7e236 at ss |
| ramp_fast_lock_losses, the same ramp in 2 ms each way, ss and ff (stretch) | 0 (ff) |  | not printed at ss, 10 + 1/128 out of reach; 0 on 9.0 | 0 | unmet at ss | model | CI e306c9d at ff, CI ca7e236 at ss |
| jitter, integrated from 10 kHz to 50 MHz at 10 + 1/128, tt | | 22.44 ps | | ≤ 30 ps | met | model estimate with the control pole | model bench at tt at commit 41788fc |
| jitter_stretch, the same figure (stretch) | | 22.44 ps | | ≤ 22 ps | unmet, gates nothing | model estimate | model bench at tt at commit 41788fc |
| spur, largest spur over the channels with 2 % pump mismatch, tt | | −37.44 dBc | | ≤ −35 dBc | met | model | model bench at tt at commit d128b68 |
| bandwidth, closed-loop −3 dB bandwidth, worst channel | 2.62 MHz (tt) | 2.62 MHz | 2.64 MHz (ff) | 1.2 to 5 MHz | unmet at ss, not printed because no code reaches N = 12.0 | model with the control pole | model bench at tt and ff at commit d128b68, CI ca7e236 at ss |
| peaking, closed-loop peaking, worst channel | 0.95 dB (tt) | 0.95 dB | 1.06 dB (ff) | ≤ 3 dB | unmet at ss, not printed because no code reaches N = 12.0 | model with the control pole | model bench at tt and ff at commit d128b68, CI ca7e236 at ss |
| lock_typical, loop locks at N = 10 + 1/128, tt | | 1 | | 1 | met | extracted, two-run form | CI e306c9d |
| lock_corners, the same at every corner | 1 | 1 | 1 | 1 | met | extracted at each corner's capacitance, two-run form | CI ca7e236 |
| static_phase_error, mean over the last two fraction patterns | −35.7 ps (ss) | −16.2 ps | −7.6 ps (ff) | ±150 ps | met | settling run, ring fitted to the extraction with its control pole | CI ca7e236 |
| power, supply power in lock at 1.0 GHz, tt | | 9.45 mW | | ≤ 18 mW | met | extracted, transistor run | CI ca7e236 |
| step_agreement, model against the settling run on a phase step | 9.63 % (tt) | 9.63 % | 10.37 % (ff) | ≤ 20 % | met | model against settling run, both with the control pole | CI ca7e236 |
| pump_offset_sigma, spread of the pump's static offset, 30 mismatch samples, tt | | 16.6 ps | | ≤ 50 ps | met | schematic | CI e306c9d |
| static_phase_error_with_mismatch (goal), worst static phase error plus 3 sigma | | 85.4 ps | | ≤ 150 ps | met | settling run and schematic | CI e306c9d |
| pump_match, worst up against dn current at vmid − 0.45 V, vmid and vmid + 0.45 V | +1.95 % (tt) | +1.95 % | +2.13 % (ss) | ±3 % | met | schematic | CI e306c9d |
| pump_match_mid, up against dn current at vmid | −0.23 % (ff) | +0.19 % | +0.50 % (ss) | ±1 % | met | schematic | CI e306c9d |
| divider_counts, counts that differ from their modulus, 48 counts of 8 to 15 clocked at 1.75 GHz | 0 | 0 | 0 | 0 | met | schematic | signoff sim signoff/khatune.toml divider at commit 7ce1eae with the deck cut to 1 and 1.75 GHz |
| wide_flag, wide set by a 4, 5, 7 or 9 ns error and held to the next reference rising edge | 1 | 1 | 1 | 1 | met | schematic | CI e306c9d |
| gate_shut, clk_out edges while oen has been low for four ring periods, osc at 1.2 GHz and high for 52 %, oen at 50 phases | 0 | 0 | 0 | 0 | met | schematic | sim dca5749 |
| gate_open, windows of oen high that hold fewer than three clk_out edges, same run | 0 | 0 | 0 | 0 | met | schematic | sim dca5749 |
| gate_runts, clk_out pulses past 20 % of the supply and not 80 %, same run | 0 | 0 | 0 | 0 | met | schematic | sim dca5749 |
| gate_pulse_high, shortest clk_out high pulse, same run | 0.527 periods (ss) | 0.538 periods | 0.541 periods (ff) | ≥ 0.4 periods | met | schematic | sim dca5749 |
| gate_pulse_low, shortest clk_out low time between pulses, same run | 0.456 periods (ff) | 0.458 periods | 0.467 periods (ss) | ≥ 0.4 periods | met | schematic | sim dca5749 |
| logic_failures, failed checks of the logic bench, tt | | 0 | | 0 | met | model with the RTL, committed typical fit | CI ca7e236 |
| logic_cases, cases run by the logic bench, tt | | 32 | | ≥ 10 | met | model with the RTL, committed typical fit | CI ca7e236 |
| route_violations, detailed-route violations of the logic | | 0 | | 0 | met | flow | CI e306c9d |
| antenna_violations, antenna violations of the routed logic | | 0 | | 0 | met | flow | CI e306c9d |
| setup_slack_slow, worst setup slack, slow library, 5 % derate | | 0.194 ns | | ≥ 0 ns | met | flow | flow bench at commit 40f7632 |
| hold_slack_slow, worst hold slack, slow library, 5 % derate | | 0.481 ns | | ≥ 0 ns | met | flow | flow bench at commit 40f7632 |
| setup_slack_fast, worst setup slack, fast library, 5 % derate | | 1.438 ns | | ≥ 0 ns | met | flow | flow bench at commit 40f7632 |
| hold_slack_fast, worst hold slack, fast library, 5 % derate | | 0.107 ns | | ≥ 0 ns | met | flow | flow bench at commit 40f7632 |
| flow_derate, on-chip derate of the flow's timing | | 5 % | | ≥ 5 % | met | flow | CI e306c9d |
| logic_power, power of the routed logic at 100 MHz, typical library, clock gates shut as in lock | | 3.29 mW | | ≤ 18 mW | met | flow estimate | flow bench at commit 40f7632 |
| power_total_mw (goal), power plus logic_power, tt | | 12.74 mW | | ≤ 18 mW | met | transistor run and flow estimate | CI ca7e236 and flow bench at commit 40f7632 |

| Kind | Meaning |
|---|---|
| extracted | the ring simulated from its drawn layout's extraction, with identical devices on identical nets merged, and every other block as its schematic |
| schematic | the block's SPICE schematic with junction areas and no layout |
| model | the edge-by-edge model fitted at that corner to runs of the extracted ring and the schematic blocks, with the logic as RTL in Icarus where the row says so |
| two-run form | the settling run (detector, pump, filter, window comparator and bias on transistors, the ring and divider as a phase integrator fitted to the extracted ring, the modulators from the RTL) and ten reference cycles of the whole core on transistors, run twice with the first compared edges 150 ps apart in either direction |
| flow | the logic routed once by the kit's OpenROAD flow and timed with the kit's nearest slow and fast libraries (Logic flow), with its power taken at the typical library |

| Run | Command | Commit | Date |
|---|---|---|---|
| CI e306c9d | the whole `.ci/run` on a clean clone with an empty home folder, with the sign-off of the core and then the drawn ring's own (ring_top), the ring from its extraction and every other block of the core from its schematic | e306c9d | 2026-12-22 |
| typical parameters | `ramp.frozen_span` with `python3 -c` on khatune/model/params_tt.json, fitted from the model bench on the drawn ring at commit 032da6c | 535f970 | 2026-12-22 |
| run A | `signoff run signoff/khatune.toml` on a clean clone | af75dbc | 2026-12-22 |
| run B | `signoff sim signoff/khatune.toml model` at tt | 65eedf3 | 2026-12-22 |
| sim 8c89d64 | `signoff sim signoff/khatune.toml logic` | 8c89d64 | 2026-12-22 |
| sim dca5749 | `signoff sim signoff/khatune.toml outbuf` | dca5749 | 2026-12-23 |
| outbuf_enable dca5749 | `python3 -m khatune.spice benches/outbuf_enable.sp --corner CORNER` | dca5749 | 2026-12-23 |

CI e306c9d gives every row of the table but the gate rows, which sim dca5749 gives. Runs A and B are cited only for the plots, and sim 8c89d64 only for the freeze case under "Tracking and freeze".

The figures below complete the rows above. Those of the loop are on the channel 10 + 1/128 (1.000781 GHz).

| Figure | tt | ss | ff | Kind | Run |
|---|---|---|---|---|---|
| supply power in lock | 9.45 mW | 7.24 mW | 12.96 mW | extracted, transistor run | CI e306c9d |
| Kvco of the fit near 1.0 GHz | 2.63 %/V | 2.26 %/V | 3.04 %/V | extracted | CI e306c9d |
| ring drift from −40 to 125 °C with its bias block | 5.13 % | 4.12 % | 10.43 % | extracted | CI e306c9d |
| codes found for the channel (MIM, mid, fine word / 256) | 0, 44, 128.59 | 0, 6, 135.54 | 3, 22, 128.02 | extracted | CI e306c9d |
| time step of one dither cell toggled at the reference rate, worst band in use | −0.409 ps | −0.652 ps | −0.227 ps | model on the extracted ring | CI e306c9d |
| largest spur over the channels, 2 % pump mismatch | −38.06 dBc (N = 12.0) | not printed, no code reaches every channel | −42.18 dBc (N = 10 + 1/128) | model | CI e306c9d |
| filter charge of the lagging run less the leading run, ten cycles | 226 fC | 211 fC | 252 fC | extracted, transistor run | CI e306c9d |
| logic power, typical library, 100 MHz | 7.41 mW | | | flow estimate | CI e306c9d |
| output buffer duty at 0.9, 1.0 and 1.2 GHz, oen high | 50.72, 50.80, 50.96 % | 50.59, 50.65, 50.77 % | 50.36, 50.40, 50.48 % | schematic | outbuf_enable dca5749 |
| osc to clk_out delay at 1.0 GHz | 271.7 ps | 357.6 ps | 215.1 ps | schematic | outbuf_enable dca5749 |
| output buffer supply power at 1.0 GHz, oen high | 0.676 mW | 0.621 mW | 0.736 mW | schematic | outbuf_enable dca5749 |

The supply power is the mean over the ten transistor cycles, with the logic's line drivers counted and the clock load's supply not counted. The logic's own cells are not in it, and power_total_mw adds the flow's figure for them.

## Plots

![lock transient at tt](lock_transient_tt.png)

Lock transient at tt on N = 10 + 1/128, from the settling run of run A's loop bench (detector, pump, filter, comparator and bias on transistors, ring and divider fitted to the extracted ring).

![phase noise at tt](phase_noise.png)

Phase noise at 1.0008 GHz at tt by source, from run B's model bench (model estimate on the extracted ring).

![drawn ring](ring_layout.png)

The drawn ring (`layout/ring.py`, `make ring-plot` at commit af75dbc), 266.2 by 81.8 µm, the one block of the IP that is drawn. Its extraction holds 2,723 devices, which merge into 464 lines. Each head of its poly resistors is Magic's resistor contact, 2.16 µm of poly with the 2.0 µm cut 0.08 µm in from its ends, and the nitride poly cut stands 0.095 µm beyond the poly, 0.175 µm around the cut. The DRC that signoff runs does not hold the kit's rule licon.15 (nitride poly cut around each contact on poly by 0.1 µm or more), so `make ring-layout` checks it on the drawn GDS with `layout/rules.py` and stops on a miss.

![temperature ramp at ff](temperature_ramp.png)

The 5 ms temperature ramp at ff with tracking on, from the model on the drawn ring's extraction (`benches/model.py --corner ff --reuse` at commit 9241373, drawn by `make ramp-plot`).

## Crossings of the ranges

The sign-off corners pair the slow devices with the low supply and the hot end, and the fast devices with the high supply and the cold end. The specification's ranges also allow other combinations, so every block of the core was run at four crossings of them by `make crossings` at commit 1c03f44, whose circuits and layout are those of e306c9d: ss devices at 1.71 V and −40 °C with high passives (ss_cold), ff devices at 1.71 V and 125 °C with low passives (ff_hot_low), ff devices at 1.89 V and −40 °C with high passives (ff_passives_high), and ss devices at 1.71 V and 125 °C with low passives (ss_passives_low). The ring is simulated from its extraction there, and every other block from its schematic. The generated document "Blocks at the crossings of the corners" gives every figure. These misses remain:

| Block | Crossing | Figure | Against |
|---|---|---|---|
| ring | ss_cold | ring_top 1.125 GHz (extracted) | ≥ 1.2 GHz |
| pump | ff_hot_low | up against dn −6.26 % at vmid + 0.45 V (schematic) | ±3 % |
| pump | ss_passives_low | up against dn −9.08 % at vmid + 0.45 V (schematic) | ±3 % |
| filter | ss_cold | C1 and vctrl within 10 mV of vmid 5.56 and 5.42 µs after hold rises (schematic) | the sequencer's 5 µs bias and precharge wait |

At ss_cold the ring is short of speed for the same reason as range_high. In both pump misses the bias block gives the pump about 160 µA, and the source and its switch need more than the 0.405 V left above vmid + 0.45 V. At the end of the filter's wait vctrl is about 13 mV low, 0.03 % of the ring's frequency, which is within the 0.2 % that a band count resolves.

The output gate's bench at 1.2 GHz, added after that run, met every gate row at the four crossings (`python3 -m khatune.crossings --block outbuf --block outbuf_gate` at commit dca5749, schematic), as did outbuf_enable's duty cycle and runt count.

The band search's code can't tell process from supply and temperature, so the ring's drift is also taken where a ring of one process runs like another, at ff devices with 1.71 V and 125 °C and at tt devices with 1.89 V and −40 °C (tt_cold_high, typical passives). The ring with its bias block is held on the code nearest 1.0 GHz at vmid at the crossing's temperature, with the supply held, on the extraction at the crossing's capacitance (`python3 -m khatune.crossings --block drift --block ramp --jobs 1` at commit 35b4f4f):

| Crossing | Code | −40 °C | 27 °C | 125 °C | Drift | Fine reach | Reach over drift |
|---|---|---|---|---|---|---|---|
| ff_hot_low | band 1, mid 43 | 1.043 GHz | 1.030 GHz | 1.000 GHz | 4.26 % | 7.32 % | 1.72 |
| tt_cold_high | band 0, mid 61 | 1.001 GHz | 0.973 GHz | 0.934 GHz | 7.16 % | 8.01 % | 1.12 |

The plan asks for a drift of at most 6 % with a fine reach of at least 1.2 times it, so tt_cold_high misses both. In the same run the model fitted at ff, locked at 125 °C on N = 10 + 1/128 and cooled to −40 °C in 5 ms and back, held lock with no slip, but its fine word ran into its limit 0xfdff on the way down and came back to 0x825a. That model carries the ff corner's 1.89 V, since the model has no supply of its own, and its committed parameters were fitted on the nominal extraction at commit 032da6c.

## Package

The model is packaged with its command `khatune-model`, the register map and the start-up data (Edge-by-edge model, Package and command). It is installed with `pip install .` from a clone. The command gives one channel's lock time, bandwidth, peaking, largest spur and jitter at one corner from the model in a few seconds, without ngspice and without the RTL.

```
khatune-model --ratio 10.0078125 --corner tt
```

`--ramp EACH_WAY_S` runs the temperature ramp on the channel instead, from lock at −40 °C to 125 °C and back in EACH_WAY_S seconds each way, and prints the slips, the losses of lock, the range of the fine word and its values at the far end and back at the start. With `--hot` the ramp starts locked at 125 °C and cools to −40 °C and back. The command exits with code 1 when the loop slips, loses lock or does not lock before the ramp.

At commit 535f970, installed into a virtual environment with `pip install -e .`, the command above printed these lines in 5.3 s of CPU:

```
# model: khatune's edge-by-edge loop model at corner tt, parameters params_tt.json (python3 -m khatune.model.fit --corner tt --folder build/sim-model-tt/spec/model/tt --reuse (do not edit), from the block runs already in that folder, run folder build/sim-model-tt/spec/model/tt)
# channel: N = 10.0078125 (ratio register 0x000a0200), 1000.7812 MHz, fine word 0x8000
lock_time_us = 47.76  # from the ctrl.enable write to the lock flag: 38.64 us of start-up sequence to the loop close (package data, no extra count), then the model from the close on band 0 mid 44 until 512 cycles without wide after the settle (last wide sample 6 cycles after the close); the RTL is not run: the sequence's cycle counts come from the package's start-up data
bandwidth_mhz = 2.407  # -3 dB of the model's linear closed loop at this channel's codes, band 0 mid 44 fine word 0x8135 (figures.closed_loop)
peaking_db = 0.842  # peaking of the same closed loop
spur_dbc = -40.73  # largest line of the model's phase spectrum at 775.1 kHz, pump dn moved by +2% (worse of +2% and -2%), 16384 cycles after 1500 (figures.channel_spur)
jitter_ps = 23.24  # integrated 10 kHz to 50 MHz, an estimate: the device noise sources of the model bench's typical jitter estimate (signoff sim signoff/khatune.toml model --corner tt at commit 032da6c, drawn ring from its extraction; band 0 mid 44 at N = 10.0078125) through the model's linear loop at this channel, the modulators from their twins at this channel
jitter_sources_ps = ring 17.70, pump 0.63, filter 0.11, bias 11.10, reference 0.36, mash 9.92, dither 2.07
```

With `--ratio 10.0078125 --ramp 0.005` at tt it locked at −40 °C on band 1 mid 17 and printed no slip and no loss of lock, with the fine word between 0x64d9 and 0x8000, in 5.5 s of CPU. The logic bench gives 47.81 µs for the same start, with the RTL.

## What is not verified

These rows of the specification are unmet on the drawn ring, each with its best figure. The ring, loop and logic figures and the model's at ss come from the whole `.ci/run` of commit ca7e236 ("CI ca7e236"), in which every corner simulates the ring extracted at its own capacitance; the model's at tt and ff come from `signoff sim signoff/khatune.toml model` at commit d128b68, because the model bench at tt and ff ran past its time-out in CI ca7e236.

| Row | Best figure |
|---|---|
| range_high | 0.959 GHz at ss against 1.2 GHz, on the extraction at ss's high capacitance, which puts 352, 155 and 152 fF of wiring on the stage nodes |
| cover_gap | 21.4 % at the top of the range at ss, from the same cause |
| fine_drift | 0.71 at ff (drift 10.3 % against a fine reach of 7.3 %), 1.53 at tt and 1.96 at ss |
| lock_time | 200 µs at ss, where every start above about 0.96 GHz ends in cal_fail, 88.99 µs at tt and ff |
| logic_misses | 28 of 32 cases at ss, every one on a channel above the ring's top at ss, 0 at tt and ff |
| bandwidth, peaking | not printed at ss, because no code reaches N = 12.0 there (2.57 MHz and 0.94 dB over 9.0 to 10.5), 2.62 MHz and 0.95 dB at tt and 2.64 MHz and 1.06 dB at ff |
| ramp_slips, ramp_lock_losses and their 2 ms stretch rows | not printed at ss, because 10 + 1/128 is out of reach there; the second channel, 9.0, holds with no slip and no loss |
| carry_crossing | −9.06, −21.39 and −6.82 ps at tt, ss and ff against ±1.37 ps; the worst single crossing moves the ring by −25.1, −66.2 and −15.6 ps |
| model_fine_step | +3.12, −7.06 and +10.02 % at tt, ss and ff against ±2 % |
| jitter_stretch | 22.44 ps against 22 ps (stretch, gates nothing) |

Until range_high and cover_gap are met the IP makes 0.9 to 1.2 GHz at tt and ff, and only up to about 0.96 GHz at ss. The crossings' four misses are listed under "Crossings of the ranges".

tool: `signoff run signoff/ring.toml` extracts the drawn ring once at nominal capacitance and simulates that netlist at every corner, so its row ring_top reads 1.242 GHz at ss and passes. The same deck on the ring extracted at ss's high capacitance reads 1.123 GHz against 1.2 GHz (`khatune.crossings.simulate` of benches/ring_top.sp at ss on build/extracted/ss/ring.spice, commit ca7e236, 52 s of CPU). The ring bench's range_high at ss, on that extraction, is the figure that counts, and it is listed above.

The model's temperature ramp and the logic's flow are built, and their rows are met in CI e306c9d. The ramp runs at ss and ff alone, as the specification states it, and its drift curves come from the ring deck held at −40, 27 and 125 °C while every other block of the model stays at the corner's temperature. The flow's setup slack at the slow library is 0.194 ns (flow bench at commit 40f7632). The kit has no standard-cell library at the specification's slow or fast corner, so the flow times the logic with the nearest ones (sky130_fd_sc_hd__ss_100C_1v60 and sky130_fd_sc_hd__ff_n40C_1v95), whose supplies lie outside 1.71 to 1.89 V (Logic flow). Timing at the specification's own corners is therefore not known. The logic's power is the flow's estimate at the typical library.

The jitter is an estimate, not a periodic noise analysis, because ngspice has none and its devices are silent in a transient. It combines the ring's impulse sensitivity from charge kicks in one transient of the extracted ring, each device's noise from `.noise` at 16 points of the ring's cycle, the other blocks' noise from `.noise` at their lock points and the modulators' quantisation, all shaped by the model's linear loop, at tt only. It leaves out the divider's and output buffer's own noise, the supply, the time steps of the carry crossings and dither toggles and the tones of the pump's mismatch. No phase noise or jitter figure exists at ss or ff. The packaged command's jitter at any channel and corner uses the device noise of the typical corner's estimate (band 0 mid 44), so at ss and ff only its loop and modulator terms belong to that corner.

Two targets of the design plan are not met, though no row of the specification holds them. The ring current still falls by about 1900 ppm/K at every corner, so the ring's drift with its bias block follows the process corner instead of being held to 5 %. The schematic ring reached 1.244 GHz at ss with the floorplan's wire estimates, against the 1.44 GHz that was to leave room for the layout, and the drawn ring then fell short of range_high.

Only the ring is drawn and extracted. The bias block, divider, detector, pump, filter, window comparator and output buffer are schematics with junction areas, and the wiring between blocks is estimated. The area of the whole IP is not known.

The closed loop is checked in sign-off by the two-run form, not by one run of the whole core on transistors. The whole loop on transistors (`make loop-full`) last locked at tt, ss and ff on the schematic ring before it was drawn (commit 5babd39). It has not been run on the extracted ring. Cold start, calibration and the lock-time rows come from the model with the RTL, not from transistors.

The sign-off corners are the three of the specification. The crossings run each block alone, and the closed loop and the model have not been run there. The pump mismatch is taken from 30 samples at tt alone.

The stop of clk_out when ctrl.enable is cleared, which shuts the gate and the bias on the same edge, is not simulated. The logic bench of the rows logic_failures and logic_cases runs around the committed typical parameters. The model bench runs the same cases at each corner around that corner's fit to the extracted ring (logic_misses).

No silicon has been made, and every figure here comes from simulation.
