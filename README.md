# khatune

khatune is a fractional-N clock generator IP for the clock tree of a system on chip, built on SKY130 (sky130A) at 1.8 V ±5% from −40 to 125 °C. From a 100 MHz reference it makes 0.9 to 1.2 GHz. The loop is a charge-pump PLL around a three-stage current-starved ring oscillator, tuned by a capacitor bank in three tiers and by its control voltage. The fine tier is an 8-bit binary array on one ring stage with three one-LSB dither cells beside it. A MASH 1-1 at the reference rate drives the dither cells from the fraction of a 16-bit fine word, so the fine word moves the ring in steps of a few kHz and the control voltage can be re-centred as the die heats and cools without opening the loop or switching a band. The array's carries are crossed only when the tracker moves the word's code, never at the reference rate.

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

## Results

The ring is drawn (`layout/ring.py`, doc/floorplan.md) and every bench that uses it simulates its extraction at the corner's capacitance, with identical devices on identical nets merged (`make ring-layout`): the nominal extraction at tt, Magic's high-capacitance style at ss and its low style at ff. The DRC that signoff runs on it does not hold the kit's rule licon.15 (nitride poly cut around each contact on poly by 0.1 µm or more), so `make ring-layout` checks that rule on the drawn GDS with `layout/rules.py` and stops on a miss. The other blocks are simulated as schematics, and the model is fitted to those runs at each corner. The corners are those of the specification: tt 1.8 V 27 °C, ss 1.71 V 125 °C with resistors and capacitors high, ff 1.89 V −40 °C with them low.

Each cell gives the figure on the extracted ring first and, where one is known, on the schematic second. The extracted figures come from the whole `.ci/run` on a clean clone of commit f4731c0 with an empty HOME ("CI f4731c0", 2026-12-23, 83 minutes on the eight-core machine with nothing else running), which ended SIGNOFF OPEN with every miss on the pending list, and in which the drawn ring's own sign-off passed. Its bias block has the ring current path at four times its earlier gate area with a filter on the mirror gate of iring. The schematic figures come from the whole `.ci/run` on a clean clone of commit 31fa483 ("CI 31fa483"), whose ring carried the floorplan's wire estimates and the bias mirror at a quarter of its later size, and whose divider still had ratioed keepers. The mirror's change alone moved the ring's range, gain and drift at tt by less than 3 % (doc/failures.md, "Mirror widened by units"). The divider's first cell, which the ring bench's figures depend on most, is the same in both.

| Figure | tt | ss | ff | Limit | Run, kind |
|---|---|---|---|---|---|
| Loop locked at N = 10 + 1/128 (settling run and both transistor runs) | 1 / 1 | 1 / 1 | 1 / 1 | 1 (lock_typical, lock_corners) | CI f4731c0, CI 31fa483 |
| Static phase error, settling run, mean over the last two fraction patterns | −16.1 / −15.5 ps | −35.9 / −35.1 ps | −7.1 / −7.0 ps | ±150 ps | CI f4731c0, CI 31fa483, with the fitted ring and its control pole |
| Supply power in lock, transistor run | 9.43 / 8.39 mW | 7.28 / 6.39 mW | 12.92 / 11.50 mW | ≤ 18 mW at tt | CI f4731c0, CI 31fa483 |
| Filter charge of the lagging run less the leading run (±150 ps), ten cycles | 226 / 223 fC | 211 / 211 fC | 253 / 246 fC | > 0 | CI f4731c0, CI 31fa483 |
| Moduli asked for and counted in the ten cycles (p) | 2132222213 | 2132222213 | 2132222213 | every period right | CI f4731c0, CI 31fa483 |
| Phase-step agreement over the first 2 µs, model against the settling run | 10.13 / 9.15 % | 9.73 / 7.57 % | 10.76 / 11.10 % | ≤ 20 % (step_agreement) | CI f4731c0, CI 31fa483 |
| Codes (MIM, mid, fine word / 256) | 0, 44, 128.13 / 1, 31, 129.84 | 0, 0, 71.50 / 0, 25, 131.74 | 3, 28, 132.08 / 3, 35, 128.46 |  | CI f4731c0, CI 31fa483 |
| Kvco of the fit near 1.0 GHz | 2.64 / 2.98 %/V | 2.26 / 2.30 %/V | 3.05 / 3.47 %/V |  | CI f4731c0, CI 31fa483 |
| Lowest and highest coarse frequency, vctrl at vmid | 0.621, 1.346 / 0.644, 1.602 GHz | 0.444, 0.959 (unmet) / 0.484, 1.244 GHz | 0.872, 1.903 / 0.887, 2.199 GHz | ≤ 0.9, ≥ 1.2 GHz | CI f4731c0, CI 31fa483 |
| Widest part of 0.9 to 1.2 GHz that no MIM band reaches, and of the span between band centres not reached by both | 0, 0 / 0, 0 % | 21.4 (unmet), 0 / 0, 0 % | 0, 0 / 0, 0 % | 0 (cover_gap, retry_gap) | CI f4731c0, CI 31fa483 |
| Least overlap of neighbouring mid codes over vmid ± 0.45 V | 124.2 / 116.6 % | 142.9 / 114.2 % | 117.1 / 98.3 % | ≥ 25 % | CI f4731c0, CI 31fa483 |
| Largest fine step (codes 1, 253 and every carry) | 1.717 / 1.693 MHz | 1.289 / 1.769 MHz | 1.607 / 1.655 MHz | ≤ 2.5 MHz | CI f4731c0, CI 31fa483 |
| Ring drift from −40 to 125 °C with its bias block | 5.12 / 2.79 % | 3.86 / 8.41 % | 10.26 / 7.01 % | 9 % (plan) | CI f4731c0, CI 31fa483 |
| Fine reach from mid code over that drift | 1.53 / 3.13 | 1.98 / 1.06 | 0.71 (unmet) / 1.10 | ≥ 1 | CI f4731c0, CI 31fa483 |
| Fastest code of the drawn ring alone, vmid + 0.45 V, 20 µA bias | 1.535 GHz | 1.242 GHz on the nominal extraction, 1.123 GHz (unmet) on the ss extraction | 1.957 GHz | ≥ 1.2 GHz (ring_top) | `signoff run signoff/ring.toml` at commit b7bdfb6 (nominal extraction at every corner); the deck at ss on the ss extraction by `khatune.crossings.simulate` at commit ca7e236 |
| Wiring on the stage nodes s1, s2, s3 of the extraction the corner simulates | 243.4, 106.4, 104.3 fF | 352.3, 155.0, 152.2 fF | 198.2, 87.7, 85.8 fF | | CI f4731c0, extracted |
| Control path time constant, vctrl step, control deck of the model bench | 7.66 ns | 11.46 ns | 5.83 ns | 3 ns (plan) | CI f4731c0, extracted |
| Supply sensitivity, fastest code and code nearest 1.0 GHz, ring current and vctrl held | 87.4, 77.9 %/V | 91.2, 91.2 %/V (no code reaches 1.0 GHz) | 78.9, 63.4 %/V | | CI f4731c0, extracted |
| Acquisition ratio, worst band in use (half the largest mid step + one count + 0.1 %, over vctrl's reach) | 0.731 | 0.773 | 0.550 | ≤ 0.7 (plan) | CI f4731c0, extracted |
| Time step of a 127/128 carry crossing, mean over the ring's cycle, worst band in use | −8.97 (worst phase −24.4) / −13.56 ps (unmet) | −21.42 (worst phase −65.4) / −19.27 ps (unmet) | −6.17 (worst phase −15.7) / −6.35 ps (unmet) | ±1.37 ps (carry_crossing) | CI f4731c0, CI 31fa483 |
| Time step of one dither cell toggled at the reference rate, worst band in use | −0.300 / −0.333 ps | −0.330 / −0.398 ps | −0.251 / −0.319 ps |  | CI f4731c0, CI 31fa483 |
| Model fine step against holds at codes the fit did not use | +3.42 / +3.48 % (unmet) | −7.14 (unmet) / −0.89 % | +10.23 / +2.99 % (unmet) | ±2 % | CI f4731c0, CI 31fa483 |
| Sideband of a one-step fine toggle at 25 MHz against 20 log(Δf/(π f_t)) | 0.002 dB | 0.002 dB | 0.002 dB | ±1 dB | CI f4731c0, model |
| Largest spur over the plan's channels, 2 % pump mismatch added | −39.99 / −40.7 dBc | not reached | −41.10 / −42.1 dBc | ≤ −35 dBc at tt | CI f4731c0, CI 31fa483, model |
| Closed-loop bandwidth and peaking, worst channel | 2.64 MHz, 0.95 dB / 2.78 MHz, 0.84 dB | no code reaches N = 12.0 (unmet) / 2.58 MHz, 0.95 dB | 2.65 MHz, 1.06 dB / 2.65 MHz, 0.96 dB | 1.2 to 5 MHz, ≤ 3 dB | CI f4731c0, CI 31fa483, model with the control pole |
| Cold start to lock flag, worst of the channels, gaps and retries | 89.0 / 89.0 µs | 200 µs, cal_fail above 0.96 GHz (unmet) / 89.0 µs | 89.0 / 89.0 µs | ≤ 100 µs | CI f4731c0, CI 31fa483, model with the RTL |
| Logic cases that miss around the corner's fit | 0 of 32 / 0 of 18 | 28 of 32 (unmet) / 0 of 18 | 0 of 32 / 0 of 18 | 0 (logic_misses) | CI f4731c0, CI 31fa483, model with the RTL |
| Cycle slips and losses of lock, −40 to 125 °C and back, 5 ms each way, both ramp channels |  | not printed, 10 + 1/128 out of reach (unmet); 0, 0 on 9.0 | 0, 0 | 0, 0 (ramp_slips, ramp_lock_losses) | CI f4731c0, model |
| The same ramp in 2 ms each way |  | not printed (unmet); 0, 0 on 9.0 | 0, 0 | 0, 0 (stretch) | CI f4731c0, model |
| Integrated jitter, 10 kHz to 50 MHz at 10 + 1/128 | 22.44 ps |  |  | ≤ 30 ps, stretch 22 ps (stretch unmet) | CI f4731c0, model estimate with the control pole |
| Pump up/dn mismatch at vmid, and worst of vmid − 0.45 V, vmid, vmid + 0.45 V | +0.19 %, +1.95 % | +0.50 %, +2.13 % | −0.23 %, +1.97 % | ±1 % at vmid, ±3 % | CI f4731c0, schematic |
| Spread of the static offset, 30 mismatch samples | 20.1 ps sigma | | | ≤ 50 ps | CI f4731c0, schematic |
| Static phase error with mismatch, worst corner plus 3 sigma | 96.3 ps | | | ≤ 150 ps (goal) | CI f4731c0 |
| Output gate at 1.2 GHz, osc high for 52 %, oen at 50 phases: clk_out edges while oen low, shortest high and low pulse | 0, 0.538, 0.458 periods | 0, 0.527, 0.467 periods | 0, 0.541, 0.456 periods | 0 (gate_shut), ≥ 0.4 periods (gate_pulse_high, gate_pulse_low) | `signoff sim signoff/khatune.toml outbuf` at commit dca5749, schematic |
| Logic bench failures and cases | 0 of 32 |  |  | 0, ≥ 10 | CI f4731c0, model with the RTL |
| Logic flow: route and antenna violations; setup and hold slack at the slow and at the fast library, 5 % derate | 0, 0; +0.194, +0.481 ns; +1.438, +0.107 ns |  |  | 0, 0; ≥ 0 | CI f4731c0, routed logic |
| Power of the routed logic at 100 MHz, and the sum with the loop's power in lock | 3.29 mW with both clock gates shut, 12.72 mW with the loop's 9.43 mW |  |  | ≤ 18 mW (logic_power, power_total_mw) | CI f4731c0 |

Extracted at each corner's capacitance, the drawn ring carries 243, 106 and 104 fF of wiring on its stage nodes at tt, 352, 155 and 152 fF at ss and 198, 88 and 86 fF at ff, against the floorplan's 97, 27 and 31 fF. At ss its fastest code then runs at 0.959 GHz, so range_high and cover_gap miss there, every channel above about 0.96 GHz ends in cal_fail, and the lock time, the logic cases, the bandwidth, the peaking and both temperature ramps at ss carry it. The loop bench still locks 10 + 1/128 at ss, because its own code search reaches the channel with the fine array (fine word 71.78 of 256), which the band search does not use. At ff the drawn ring drifts 10.3 % against a fine reach of 7.3 %. ring_top, which `signoff/ring.toml` runs on signoff's own nominal extraction at every corner, reads 1.242 GHz at ss there and passes, while the same deck on the ss extraction reads 1.123 GHz. The ring's period model (doc/period_model.md), fitted to the schematic and to the extraction at each corner's capacitance, shows that the range needs a fastest-to-slowest ratio near 2.9 at ff against 2.2 today, which even mid steps within the band search's residual give only with about 1.16 times today's control gain; its three sizing tries are in doc/failures.md ("Drawn ring: sizing from the period model"), and none is drawn yet. The ring's control path, which the model and the settling run now carry as a pole, settles with 7.66 ns at tt, 11.46 ns at ss and 5.83 ns at ff on the extraction (CI f4731c0) against 3.21 ns on the schematic and the plan's 3 ns. The carry crossing and the model's fine step also miss, as before. Every row that is unmet stands in `signoff/pending` with its reason and best figure.

### Temperature ramp

The model bench at ss and ff fits the drift of the ring with its bias block at −40, 27 and 125 °C as a curve through the three points, starts in lock at −40 °C, and ramps to 125 °C and back with the tracker and the lock detector as twins held cycle for cycle to the RTL (doc/model.md, "Temperature ramp"). It runs on 10 + 1/128 and on the channel whose coarse code has the least fine reach (9.0 at ss, 10.55 at ff). In CI e306c9d every ramp held lock without a slip, at 5 ms and at 2 ms each way. At ff the fine word of 10.55 came down to 0x0354 at 125 °C, three array codes above its lower limit, so the fine array's reach is nearly all used there, as fine_drift says. With tracking frozen at lock at the corner's temperature, vctrl alone held lock from 125 °C down to 72.0 °C at ss, and from −40 °C up to −17.9 °C at ff.

![temperature ramp at ff](doc/temperature_ramp.png)

### Logic flow

`flow/flow.py` takes `khatune_logic` through the stock OpenROAD flow on sky130hd at 100 MHz and times the routed block with the slow and the fast library, each loaded alone, with a 5 % derate (doc/flow.md). The kit has no cell library at the specification's slow or fast corner, so the nearest (ss 1.60 V 100 °C and ff 1.95 V −40 °C) stand in. Every line into the core (fine, dither, p, codes, resets, hold and the gate) comes straight from a flop, so the fine and dither lines arrive within 0.79 ns of each other at the slow library, most of it the derate on one line, against 5.57 ns before. The band search and the registers run on the kit's clock gate (sky130_fd_sc_hd__dlclkp), and with both gates shut, as in lock, the routed logic takes 3.29 mW against 7.41 mW ungated (`signoff sim signoff/khatune.toml flow` at commit 40f7632, doc/flow.md). The slow setup slack of 0.194 ns is on the APB read path.

### Crossings of the ranges

`make crossings` runs each block's shortest bench, outside CI, at ss devices with 1.71 V and −40 °C, at ff devices with 1.71 V and 125 °C, and with the passives against the devices, and writes doc/crossings.md. The divider's ratioed keepers could not be written at ss and −40 °C, so every keeper is now switched off while its pass writes (doc/failures.md, "Ratioed keepers at ss and -40 C"). What still misses there is listed in `signoff/pending` under `crossings:`: the ring's top at ss and −40 °C, the pump's match at vmid + 0.45 V where the low resistors give it 161 to 164 µA at 1.71 V, and the filter's precharge at ss and −40 °C, which ends 0.4 to 0.6 µs after the sequencer's 5 µs wait. The crossings also give the drawn ring's drift at ff devices with 1.71 V and 125 °C and at tt devices with 1.89 V and −40 °C, which the band search's code can't tell apart, and the model's temperature ramp at ff started hot. At tt, 1.89 V and −40 °C the ring drifts 7.16 % with a fine reach of 1.12 times that, and the ramp started hot holds lock with its fine word at its limit, so both stand in `signoff/pending` too.

### CPU of the sign-off

In CI e306c9d, on the eight-core machine, the khatune sign-off took 2556 s of wall time and 237 CPU-minutes of its whole process tree, the ring's own sign-off 258 s and the tests 53 s, and the whole `.ci/run` about 48 minutes. That is over the plan's 200 CPU-minutes for the whole CI and over 40 minutes of wall time, and on a two-core machine it would not end within 120 minutes. A second whole `.ci/run`, on a clean clone of commit 830befe with the machine otherwise idle, took 41 minutes, with 185 CPU-minutes for the khatune sign-off and about 197 in all. So the first run's excess came mostly from other work sharing the machine. The model bench at tt (1638 s of CPU, with the jitter estimate and the drift round) and the fault pump_mirror_short, which runs that bench again once every other bench has ended (1095 s), make the longest chain. The flow bench alone takes about 20 CPU-minutes, most of it in detailed routing and in the pin access that the router repeats after its antenna repair.

CI ca7e236 ran on a machine where one ngspice run of the ring_top deck at tt took 52 s of CPU with the machine nearly idle, against 17 s recorded for the same deck and netlist earlier (doc/floorplan.md), so each bench there cost two to three times its earlier CPU. With every bench started together the load stood near 14 on eight cores for an hour. The ring bench took 3263, 2229 and 3742 s of CPU at tt, ss and ff, the loop bench 1657, 1603 and 1786 s of wall time, and the model bench at ss 2947 s of CPU and 3160 s of wall time, while the model bench at tt and ff passed the 60-minute time-out (tt had reached its drift round at 3543 s). The flow bench started only after 58 minutes, when a core came free. The whole run would not have ended within the 120-minute limit on that machine, and the plan's 200 CPU-minutes and 30-minute critical path are not met. The control decks that the model, loop and ring benches gained cost about 270 to 310 s of CPU each a corner. The ring bench ran the same deck at the same code as the model bench, which needs it for its fit, so it now leaves the deck to the model bench. Without it the ring bench at tt took 2931 s of CPU and 1486 s of wall time (`signoff sim signoff/khatune.toml ring --corner tt` at commit 3ba3a42, two ngspice runs at once on a machine shared with other work, extracted ring), and printed every other figure, and every code's frequency in its ring.json, exactly as in CI ca7e236. The deck had cost 273, 224 and 320 s of CPU at tt, ss and ff in CI ca7e236, with one core idle while it ran.

CI f4731c0, with the machine otherwise idle, took 83 minutes for the whole `.ci/run`: 105 s of tests, 4371 s of khatune sign-off and 492 s for the drawn ring's own sign-off. The khatune sign-off's whole process tree used 489 CPU-minutes (29,374 s), and the sampled bench runs 488. By bench, in CPU seconds at tt, ss and ff: ring 2785, 1908 and 3274; model 3621, 2831 and 4086; loop 1804, 1757 and 1970; divider 127, 143 and 165; detector 102, 83 and 91. The flow took 2054 s, the logic bench 85 s, the pump's 30 mismatch samples and three corners about 1650 s, and the four faults 720 s together, since each now reruns a short deck (the divider and pump benches and the logic bench) instead of the loop and model benches. The longest benches, the ring at ff (3601 s of wall time) and the model at tt (3500 s), make the critical path, about twice the plan's 30 minutes. The whole run is about 2.4 times the plan's 200 CPU-minutes, so on a two-core machine it would not end within 120 minutes. The ring, model and loop benches each characterise the ring's codes on their own, and that duplication, with the extraction's 464 device lines at a step of about 8 ps, is where the CPU goes.

The lock transient at tt, drawn by `make plots` from a loop bench folder at tt, with its run in its title:

![lock transient at tt](doc/lock_transient_tt.png)

### Planted faults

Each fault is a patch that signoff applies to a copy of the project, whose first lines say that it is a deliberate test bug. The item must fail in that copy.

| Fault | Slip | Caught by |
|---|---|---|
| pump_sink_unit_short | the pump's sink mirror one unit short | pump_match, pump bench |
| pump_mirror_short | a pump mirror narrowed, so up and dn differ by several percent | pump_match_mid, pump bench: 5.04 % at tt against 1 % (`signoff sim signoff/khatune.toml pump --corner tt --samples 0` on a patched copy of commit 7ce1eae, schematic); it was aimed at the spur row through the model's fit, which reran the whole model bench at tt |
| gate_open_on_restart | the output gate left open during a restart | logic_failures, logic bench |
| divider_p1_keeper_strong | the divider's p1 latch nmos keeper wired past its clock switch, so it fights the pass and p1 never reaches the divider | divider_counts, divider bench: 37 of 48 counts wrong at 1.75 GHz at tt (`signoff sim signoff/khatune.toml divider --corner tt` on a patched copy of commit 7ce1eae, schematic); it was aimed at lock_typical, which reran the loop bench at tt |
| ring_dither_cell_off_line | a missing via that cuts dither cell 0 off its code line in `layout/ring.py` | lvs of `signoff/ring.toml` |

In CI f4731c0 the sign-off caught all four of its faults in 269 s, and `signoff run signoff/ring.toml` caught the layout fault by lvs.

One more patch, ring_resistor_head_at_poly_end, is the project's own, since signoff's DRC does not hold the rule it breaks: it draws the upper cut of each resistor segment in `layout/ring.py` flush with the end of its poly, where the nitride poly cut encloses it by 0.095 µm. `tests/test_rules.py`, in `make test`, applies it to a copy of `layout/ring.py`, draws the copy, and asks that `layout/rules.py` report one miss of licon.15 for each resistor segment, 152 in all.

### Jitter

The jitter is a model estimate, not a periodic noise analysis. The ring's impulse sensitivity comes from charge kicks in one transient of the extracted ring, each device's noise from `.noise` at 16 points of the ring's cycle, the other blocks' noise from `.noise` at their lock points, and the modulators' quantisation from their twins, all shaped by the model's linear loop (doc/model.md, "Jitter"). Each device of the extraction is put on its stage, on the shared bias path or on the output by its nets. The model bench at tt on the drawn ring (`signoff sim signoff/khatune.toml model --corner tt`, commit f8db0c8, extracted ring) gives these shares on the channel 10 + 1/128.

| Source | Jitter | Share |
|---|---|---|
| ring | 17.71 ps | 58.1 % |
| bias block's ring current | 11.10 ps | 22.8 % |
| divider MASH | 9.92 ps | 18.2 % |
| fine dither | 2.07 ps | 0.8 % |
| pump | 0.63 ps | < 0.1 % |
| reference buffer | 0.36 ps | < 0.1 % |
| filter | 0.11 ps | < 0.1 % |
| all sources, root sum | 23.24 ps | |

With the ring's control pole in the loop, which also carries the filter's and the bias block's noise on vctrl, the model bench at tt at commit d128b68 gave 23.85 ps in all, the ring 18.29 ps (18.23 ps of it from the shared bias path), the bias block 11.57 ps and the divider MASH 9.79 ps. With the ring current's mirror at four times its gate area and filtered at its gate (doc/failures.md, "Noise of the bias block's ring current"), the same bench at commit 41788fc gives 22.44 ps in all, the ring 18.39 ps, the bias block 7.97 ps and the divider MASH 9.83 ps (`signoff sim signoff/khatune.toml model --corner tt`, extracted ring).

The share is each source's part of the variance. Of the ring's 17.71 ps, its shared bias path (87 devices of the extraction) gives 17.65 ps, and the devices of stages 1, 2 and 3 (239, 69 and 67) give 0.74, 0.96 and 0.64 ps, since their flicker changes sign over the cycle and mostly cancels. The shared part is flicker noise of the nmos diode that sets nbias (13.5 ps) and of its mirror to pbias (10.4 ps), which move all three stages together. Read with every extracted device taken as shared, as before the mapping by nets, the same run gives the 17.70 and 23.24 ps of CI e306c9d, so that figure stands within 0.01 ps. With two units each they gave the ring 30.1 ps and the estimate 33.65 ps (schematic, doc/failures.md, "Flicker of the ring's bias mirror"), and with eight units at the same current density the estimate meets its row but not the stretch row's 22 ps.

![phase noise at tt](doc/phase_noise.png)

## Running it

The project needs the sign-off command `signoff`, which judges every figure against the locked limits of the specification. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`. It also needs ngspice 45 with its `ivlng` co-simulation library, Icarus Verilog 13, Yosys with `read_slang`, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Magic and Netgen for the ring's extraction, a Python with the KLayout module (`$PYTHON_EXE`), and the sky130A PDK under `$PDK_ROOT`. The Python packages (numpy, scipy, numba, matplotlib, cocotb 2 and pytest) are installed by `make setup`.

Two commands cover normal use. The first sets up the Python packages and runs the main job, the loop at the typical corner in the two runs that sign-off uses, keeping its run folder in `build/run/loop-tt`:

    make loop

The second passes the tests (the measurement functions, the raw-file reader, the modulator and control RTL, the model and the ring bench's functions):

    make test

`.ci/run` installs what it uses, runs `make test` and then `signoff run signoff/khatune.toml` whole, and fails on SIGNOFF FAIL or ERROR. It prints the wall time of each, the CPU time of the sign-off's whole process tree, the wall and CPU time of every bench run and their total, and `signoff/pending`. A bench run's wall time spans the files of its run folder, and its CPU time is sampled from `/proc` every half second over every process that works in that folder (its ngspice, Icarus and Python children included), so a process that lives less than that is missed. The ring and model benches start several ngspice runs of their own and take a quarter and a half of the machine's cores each (`KHATUNE_RING_JOBS`, `KHATUNE_MODEL_JOBS`).

Other targets: `make loop-full CORNER=tt` runs the whole loop on transistors (about 40 minutes of one core), `make ring`, `make model` and `make logic` run those benches outside sign-off, `make ring-check CORNER=tt` compares the ring bench with its full characterisation (`doc/ring_bench.md`), `make model-params CORNER=tt` refits a corner's committed parameters (the logic bench uses the typical ones; `MODEL_REUSE=1 MODEL_FOLDER=...` fits again from a model bench's folder), and `make bench-NAME CORNER=tt` runs a block's sizing deck. `make flow` runs the logic's OpenROAD flow into build/flow, `make crossings` runs the blocks at the crossings of the ranges and writes doc/crossings.md, `make ramp-plot MODEL_RUN=...` draws the temperature ramp from a model bench's folder at ff, and `make noise-sources NOISE_RUN=...` stores the typical jitter estimate's noise sources for the packaged model.

The model is also a Python package with a command for the chip team. `pip install .` in a clone installs `khatune-model`, which prints the lock time, bandwidth, peaking, largest spur and jitter of a channel from the committed parameters of a corner (`khatune-model --ratio 10.0078125 --corner tt`), or runs the temperature ramp (`--ramp 5e-3`). The register map and the start-up sequence ship with it as data (`khatune/data/`), held to the RTL by the tests. doc/model.md ("Package and command") describes it. `make loop` prints a line as each step of the loop bench starts and ends, with its CPU time.

## Blocks

Each block is one hand-written SPICE subcircuit in `circuits/`. `circuits/core.spice` wires them into the IP as `khatune_core`, split into `khatune_control` (bias, detector, pump, filter and window comparator) and `khatune_oscillator` (ring, divider and output buffer), which the loop bench's settling run keeps apart. The ring's wire loads come from the floorplan in `doc/floorplan.md`.

| Block | Ports | Signed benches | Sizing decks |
|---|---|---|---|
| bias | vdd vss en → icp_ref iring icomp vmid vwin_lo vwin_hi | | bias_grid, bias_startup |
| ring | vdd vss vctrl iring mim[1:0] mid[5:0] fine[7:0] dith[2:0] → osc | ring, model | ring_reach, ring_bias_reach, ring_bias_drift, ring_settle, ring_current_sweep |
| divider | vdd vss clk p[2:0] rst → div | divider (the deck divider_count) | divider_fmax |
| pfd | vdd vss ref div rst → up upb dn dnb wide | pfd_wide | pfd_gain |
| cp | vdd vss up upb dn dnb icp_ref en → out | pump | cp_match, cp_lock |
| lpf | vss in hold vmid → vctrl vc1 | | lpf_ac, lpf_hold |
| wincomp | vdd vss vc1 vwin_lo vwin_hi icomp → hi lo | | wincomp_ramp, wincomp_step |
| outbuf | vdd vss osc en → clk_out | outbuf (the deck outbuf_gate) | outbuf_enable |

### Pins of khatune_core

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V ±5% |
| ref | in | 100 MHz reference |
| rst_div, rst_pfd | in | divider and detector resets from the logic |
| hold | in | filter hold switches, vctrl and C1 to vmid |
| en | in | bias enable |
| oen | in | output gate, switched in the ring's low phase |
| mim[1:0], mid[5:0] | in | coarse code |
| fine[7:0] | in | binary fine array, the fine word's code − 1 |
| dith[2:0] | in | three one-LSB dither cells, thermometer coded, the fine modulator's output + 1 |
| p[2:0] | in | divider modulus code, divides by 8 + p |
| clk_out | out | 0.9 to 1.2 GHz output, drives 100 fF and a `sky130_fd_sc_hd__clkbuf_16` |
| div | out | divider output, to the logic's edge counter |
| wide | out | detector's flag for an up or dn pulse over about 3 ns, held until a reference rising edge has sampled it |
| hi, lo | out | window comparator on vc1, vmid ± 60 mV |

## Control logic

The logic in `rtl/` is synthesisable SystemVerilog on the reference clock (`khatune_logic`), with the divider's edge counter in the divider domain and two-flop synchronisers on wide, hi and lo. It holds the start-up sequencer, the band search, the lock detector, the APB3 registers, the fine-word tracker and the two MASH 1-1 modulators. `rtl/README.md` gives its ports, the register map and the start-up sequence in full.

After software writes the ratio and mode and sets ctrl.enable, the sequencer shuts the output gate, enables the bias and waits 5 µs with the filter held at vmid, decides the MIM band with two counts of M/8 against the midpoints between band centres, checks the reach of the mid end code nearest the target, sets the mid code by successive approximation with counts of M = 512, closes the loop on a reference edge with the divider and its modulator restarted (the detector leaves reset just after that edge, so its first comparison is the divider's first edge), settles for 4 µs and then waits for 512 cycles without wide. The gate opens at lock. A failed acquire retries once on the neighbouring MIM band from the mid search, and a second failure sets cal_fail with the gate shut. A cold start reaches the lock flag about 48 µs after reset in the model. Only a ratio change or a change between integer and fractional mode restarts the sequence, and every restart shuts the gate before the coarse code moves. Freezing and releasing the tracker act at the next reference edge without a restart.

With tracking frozen the control voltage alone holds the ring. In the model bench of CI e306c9d, frozen at lock at the corner's own temperature, lock held from 125 °C down to 72.0 °C at ss and from −40 °C up to −17.9 °C at ff, so a frozen loop must be released before the die moves by about 20 °C.

| Offset | Register | Contents |
|---|---|---|
| 0x00 | ctrl | enable, restart |
| 0x04 | ratio | integer part [19:16] and 16-bit fraction; a ratio outside 9.0 to 12.0 is refused with pslverr and the old value kept |
| 0x08 | mode | fractional, tracking frozen |
| 0x0c | fine | park word loaded at each restart, fine word in use |
| 0x10 | cal | band-centre gaps and log2 M, taken at the start of each search; tracker interval, which acts at once |
| 0x14 | status | locked, loss (sticky), cal_fail, busy, hi, lo, limit, retried, coarse code, wide count, sequencer state |

## The loop bench

`benches/loop.py` is the command bench `loop` of `signoff/khatune.toml`. The whole loop on transistors takes over half an hour of one core a corner, so sign-off runs it in the specification's two-run form, on the channel N = 10 + 512/65536 (1.000781 GHz). Each step prints a line to stderr when it starts and when it ends, with its CPU time, and the run ends with its figures on stdout.

1. Code search and fit, in one ngspice process: the oscillator side (bias, ring, divider, output buffer and its load) with vctrl driven at vmid. The search is one transient that stops for each trial, changes the code lines and runs on, so the ring starts once (20 ns) and each later trial waits only 2 ns after its codes change, or 30 ns after vctrl changes. A trial counts one or two whole divider periods (10 or 20 ring cycles), in a window sized from the slowest frequency that its code can have. The MIM band is the one whose centre at mid 32 is nearest the target, the mid code is found by successive approximation, and the fine word by interpolation between array codes four apart around an estimate from codes 96 and 160. The same run then measures the ring with three dither cells on and at vmid ± 0.2 V, which gives the fit of frequency against vctrl, array code and dither cells around the channel. The model's blocks deck (pump, detector, filter and bias levels, see `doc/model.md`) runs beside it in its own ngspice process. The model's control deck then steps vctrl by 100 mV up and down at the code found and gives the time constant of the ring's control path (`doc/model.md`, Control path).
2. Settling run: bias, detector, pump, filter and window comparator on transistors, the ring and divider as one phase integrator fitted in step 1 that reads vctrl through a first-order lag of the control path's time constant, and both modulators from the RTL through `d_cosim`. The divider's edges are events of a `d_osc` on the integrator's rate, driven through a `dac_bridge` into a kit buffer, and the modulus is latched at each of them. The step is free up to 200 ps between edges with `trtol=1`, which stays within 8 ps of a 20 ps step over the first microsecond at tt, ss and ff. The loop closes with a 1 ns start error and runs 5 µs. It gives the lock decision and the static phase error, both over the last two fraction patterns (2 × 128 reference cycles), because the divider's phase error is a sawtooth of about ±1 ring period over each pattern.
3. Model step: the edge-by-edge model of the band in use, with the blocks deck's pump, detector and filter, the ring fitted in step 1 behind its control pole and the divider delay of the settling run's behavioural divider. It starts from the settling run's first phase error and filter voltages and takes the settling run's moduli and dither cells, cycle for cycle. `step_agreement_pct` is the largest difference of the two phase-error trajectories over the first 2 µs, relative to the settling run's own first phase error (`step_start_ps`, about 950 ps).
4. Transistor run: the whole core on transistors, from the settling run's codes and filter voltages and with both modulators loaded with the settling run's state at a point where the next ten cycles ask for two moduli at least. An open-loop latency run places the reference, and the ten cycles are run twice, with the first compared edges 150 ps apart in either direction. Each divider period must hold exactly the modulus that p asked for (counted in ring edges), the sequence must equal the settling run's, and the filter must take more charge in the run where the divider lags. It gives the power.

`locked` is 1 only when the settling run locks and both transistor runs count right with a correction of the right sign. The bench took 461, 424 and 519 s of CPU at tt, ss and ff at commit 8a0f790 (each run beside three whole-loop runs on an eight-core machine), against 724 s at tt before the settling run's step and the search were changed (commit e2cf324). In the CI run of commit 31fa483, on the resized ring, it took 420, 409 and 536 s.

| Step | tt | ss | ff |
|---|---|---|---|
| Code search | 87 s | 82 s | 106 s |
| Blocks deck | 68 s | 66 s | 80 s |
| Settling run | 155 s | 155 s | 190 s |
| Model step | 4 s | 0.3 s | 0.3 s |
| Latency run | 25 s | 22 s | 32 s |
| Transistor runs, lagging and leading | 63 + 63 s | 51 + 51 s | 58 + 56 s |

The whole loop on transistors stays as `make loop-full`: the same core from a 1 ns start error for 5 µs with the filter held at vmid until close, whose decks keep only the vectors that the bench reads (about 520 MB a run). On the resized ring (commit 5babd39, 2026-12-22, the three corners side by side) it locked at tt, ss and ff with static phase errors of −17.4, −35.6 and −7.7 ps and 8.39, 6.40 and 11.49 mW, and agreed with the model on the phase step within 11.1, 10.4 and 12.8 % of its own start error (about 999 ps), in 2221, 2149 and 2417 s of CPU, of which the whole-loop deck took 2092, 2013 and 2272 s. On the ring before its re-sizing (commit 44db634) it had locked at all three corners with −18.0, −36.7 and −8.0 ps, 6.85, 5.26 and 9.30 mW and agreements of 10.8, 8.6 and 11.1 %, in 2574, 2459 and 2833 s of CPU. It makes the same phase-step comparison against the whole loop, with the transistor divider's delay and the moduli and dither cells read from the logic lines, and prints it as `step_agreement_pct` with `step_transistor_*`. The reference is a 100 ps-edged pulse through 50 Ω into a kit buffer, clk_out drives 100 fF and a `sky130_fd_sc_hd__clkbuf_16` input, and every deck fails unless vmid sits at vdd/2 at its operating point.

| Figure | Run | Meaning |
|---|---|---|
| locked | both | as above |
| static_phase_error_ps | settling | mean of t_div − t_ref over the last two fraction patterns (positive: the divider lags) |
| settle_change_ps | settling | change of the mean phase error between those two patterns, at most 50 ps for lock |
| transistor_moduli | transistor | p over the ten cycles |
| charge_difference_fc | transistor | filter charge of the lagging run less that of the leading run, from the filter's node voltages and nominal capacitors |
| power_mw | transistor | mean power of the IP's supply over the ten cycles, the logic's drivers included and the clock load's supply excluded |
| step_agreement_pct | settling and model | largest difference of the model's phase error from the settling run's over the first 2 µs after the first compared edge, relative to that run's own first phase error (step_start_ps) |
| step_start_ps | settling | first phase error of the step, which the model starts from |
| step_settling_Tus_ps, step_model_Tus_ps | settling and model | the two phase errors at T = 0.5, 1 and 2 µs after the first compared edge |
| model_divider_delay_ps | settling | the behavioural divider's delay from its phase to the div edge, as the model takes it |
| control_tau_ns, control_tau_up_ns, control_tau_down_ns | control deck | time constant of the ring's frequency against vctrl at the code found, the mean of a step up and down and each step's, which the behavioural ring and the model carry |
| *_cpu_s, wall_s | | CPU time of each ngspice run and of the model step, and the bench's wall time |

## Documents

- `doc/design_review.rst`: the faults found in the plan, and the test or run that covers each.
- `doc/failures.md`: design failures met, with their causes and fixes.
- `doc/floorplan.md`: the ring's floorplan and the wire load of each net.
- `doc/ring_bench.md`: how the ring bench measures its rows, and its check against the full characterisation.
- `doc/datasheet.md`: the datasheet, with pins, registers, the start-up sequence and every row of the specification.
- `doc/model.md`: the edge-by-edge model, its fit, its figures, the temperature ramp and the packaged command.
- `doc/flow.md`: the logic's OpenROAD flow, its constraints and its corners.
- `doc/crossings.md`: the blocks at the crossings of the ranges, generated by `make crossings`.
- `doc/temperature_ramp.png`: the 5 ms ramp at ff, drawn by `make ramp-plot`.
- `doc/lock_transient_tt.png`: the lock transient at tt, drawn by `make plots LOOP_RUN=... RUN_NAME=...` (`khatune/plot.py`) from the settling run of the loop run named in its title.
