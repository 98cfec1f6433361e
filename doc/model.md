# Edge-by-edge model

The model (`khatune/model/`) is the analog side of the loop advanced one reference period at a time: the ring and its banks, the divider, the phase detector, the charge pump, the third-order filter with its hold switches, and the window comparator. Within a period it steps from event to event (reference edge, divider edge, end of a pump pulse, wide timer, falling reference edge) and integrates the filter exactly between them, so the pump current, vctrl and the ring phase stay consistent to well under a picosecond. The loop kernel is compiled with numba. The logic is never restated in the model. The logic bench drives it from the RTL, and the two modulators have Python twins (`khatune.model.mash`) that a test holds equal to the RTL in Icarus, cycle for cycle.

## Blocks

| Block | Model |
|---|---|
| ring | linear period P = base(mim) + bank weights of the set mid and fine bits + one cell weight for each dither cell on, of which L is the array's and the cells' part and M the mid bits'; the code's frequency is 1/(P + c·(P − P_centre)² + k·(L − L_centre)² + h·(L − L_centre)³ + g·(L − L_centre)·(M − M_centre)), the centre being mid 32, array code 128 and one cell; vctrl scales that frequency by (1 + k1·dv + k2·dv²), with dv = vctrl − vmid held to ±0.45 V |
| control path | the ring's frequency follows vctrl through one first-order pole of time constant control_tau_s, measured by the fit (see Control path) |
| fine time steps | each switched fine unit moves the ring's edges by carry_step/255, each dither cell toggle by dither_toggle_step, both measured by the fit at its corner |
| divider | end of count after 8 + p ring rising edges, p latched at its own end of count; edge after the measured delay; first edge on the sixth ring edge after reset |
| detector | up from the reference edge, dn from the divider edge, both ended by the measured reset overlap after the later one; wide set when a pulse outlasts the measured threshold, sampled and cleared by the reference edge that ends the cycle |
| pump | measured up and dn currents against the filter input voltage, zero at the rail that each cannot source beyond |
| filter | R1, C1, C2, R3, C3 fitted to the AC response of the filter subcircuit; hold connects C1 and vctrl to vmid through estimated resistances |
| window comparator | vc1 against the bias ladder's vwin_hi and vwin_lo with 10.4 mV hysteresis |
| temperature | the ring's frequency times its band's drift curve, a quadratic through the ring held at −40, 27 and 125 °C; every other block stays at the corner's temperature |

## Interface

`Analog(params, temp_c=None)` holds the state, at the fit's temperature by default. `load_params(path)` reads a parameter file written by the fit.

`Analog.cycle(mim, mid, fine, dith, p, hold=False, pfd_enable=True, divider_reset=False)` advances one reference period, from one reference rising edge to the next. Note that p takes effect at the falling reference edge in the middle of the call, where the modulus register changes, and the divider latches it at its own end of count. Every other input acts from the start of the call.

| Input | Range | Meaning |
|---|---|---|
| mim, mid | 0 to 3, 0 to 63 | coarse code |
| fine | 0 to 255 | binary array code (fine word code − 1) |
| dith | 0 to 3 | dither cells on |
| p | 0 to 7 | divider modulus code, divides by 8 + p |
| hold | bool | C1 and vctrl held to vmid |
| pfd_enable | bool | False holds the detector in reset |
| divider_reset | bool | True holds the divider in reset |

| Output | Meaning |
|---|---|
| divider_edges | rising-edge times after this cycle's reference edge, each in [0, 10 ns) |
| wide | the detector's wide flag as the reference edge that ends the cycle samples it |
| hi, lo | window comparator outputs at the end of the cycle |
| vctrl, vc1 | filter voltages at the end of the cycle |
| frequency_hz | ring frequency at the end of the cycle |
| phase_error_s | divider edge within half a period of this cycle's reference edge, minus that edge (nan when none); positive when the divider lags |

`Analog.temp_c` may be changed between calls, and `Analog.run(codes, temps)` takes one temperature a cycle. The ring's frequency is multiplied by its band's drift curve, 1 + a·ΔT + b·ΔT², ΔT being the temperature less the fit's. A band without a curve runs at the fit temperature alone, and `Analog.run` raises an error otherwise.

`figures.phase_step_response(params, ratio, moduli, start_error_s, codes=None, vctrl=None, vc1=None, temp_c=None)` returns the phase error in seconds of each reference cycle. The run starts with the first divider edge start_error_s after a reference edge (within half a period either way), uses the divider moduli given for each reference cycle (8 to 15) and dithers the fine word with the fine modulator's twin. By default the codes are the channel's (`figures.channel_codes`), with vctrl and vc1 at vmid.

`figures.sequence_run(params, codes, moduli, fine, dith, start_error_s, vctrl=None, vc1=None, vin=None, temp_c=None)` is the same run driven by a recorded run's modulators. moduli, fine (array code) and dith (cells on) give one value for each reference cycle, starting with the cycle before the first compared reference edge, whose p the divider takes at the end of count that makes the first compared edge. It returns the outputs of the cycles from that edge on, one row each (`kernel.OUT_*`).

## Fit

`python3 -m khatune.model.fit --corner tt --folder DIR --out khatune/model/params_tt.json` runs the block decks at the corner and writes the parameter file. The ring decks hold the ring with its own bias block, loaded by the whole divider (dividing by 10, so its first cell divides by two) and the output buffer with its load, with vctrl through the filter's 5 kΩ output branch and every code line through a kit buffer. Each ring deck is one ngspice process whose control section sets the code lines with `alter` and runs one short transient for each code from its own operating point, started by holding one stage node low at that point. The period of a hold is the mean over whole pairs of periods after the first two edges, so every hold of one kind is taken over the same edges and the ring's start cancels in the differences between codes. Decks run side by side, at most KHATUNE_MODEL_JOBS or one a core at once.

The fit runs three rounds of decks.

| Round | Decks | Gives |
|---|---|---|
| 1 | each band at mid 32, array code 128 and one cell, held 42, 56, 70 and 86 ns from its operating point on bands 0 to 3 (four divider counts and more at ss); the pump, detector and filter deck | the period that sets each band's time steps, and the ratio of the settled period to the period over the holds' edges |
| 2 | each band's holds | base, mid and fine weights, cell weight, curvature, vctrl gain |
| 3 | on the fastest and slowest bands in use, at the mid code that puts array code 127 nearest 10 + 1/128 (1.000781 GHz); the control deck at the code that the band search takes for 1.0 GHz | array and cell steps at codes the fit did not use, the code 1 step again on a shifted grid, the time steps at a carry and a cell switch, the divider's delay; the control path's time constant |
| 4 | every band at −40, 27 and 125 °C, then the ramp's codes at −40 °C where they differ, up to three decks (see Temperature ramp) | each band's drift curve |

The bands in use are those that the band search takes for some channel from 9.0 to 12.0 in the first fit: the band whose centre lies nearest the target in ratio, moved one band when the target lies beyond the nearer end of that band's mid codes. At tt they are bands 1 and 2, checked at mid 41 and mid 0.

The holds of one band are these, each against the centre hold of its own kind (mid 32, array code 128, one cell, vctrl at vmid).

| Kind | Codes | Counted over | Time step |
|---|---|---|---|
| precise | array codes 129, 130, 132, 136, 144, 160, 63, 64 and 127, two cells at code 128 | 2 periods | period / 160 |
| coarse | mid codes 33, 34, 36, 40, 48, 31, 0 and 63, array codes 0 and 255, array code 0 at mid 0 and 255 at mid 63, vctrl at vmid ± 0.45 V | 2 periods | period / 40 |

Fine bits 0 to 5 are the steps from code 128 to 128 + 2^k, bit 6 comes from the 63/64 carry and bit 7 from the 127/128 carry, so the weights carry the array's own steps at its two largest carries. The mid weights come from mid 32 in the same way. The fine weights and the cell sum to the 127/128 step, so they are held with four times the time points of the rest. At period / 80 the edges of two codes still scatter by about 20 fs against each other, some 3% of one array step, because the edge falls between time points at another phase in each code. At period / 160 they agree within about 2 fs, which is why the precise holds take the finer step over fewer periods. The array and the cells load one stage, and their step shrinks as that load grows: at tt on band 1 one code moves the period by 0.68 ps at code 1 and 0.56 ps at code 253. A linear array model then misses the step at the 63/64 carry by its whole size, so the array has its own curvature k and cubic term h, and its step also shrinks as the mid load falls, which the coupling g carries. Without h the step at both ends of the array comes out 1 to 3% below the measured one, because the step does not fall linearly with the code. The curvature c is fitted to mid 0 and mid 63, k and h exactly to array codes 0 and 255, and g to array codes 0 and 255 at mid 0 and mid 63, each against the linear sum of their weights, and every weight is taken from its change on that law, three times over. Note that the fit's carries are taken at mid 32, while round 3 checks them at the mid code in use, so that check tests how well the law carries the array to other codes and bands rather than the holds themselves. The vctrl gain is applied on the frequency, and k1 and k2 are the quadratic through both ends of the range and vmid. Every period is then multiplied by the band's ratio from round 1 (about 1.006 at tt), since the ring runs about 0.6% faster over the holds' edges than after its bias has settled with the ring running. The settled period is the mean over the long hold's last divider count (ten periods, since the divider's later cells load the ring in a pattern that shows at ff), and the count before it must agree within 1500 ppm. At tt band 3 they still differ by about 1000 ppm, so its settled period may be some 0.05% short.

The ring's time step at a switch is measured in one transient a band in round 3, with the divider reset for the first 4 ns. From 20 ns on, the array crosses its 127/128 carry 16 times, and then the second dither cell toggles 8 times at array code 127. Each switch comes a whole number of ring periods (about 6 ns) and seven sixteenths (three eighths for the cell) of a period after the last, so the switches of each kind meet the ring at phases spread evenly over its cycle, each way at every other phase, in an order that does not follow the ring's slow drift. That spread matters, since one crossing moves the ring by anything from about −25 to +3 ps depending on where in its cycle the lines switch. A switch disturbs the ring for about one period. The edges from 12 ns on are fitted at once, from 1.5 ns after each switch to the next, with an offset for each slot, a period for each state, a term that alternates each cycle (the divider's first cell loads alternate cycles differently) and a slow drift of the period. The step at a switch is the difference of the neighbouring slots' lines there, in time, and a step above zero slows the ring. Each figure is the mean over the ring's cycle, taken as the trapezoid through the switches' steps around the circle of their phases (each measured from the ring's last rising edge), so that switches that bunch in phase do not weigh more, and the model takes the worst of the bands checked, with its sign.

### Control path

vctrl reaches the starve currents through the follower pair, which adds its current to nbias, and through the nmos mirror on to pbias. Both bias nodes carry the gates of every starve device, so the ring's frequency follows vctrl a few nanoseconds late. The model carries that as one first-order pole between vctrl and the ring's frequency, and its time constant is the ring's frequency against vctrl, not the time constant of nbias or pbias alone: the loop sees the frequency, and both nodes move it, each with its own time constant.

The control deck holds the ring as the other ring decks do, at the mid code that puts array code 127 nearest 1.0 GHz on the band that the band search takes there, with one cell on and the divider held in reset, so that its load does not move the period from cycle to cycle. vctrl's source steps from vdd/2 − 50 mV to vdd/2 + 50 mV at 40 ns and back at 130 ns, each with a 100 ps edge, through the filter's 5 kΩ output branch and its 0.6 pF, and the run ends at 220 ns at period / 50, so that each step is followed for five time constants of up to 18 ns. Each period's frequency, from the refined rising edges of osc, is fitted to the mean over that period of a first-order lag of vctrl as simulated at the ring's port, plus an offset and a slope that take what is left of the ring's start (`ringmeasure.control_tau`). Each step is fitted from 10 ns before it to the next step or the end of the run, and control_tau_s is the mean of the two. Because the lag acts on vctrl at the port, the 5 kΩ branch's own 3 ns, which the filter model already holds as R3 and C3, is not counted. The fit fails when a record ends within five time constants of its step, when vctrl does not step, or when the ring's frequency moves by less than five times the fit's rms residual. The deck costs about 250 s of CPU on the drawn ring.

In the kernel the lagged vctrl is a fourth state of the filter's linear system and is integrated exactly with the other three, so the ring's phase takes the lag's integral and its frequency the lagged voltage. The linear loop takes the ring gain as Kvco/(1 + sτ), and the jitter estimate takes the noise on vctrl through the same pole. A parameter file gives the time constant as `ring.control_tau_s`, with the run that measured it in `ring.control_source`; zero means no pole. A control pole within about 1 ppm of a filter pole is refused, since the state matrix then has no full set of eigenvectors.

`python3 -m khatune.model.fit --corner C --control --out FILE [--ring NETLIST]` measures the control path alone at the code that the file's own ring puts nearest 1.0 GHz and writes the time constant into the file, with the ring named by NETLIST (an extraction) in place of the schematic.

The committed parameter files carry the time constant measured this way on the drawn ring, from its merged extraction at nominal capacitance at every corner (`python3 -m khatune.model.fit --corner C --control --ring build/extracted/ring_merged.spice --folder build/run/control-C` at commit ca908e8, each about 240 to 270 s of CPU). The schematic ring at the tt code gives less than half of the drawn ring's.

| Corner | Ring | Code | Frequency (GHz) | Up (ns) | Down (ns) | control_tau_s (ns) | Gain (MHz/V) |
|---|---|---|---|---|---|---|---|
| tt | extracted | band 0 mid 44 | 1.0001 | 7.73 | 7.57 | 7.65 | 28.1 |
| ss | extracted | band 0 mid 7 | 0.9988 | 10.08 | 10.16 | 10.12 | 25.2 |
| ff | extracted | band 3 mid 23 | 0.9952 | 5.75 | 5.77 | 5.76 | 31.7 |
| tt | schematic | band 0 mid 44 | 1.2068 | 2.96 | 3.46 | 3.21 | 35.9 |

On the committed parameters the pole moves the linear loop's worst bandwidth and largest peaking (over 9.0, 10.0, 10.5 and 12.0) from 2.41 MHz and 0.84 dB to 2.62 MHz and 0.95 dB at tt, and from 2.23 MHz and 1.04 dB to 2.64 MHz and 1.10 dB at ff. At ss, where no code reaches 12.0, the three other channels go from 2.57 MHz and 0.95 dB to 2.70 MHz and 1.56 dB. These come from `figures.loop_corners` on the committed files with the time constant set to zero and to its value, not from a model bench run.

The model bench at tt with the pole (`KHATUNE_MODEL_JOBS=1 nice -n 5 signoff sim signoff/khatune.toml model --corner tt` at commit 1851e2b, run folder build/signoff/khatune.sim.model/spec/model/tt, the drawn ring from its extraction) measured 7.65 ns at band 0 mid 44 (7.73 ns up, 7.57 ns down, 28.1 MHz/V), the same as the lone run above. With one deck at a time on a loaded machine it reached its 60-minute limit in the logic bench, after the whole fit (3528 s of wall time to the end of the drift round), so it printed no figures. The figures below are the bench's own functions (`figures.loop_corners`, `figures.worst_spur`, `figures.fine_sideband`) on that run's parameter file, with the time constant as fitted and set to zero. Without the pole they equal the whole CI run of commit e306c9d at tt. Lock time, logic misses and jitter were not computed.

| Figure | With the pole | Without |
|---|---|---|
| bandwidth_mhz | 2.624 (N = 10.0) | 2.407 (N = 12.0) |
| peaking_db | 0.952 (N = 10.0) | 0.842 (N = 12.0) |
| spur_dbc | −37.44 (N = 12.0, 1.764 MHz, +2 % mismatch) | −38.06 |
| sideband_error_db | 0.002 | |

The loop bench at tt (`nice -n 5 signoff sim signoff/khatune.toml loop --corner tt` at commit 1851e2b, drawn ring from its extraction, the other blocks from their schematics) measured 7.64 ns at its own code (band 0 mid 44), locked (static phase error −16.17 ps, no cycle slip) and gave a step agreement of 9.63 % from a start error of 950.2 ps: 509.5, −850.4 and 439.4 ps in the settling run at 0.5, 1 and 2 µs against 536.8, −817.7 and 454.9 ps in the model. The control deck cost 256 s of CPU of the bench's 1648 s. The whole CI run of commit e306c9d, without the pole, gave −16.1 ps and 8.84 %.

The blocks deck holds the pump against the bias block for DC sweeps of up and dn, an AC run of the filter alone, and a transient of the detector with its pump as load.

`--reuse` fits again from the runs already in the folder, without ngspice, and names that folder in the file's generator. `make model-params CORNER=ss` writes khatune/model/params_ss.json, and with MODEL_REUSE=1 it fits again from the runs in MODEL_FOLDER.

The loop bench fits the band in use alone. `fit.blocks_fit(folder, log, vdd)` reads the pump, detector, filter and bias levels from a run of the blocks deck, and `fit.band_params` adds the ring of the loop bench's code search (frequency, its slope and curvature against vctrl, and the steps of one array code and one cell around the channel's codes), a divider delay, the time steps that the caller gives (none when it gives none) and the control path's time constant. The loop bench runs the control deck itself at the code that its search found and gives the time constant to the model of its phase-step comparison and to the settling run's behavioural ring, which reads vctrl through a 1 kΩ resistor and a capacitor of τ / 1 kΩ behind a voltage buffer. Such a file names its band under `ring.bands`, and every other band's ring rows are null, so the check refuses values there and the model gives no frequency on them. The base period holds the mid code in use, and the mid weights are zero. A file without `ring.bands` must hold all four bands.

Inputs that the fit does not measure are written in the file with their source: the hold resistances and the comparator hysteresis.

## Figures

`benches/model.py` is the command bench `model`. It fits the model at its corner and prints:

| Figure | Meaning |
|---|---|
| fine_step_error_pct | the model's frequency step against the one measured in round 3, at array codes 1, 32, 64, 128 and 253 (the step from the code below) and for one cell, on the fastest and slowest bands in use; the worst case, with its sign |
| fine_step_repeat_pct | the code 1 step held again in round 3 on a time step 0.07% finer, against the first, worst band checked; the checks' own scatter |
| carry_error_ps | time step of one 127/128 crossing, worst band checked, with its sign; per band beside it |
| carry_worst_phase_ps | the largest single crossing of the 16 spread over the ring's cycle, worst band, with its sign; each crossing beside it by band and phase (carry_step_ps_bandB_crossingK_phaseP), and the spread of the crossings and of the dither cell's toggles (carry_spread_ps_bandB, dither_spread_ps_bandB) |
| control_tau_ns | the control path's time constant, the mean of the up and down steps (control_tau_up_ns, control_tau_down_ns beside it), with the code held, its frequency and the ring gain that the steps give (control_kvco_mhz_per_v) |
| dither_step_ps | time step of one dither cell toggle, worst band checked, with its sign |
| sideband_error_db | sideband of the array code toggled by one step at 25 MHz, open loop, against 20·log(Δf/(π·f_t)) with the model's own step |
| spur_dbc | largest line in the ring's phase spectrum over the channels 9.0, 10 + 1/256, 10 + 1/128, 10.02, 10.5 and 12.0, with the pump's dn current moved by ±2% of the mean, from 200 kHz to 800 MHz; 16384 reference cycles after 1500 of settling |
| bandwidth_mhz, peaking_db | closed-loop −3 dB bandwidth and peaking of the linear loop (pump current at vmid, filter, ring gain at the channel's codes behind the control pole, half a reference period of delay) over 9.0, 10.0, 10.5 and 12.0, the channel furthest from the middle of the limits for bandwidth and the largest peaking |
| lock_time_us | worst time from reset to the lock flag in the logic bench's cold starts around the model with this corner's parameters: the channels 9.0, 10 + 1/128, 10.5, 11.99 and 12.0, a target in each gap between MIM band centres, and a start whose first acquire is forced to fail; a start with no lock flag counts as the bench's 200 µs limit |
| logic_misses | cases of the logic bench, every one of them run around the model with this corner's parameters, that miss; their names go to stderr |
| jitter_ps | at tt alone: integrated jitter from 10 kHz to 50 MHz on the channel 10 + 1/128, root sum of the sources below; an estimate, as its line on stderr says |
| jitter_ring_ps, jitter_pump_ps, jitter_filter_ps, jitter_bias_ps, jitter_reference_ps, jitter_mash_ps, jitter_dither_ps | each source's share, at the output after the loop |
| jitter_kick_linearity, jitter_held_kvco_ratio | the checks of the ring's sensitivity described under Jitter |
| jitter_cpu_s | CPU of the jitter decks and their reading |
| ring_drift_pct_bandB_midM_Tc | the ring's frequency at T against the fit temperature, each code held in the drift round |
| ring_drift_linear_ppm_per_c_bandB, ring_drift_quadratic_ppm_per_c2_bandB | each band's curve, a and b |
| ramp_slips, ramp_lock_losses | at ss and ff: cycle slips and losses of lock over the 5 ms ramp, worst of the two channels; not printed when a channel is not locked before its ramp. Per channel beside them (suffix nRATIO), with the code, fine reach, the word's lowest and highest value and whether it reached a limit |
| ramp_fast_slips, ramp_fast_lock_losses | the same over the 2 ms ramp |
| frozen_span_low_c, frozen_span_high_c | at ss and ff: the temperatures at which lock is lost with tracking frozen at lock at the fit temperature (frozen_at_c), ramping down and up, narrowest of the two channels; the end of the range where lock holds to it (frozen_span_low_held and frozen_span_high_held per channel) |
| ramp_cpu_s | CPU of the ramps and frozen runs |

Where no code of the ring reaches a channel of a figure's set at vmid, that figure is not printed, so its row fails at that corner. The per-channel bandwidths that can be computed are still printed, with channels_out_of_reach giving the count.

A spur is a local maximum 6 dB over the median of 64 bins either side. When no bin qualifies, the largest bin is printed and spur_is_line is 0.

## Temperature ramp

### Drift

The fit's fourth round holds the ring at −40, 27 and 125 °C with the whole ring deck at each temperature (ring, bias block, divider, output buffer and code-line drivers, by `option temp` before each transient), at the corner's process, supply and passives. Each code is held at array code 127 with one cell on and vctrl at vdd/2, from its own operating point, over two periods after the first two at period / 40, as the coarse holds are. Its frequency against the one at the fit temperature (tt 27, ss 125, ff −40 °C) gives the quadratic through the three points, 1 + a·ΔT + b·ΔT² with ΔT the temperature less the fit's, which the model applies to every code of that band. Deck drift1 holds every band, at the code that one of the ramp's channels uses at the fit temperature or at mid 32 on a band that none uses. Each later deck holds the codes that the ramp's channels take at −40 °C on the curves so far, where they have not been held yet, and a band's curve then comes from the first such code on it (10 + 1/128 first). The decks end when the channels' codes at −40 °C have all been held, or after three decks in all, and the parameter file says in `drift_ramp_codes` whether each was held. Every code held keeps its own curve. Away from the fit temperature, the code search and the ramp take a code's curve linearly in the mid code between the held codes of its band, and the nearest held code's beyond them. Every other block of the model stays at the corner's temperature.

The parameter file gives the band curves (`drift_curve`, one row a band), the code behind each (`drift_codes`), every code's curve (`drift_code_curves`) and the relative frequencies held (`drift_points`).

### Ramp

`ramp.run(params, ratio, each_way_s=5e-3, low_c=-40.0, high_c=125.0, codes=None)` closes the loop on the channel with vctrl and vc1 at vmid, on the coarse code that the model's code search gives at −40 °C (`figures.channel_codes` with `temp_c`), with the word loaded from the park register's reset value (0x8000). The run holds −40 °C for 30000 reference cycles, then ramps linearly to 125 °C in each_way_s and back in each_way_s, one temperature a reference cycle. It returns the slips, the losses of lock, the word's range and whether it reached its limits over the ramp, with the record of every cycle.

Each reference cycle runs the kernel and then the logic around it as the RTL does:

| Part | Model |
|---|---|
| wide, hi, lo | from the kernel, through the two-flop synchroniser |
| lock detector | twin of lockdet (512 clean cycles, 4 wide in 16 for a loss), enabled 400 cycles after the loop closes, as the sequencer's settle |
| tracker | twin of track, interval_log2 at its reset value of 2, enabled the cycle after the first lock flag as the sequencer does, and frozen on request |
| fine word | the word's falling-edge copy, whose high byte less one is the array code, and the fine modulator's twin on the copy's last value for the cells |
| divider | moduli from the divider modulator's twin |

A kernel row holds the array code and cells registered at that cycle's falling edge, as in the model's other runs, so the array moves half a reference period earlier than in the logic. Both twins are held equal to the RTL cycle for cycle by a test that runs Icarus on 60000 cycles of random load, park, enable, freeze, interval, hi, lo, detector enable, clear and wide, with a fixed seed, reaching both word limits, a lock and its loss.

A cycle slip is a whole reference period gained or lost between the divider and reference edges. The divider's k-th edge, in reference periods from the start, less k, gives the phase record, and each move of a whole period from the level of the last slip (the last cycle before the ramp at first) counts one slip. A loss of lock is a pulse of lockdet's lost output, which marks a loss after a lock flag.

The ramp runs on two channels: 10 + 1/128, and the channel of 9.0 to 12.0 (in steps of 0.05) whose coarse code at −40 °C has the least fine reach. The reach is the model's frequency at effective fine code 1 less that at code 253, over that at code 128, on the coarse code that the code search gives at −40 °C. Channels that no code reaches at −40 °C are left out, and their count goes to stderr.

`ramp.frozen_span(params, ratio)` locks on the code search's codes at the fit temperature with the tracker frozen from the start, so the word stays parked, and after the same 30000 cycles ramps at the 5 ms ramp's rate (33 °C/ms) from the fit temperature to −40 °C, and in a second run to 125 °C. It gives the temperature of the first loss of lock each way. The fit temperature is an end of the range at ss and ff, so there one direction prints that end.

`ramp.corner_figures(params)` runs all of these at one corner. `make ramp-plot MODEL_RUN=FOLDER` draws doc/temperature_ramp.png from a run folder's `ramp.npz`.

### Ramp at ss and ff

These are model figures on the drawn ring's extraction, from `signoff sim signoff/khatune.toml model --corner ss` at commit 9241373 (run folder build/run/signoff-model-ss3) and `--corner ff` at commit 444cc4c (build/run/signoff-model-ff), two decks at a time. The ff run predates the drift of a code taken between held codes, which changes nothing at ff, where every code that the ramp uses was held. `benches/model.py --corner ff --reuse` at commit 9241373 on a copy of the ff run's block runs (build/run/model-ff-reuse2) prints the same ramp and frozen figures. The ring's frequency against its own at the fit temperature was held as follows.

| Corner | Code | −40 °C | 27 °C | 125 °C |
|---|---|---|---|---|
| ss | band 0 mid 2 (10 + 1/128 at −40 °C) | −3.84% | −2.14% | 0 |
| ss | band 0 mid 4 | −3.66% | −2.04% | 0 |
| ss | band 0 mid 19 (9.0 at −40 °C) | −2.28% | −1.29% | 0 |
| ss | band 0 mid 20 | −2.18% | −1.24% | 0 |
| ss | band 0 mid 23 (9.0 at 125 °C) | −1.86% | −1.07% | 0 |
| ss | band 1 mid 32 | −0.47% | −0.14% | 0 |
| ss | band 2 mid 32 | +0.01% | +0.15% | 0 |
| ss | band 3 mid 32 | +0.33% | +0.38% | 0 |
| ff | band 0 mid 32 | 0 | −2.76% | −7.84% |
| ff | band 1 mid 63 (10.55) | 0 | −3.65% | −9.17% |
| ff | band 2 mid 47 (10 + 1/128) | 0 | −3.31% | −8.46% |
| ff | band 3 mid 32 | 0 | −2.98% | −7.78% |

At ss the ring runs faster when hot on band 0 and drifts little on the slower bands, while at ff it slows by 8 to 9% from −40 to 125 °C on every band. The drift on band 0 at ss changes by some 0.1% a mid code, so a code between held ones takes its drift linearly in the mid code (see Drift). At ss the ramp's codes at −40 °C were held in the third drift deck. Note that at ss the channels from 11.45 to 12.0 are out of reach at −40 °C, so the least fine reach is taken over 9.0 to 11.4 there.

| Figure | ss | ff |
|---|---|---|
| channels | 10 + 1/128 (band 0 mid 2 at −40 °C, reach 20.6%), 9.0 (band 0 mid 19, reach 20.1%) | 10 + 1/128 (band 2 mid 47, reach 19.2%), 10.55 (band 1 mid 63, reach 17.3%) |
| ramp_slips, ramp_lock_losses (5 ms) | 0, 0 | 0, 0 |
| ramp_fast_slips, ramp_fast_lock_losses (2 ms) | 0, 0 | 0, 0 |
| fine word used, 5 ms | 0x7ed5 to 0xb0a3 (10 + 1/128), 0x8000 to 0x9e29 (9.0) | 0x17ae to 0x8000 (10 + 1/128), 0x02f0 to 0x8000 (10.55) |
| word at a limit | never | never |
| frozen_span_low_c, frozen_span_high_c | 71.3, 125 (frozen at 125 °C; 64.8 on 9.0) | −40, −18.5 (frozen at −40 °C; −13.9 on 10 + 1/128) |
| drift decks CPU | 87.4 s (drift1 46.2, drift2 21.3, drift3 19.9) | 32.9 s (drift1) |
| ramp_cpu_s | 20.1 | 21.9 |

Every ramp holds lock without a slip, at both rates. At ff the word of 10.55 comes down to 0x02f0 at 125 °C, less than two array codes above its lower limit (0x0100), so the fine array's reach is nearly all used on that channel. With tracking frozen, vctrl alone holds lock over about 54 °C at ss and 21 °C at ff from the fit temperature.

At tt (`signoff sim signoff/khatune.toml model --corner tt` at commit 9241373, run folder build/run/signoff-model-tt3) the ring runs 0.6 to 1.5% faster at −40 °C and 1.4 to 2.3% slower at 125 °C than at 27 °C, over the eight codes held in three decks (100.0 s of CPU), and the ramp's codes at −40 °C (band 1 mid 17 and mid 33) were held in the third.

doc/temperature_ramp.png shows the 5 ms ramp at ff, drawn from the reuse run above (build/run/model-ff-reuse2), since the plot's phase error became a range over each trace step after the ff run.

The committed parameter files khatune/model/params_tt.json, params_ss.json and params_ff.json are the ss, ff and tt runs above fitted again from their block runs (`make model-params CORNER=ss MODEL_REUSE=1 MODEL_FOLDER=build/run/signoff-model-ss3/spec/model/ss`, and so on), so they hold the drawn ring's extraction and its drift curves. The logic bench gives 0 failures of its 18 cases on the new typical parameters (`make logic`).

The drift round and the ramps added about 130 s of CPU at ss and 65 s at ff to benches of 960 s and 981 s: the decks above, the ramps, and the fit's code searches for the ramp's channels (about 6 s each, four at ss and two at ff, timed apart). At tt the drift round runs, and the ramp does not.

## Jitter

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the jitter is estimated from the ring's impulse sensitivity and from `.noise` at fixed operating points (Hajimiri and Lee, "A general theory of phase noise in electrical oscillators", IEEE JSSC, 1998). The estimate runs at tt only. At ss and ff the bench prints no jitter figure and runs none of its decks. Its decks and results (`jitter.json`) go to the subfolder `jitter` of the run folder.

The ring is held at the codes that the model's code search gives for 10 + 1/128 (the MIM band, the mid code and the array code of the fine word less one, with one dither cell on), with vctrl at the voltage at which the fit puts that code on the channel. The ring decks are the model bench's own ring netlist (bias block, divider, output buffer, kit drivers on the code lines), and no node inside the ring is named except the stage nodes s1, s2 and s3.

| Deck | Run | Gives |
|---|---|---|
| isf | one transient at a time step of period / 100, with KLU; from 15 ns on, a kick every three periods: 14 phases on each stage node at 8 fC (a 20 ps current pulse), then 8 kicks of 16 fC at phases spread over the cycle and the three nodes | each node's edge shift per unit charge against the ring's phase, the linearity, and the stage voltages over the cycle before the first kick |
| noise | 16 even phases of that cycle with the three stage nodes held at their voltages, no KLU: `.noise` from 10 kHz to 100 MHz of the sum of the held nodes' currents, each weighted by its node's sensitivity at the phase, then AC at 1 kHz from vctrl and into the iring pin | each device's white and flicker density as a rate at which it moves the ring's edges, and the held ring's gain from vctrl and from iring |
| pump_noise | the pump with both switches on and its output held at the lock vctrl | the output current's noise during the reset overlap |
| filter_noise | the filter with the pump off, the hold switches open and vctrl loaded by its wire, a 1 GΩ noiseless resistor to the lock vctrl for the operating point | vctrl's noise with the loop open |
| bias_noise | the bias block loaded by the pump and comparator, its ring current held at the ring pin's mean voltage in the isf run | the ring current's noise |
| reference_noise | the reference pad buffer (kit buf_2) from 50 Ω, loaded by the detector, its input at the switching threshold; then one 100 ps edge | the buffer's noise referred to its input, and the input and output slews |

The edges of the isf run from 10 ns on, less those within 1.2 periods after a kick, are fitted at once with an offset for each stretch between kicks, one period, a pattern of ten edges and a slow drift of degree 9 in edge count, and the shift at a kick is the step of the offset there. The pattern is needed because the divider's cells load the ring in a pattern of one whole count (about ±1.3 ps at tt). The drift is needed because the ring's period still moves by some 10 ps over the run as its bias settles, and a drift of degree 2 left errors of several ps, where the same deck without charge now reads about 50 fs rms. Each single kick gives its node's sensitivity at its phase, interpolated linearly around the cycle. The doubles are compared with twice the single kicks' sensitivity at their phases, and the bench fails when that ratio is more than 15% from 1. At 4, 8 and 16 fC it read 1.02, 1.01 and 1.01, and the ring's jitter came out within 0.1% at 8 and 16 fC (schematic at tt, the codes of the committed typical parameters, band 0 mid 60, run folders jitter/isf-1, jitter/e2e-1 and jitter/isf-16f, with isf-zero the run without charge, each read again with the fit of commit 70ef1ea).

The device densities combine as in the general theory. White noise adds in power at each phase, so each device's white power is averaged over the cycle (Γ_rms). A device's flicker is one slow process whose size follows the phase, so its density is signed and averaged over the cycle first, and the square of that mean counts (Γ_dc). A device of one stage takes the sign of its node's sensitivity at the phase. The mirrors and the vctrl converter that bias all three stages keep one sign over the cycle, since a rise in their current speeds up both edges of every stage. The bias block's own devices are left out of the ring and counted from its own deck.

The stage that a device feeds is read from the nets of the ring's netlist that the run simulates (`khatune.model.stages`), so the schematic and the extraction, whose devices Magic names X0 to X463, are mapped by the same rules. Devices that share a local net of the ring form a group. Every net is local except the rails, the stage nodes s1 to s3, the bias nets (nbias, pbias, iring, vctrl, vref, vrefs and vfol), the code pins, the fine and dither lines (lf0 to lf7, ld0 to ld2) and the output nets osc and oscb. A group belongs to the one stage node that its devices touch. A transistor's gate counts only when neither its drain nor its source sits on a stage node, so a stage's inverter belongs to the node it drives and a bank capacitor to the node on its gate. A group on no stage node belongs to the shared bias path when it touches a bias net, and to the stage of the bank units on its lines when it only drives or loads lines (the line drivers and the dummy switch pairs). The buffer's second inverter, on osc and oscb alone, is the output, whose noise reaches no stage node and which is treated as the shared devices are. The estimate stops on a device that fits none of these rules, a group on two stage nodes, lines that reach no bank unit or units of two stages, a line of the netlist that is not a kit transistor, resistor or capacitor with its terminals, and a ring device of the noise run that the netlist does not hold. The bench prints the devices of each kind (jitter_devices_stage1 to jitter_devices_stage3, jitter_devices_shared and jitter_devices_output) and the ring's jitter from each (jitter_ring_stage1_ps and so on, with jitter_ring_outside_ps for the divider, the output buffer and the code lines' kit drivers of the bench's netlist).

| Ring netlist | Stage 1 | Stage 2 | Stage 3 | Shared | Output |
|---|---|---|---|---|---|
| schematic (kit devices) | 218 | 48 | 46 | 12 | 2 |
| extraction, identical devices merged (464 devices) | 239 | 69 | 67 | 87 | 2 |

Stage 1 holds the fine and dither array with its line drivers and dummies, and stage 2 the output buffer's first inverter. On the schematic every device falls where its instance name put it before the nets were used. In the extraction the shared path holds 80 segments of the bias resistors, and each stage 24 segments of its MIM units' hold resistors. Until the mapping by nets, the estimate took every device of the extraction as shared, so each stage device's flicker kept one sign over the cycle and was scaled as the bias lines are.

Holding the stage nodes at fixed voltages misses the charge that the starve nodes carry through a transition, so the held ring's vctrl gain differs from the fit's. The devices shared by all stages and the bias block's ring current act on the ring through its bias lines as vctrl does, so their rates are scaled by the fit's Kvco over the held gain. The devices of single stages are not scaled. jitter_held_kvco_ratio prints the held gain over the fit's.

| Source | Density | To the output |
|---|---|---|
| ring | the sum above, as a time density S/(2πf)² | 1/(1 + G) |
| pump | output current during the reset overlap, white power times the duty d (the mean of the detector's up and dn overlaps over the reference period) and flicker times d²; the pump's off state from the filter deck | (N/Icp)·G/(1 + G) in ring periods; the off state as filter noise |
| filter | open-loop vctrl | Kvco/(j2πf)/(1 + j2πfτ)/(1 + G) |
| bias | ring current, times the held ring's gain from iring; the reference current through the pump and the filter deck as those paths | 1/(1 + G); as the pump and filter |
| reference | slow noise referred to the buffer's input over the input's slew, and white output noise up to 25 GHz over the output's slew, sampled once a reference period | G/(1 + G) |
| mash | the divider's accumulated error in ring periods, from the modulator's twin over 2^18 reference cycles (Welch, 2^15 a segment) | G/(1 + G) |
| dither | the cells on from the fine modulator's twin times the model's cell step at the channel's codes, each held one reference period | 1/(1 + G) |

G is the linear loop of the bandwidth figure (`figures.linear_loop`). The densities are integrated from 10 kHz to 50 MHz on 400 points spaced evenly in log frequency. The estimate leaves out the divider's and output buffer's own noise, the supply, the time steps of the dither cells' toggles and the tones that the pump's mismatch adds.

`make phase-noise MODEL_RUN=FOLDER` draws doc/phase_noise.png from a run folder's `jitter.json`.

### Jitter at tt

The model bench at tt on the drawn ring (`signoff sim signoff/khatune.toml model --corner tt`, commit f8db0c8, run folder build/signoff/khatune.sim.model/spec/model/tt, the ring from its extraction with identical devices merged, two decks at a time on a loaded machine) held the ring at band 0, mid 44 and array code 128 (fine word 0x8135), with vctrl at 0.894 V. Its estimate of 23.24 ps meets the 30 ps row and misses the 22 ps stretch.

| Source | Jitter (ps) | Share of the variance |
|---|---|---|
| ring | 17.71 | 58.1% |
| bias block | 11.10 | 22.8% |
| divider MASH | 9.92 | 18.2% |
| fine dither | 2.07 | 0.79% |
| pump | 0.63 | 0.07% |
| reference buffer | 0.36 | 0.02% |
| filter | 0.11 | < 0.01% |
| all (root sum) | 23.24 | |

| Ring devices | Devices | Jitter (ps) | Share of the ring's variance |
|---|---|---|---|
| stage 1 | 239 | 0.74 | 0.18% |
| stage 2 | 69 | 0.96 | 0.29% |
| stage 3 | 67 | 0.64 | 0.13% |
| shared bias path | 87 | 17.65 | 99.4% |
| output | 2 | < 0.01 | < 0.01% |
| outside the ring (divider, output buffer, code-line drivers) | | 0.05 | < 0.01% |

The ring's part is the flicker of its shared bias devices: the nmos diode that sets nbias (X123, the schematic's xndiode) gives 13.49 ps, its mirror to pbias (X71, xnmirror) 10.40 ps, the pmos diode that takes the ring current (X198, xpdiode) 3.94 ps, and the pbias diode and the pmos mirror (X8 and X279) 1.49 ps each. The largest stage devices are the inverters' nmos, 0.84, 0.53 and 0.52 ps on stages 2, 1 and 3. Γ_dc over Γ_rms reads −0.089, 0.126 and 0.010 on s1, s2 and s3, so the stages' flicker mostly cancels over the cycle. The same run read again with every ring device taken as shared, as the estimate took the extraction before the mapping by nets, gives 17.70 ps for the ring and 23.24 ps in all, the figures of CI e306c9d to the last digit. The stage devices give 1.37 ps mapped and 1.27 ps taken as shared, since the shared scaling lowers them by the held gain's factor more than the lost sign change raises their flicker. The mapping therefore moves the estimate by 0.006 ps, and the ring's part can only be lowered at the shared bias devices. Of the bias block's 11.10 ps, its ring current mirror (xmoring, xmnring, xmpring, xmpcopy) gives 6.52, 6.44, 4.14 and 2.98 ps. With that path at four times its gate area and a filter on the gate of xmoring (commit 41788fc, the same command), the bias block gives 7.97 ps, of which xmoring gives 6.29 ps, mostly its thermal noise, the filter's resistor 3.35 ps, and xmnring, xmpring and xmpcopy 2.36, 1.57 and 1.12 ps. The estimate stops when the bias deck's noise holds no density for a transistor or resistor of the bias block's netlist, or a density of a device that the netlist does not hold, so a silent model such as a behavioural resistor can't drop out of the sum.

The kicks' linearity read 1.004 and the held ring's vctrl gain 1.19 times the fit's (29.6 against 24.9 MHz/V), so the shared devices and the bias block were scaled by 0.84. The ring's free-running phase noise is −83.5 dBc/Hz at 1 MHz and −110.8 dBc/Hz at 10 MHz, and its flicker stays above its white noise up to about 32 MHz. The jitter decks took 487.3 s of CPU (isf 370.5 s, noise 104.4 s, the four block decks 9.9 s), within a bench run of 3821.8 s of CPU and 2653 s of wall time on a machine loaded about ten deep.

On the schematic with the first bias mirror of two units, the estimate read 33.65 ps with the ring at 30.14 ps (commit 4f89c3f, run folder jitter/model-tt-2). A quasi-static check of that run's largest source (the nbias diode's noise on nbias over nbias's gain from vctrl, times the fit's Kvco) agreed with the estimate at 1 MHz within 0.1 dB. The design failures record that mirror and its fix (Design failures, "Flicker of the ring's bias mirror").

## Measured at tt

The schematic at tt, from `python3 benches/model.py --corner tt` at commit e8e266d (run folder model2/model-tt-3, one deck at a time), gives these figures. The bench took 721.2 s of CPU on a loaded machine: 682.4 s in the ngspice decks (settling runs 70.3, blocks 27.0, holds 367.3, checks 217.8), 18.2 s in the logic bench and 17.3 s in the model. The precise holds at period / 160 cost about 150 s more than at period / 80 (564.6 s in all at commit 4b24bc6, run folder model-tt-10), and the longer settling runs about 25 s. The CPU time moves by about 10% with the load on the machine.

| Figure | Value |
|---|---|
| fine_step_error_pct | −1.82 (band 1 mid 41, code 1); band 1 from −1.82 to +1.57, band 2 (mid 0) from −1.36 to +0.80 |
| fine_step_repeat_pct | −0.38 (band 2 mid 0); −0.16 on band 1 mid 41 |
| carry_error_ps | −6.76 (band 2 mid 0); −3.55 on band 1 mid 41 |
| dither_step_ps | −0.227 (band 1 mid 41); −0.166 on band 2 mid 0 |
| sideband_error_db | 0.002 |
| spur_dbc | −40.65 (10 + 1/128, 775 kHz, +2% mismatch) |
| bandwidth_mhz, peaking_db | 1.99 at N = 12, 0.93 dB |
| lock_time_us | 88.99 (the start whose first acquire times out) |
| logic_misses | 0 of 15 cases |

At ss and ff (commit e8e266d, run folders model2/model-ss-3 and model2/model-ff-3, schematic), the bench checked bands 0 and 1 at ss and bands 2 and 3 at ff.

| Figure | ss | ff |
|---|---|---|
| fine_step_error_pct | −2.54 (band 1 mid 0, code 1); band 0 (mid 42) from −0.10 to +1.21 | +3.68 (band 2 mid 63, 31/32 carry); band 3 (mid 27) from −1.59 to +1.78 |
| fine_step_repeat_pct | +0.07 | +1.83 (band 3 mid 27); −1.07 on band 2 mid 63 |
| carry_error_ps | −10.08 (band 1 mid 0); −9.16 on band 0 mid 42 | −3.38 (band 2 mid 63); −2.80 on band 3 mid 27 |
| dither_step_ps | −0.283 (band 0 mid 42) | +0.458 (band 3 mid 27); −0.017 on band 2 mid 63 |
| spur_dbc | −39.68 | −41.77 |
| bandwidth_mhz, peaking_db | 2.13, 0.85 dB | 2.12 at N = 10.5, 1.08 dB |
| lock_time_us | 88.99 | 200 (the forced retry at N = 12 sets no lock flag) |
| logic_misses | 0 | 1 (retry_after_failed_band) |
| CPU | 757.0 s | 800.9 s |

The fit's parameters against the previous bench's at tt (commit 5af6b38, run folder model-old-tt-1), old / new (model-tt-10), are these. The centres agree within 0.1%, the mid weights within 5% and the vctrl gain k1 within 2%. The old fine bit 0 and cell came from single long holds between centre holds and differ from each other by up to 16%, while the new ones agree with each other, since the cell is one fine unit. The old top bit is 1.5 to 2.7 ps smaller, because it held the array's compression at code 255 as a linear weight.

| Band | Centre (GHz) | Base (ps) | Mid bit 0 (ps) | Mid bit 5 (ps) | Fine bit 0 (ps) | Fine bit 7 (ps) | Cell (ps) | k1 (1/V) | k2 (1/V²) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.3777 / 1.3789 | 487.0 / 484.8 | 5.462 / 5.352 | 172.84 / 172.94 | 0.499 / 0.517 | 65.47 / 66.98 | 0.521 / 0.517 | 0.0211 / 0.0208 | −0.0038 / −0.0039 |
| 1 | 1.0503 / 1.0509 | 698.5 / 694.8 | 5.622 / 5.754 | 177.44 / 179.09 | 0.521 / 0.596 | 75.49 / 77.14 | 0.605 / 0.596 | 0.0229 / 0.0226 | −0.0035 / −0.0050 |
| 2 | 0.8328 / 0.8330 | 928.8 / 924.9 | 5.622 / 5.886 | 176.68 / 177.68 | 0.818 / 0.756 | 94.56 / 97.18 | 0.758 / 0.756 | 0.0239 / 0.0234 | −0.0041 / −0.0044 |
| 3 | 0.6935 / 0.6938 | 1168.1 / 1164.9 | 5.415 / 5.227 | 173.53 / 174.08 | 0.719 / 0.742 | 99.43 / 101.71 | 0.802 / 0.742 | 0.0242 / 0.0243 | −0.0040 / −0.0032 |

The time steps were checked against a longer run at tt (run folder carry-long-tt-3, schematic): the same deck with slots of about 10 ns, one a reference period, 32 crossings and 16 toggles at phases spread evenly and out of order, at band 1 mid 41 and band 2 mid 0, about 100 s of CPU each. It gave −3.70 and −7.61 ps a crossing and −0.156 and −0.232 ps a toggle, against −3.55 and −6.76 ps and −0.227 and −0.166 ps in the bench (model2/model-tt-3). The toggle's time step is a few tens of femtoseconds and still moves by about 0.1 ps between runs whose switches fall at slightly other phases.

The fine step check is judged against its own scatter. The code 1 pair held again on a time step 0.07% finer moves its step by at most 0.38% at tt and 0.07% at ss, so the checks resolve a few tenths of a percent of one array step there. At ff the same repeat moves by up to 1.83%, so there the row's ±2% is still near the checks' own scatter. The bench costs most at ff, where every hold's operating point fails the dynamic gmin stepping and needs the true gmin stepping, about 0.8 s of CPU each for 26 holds a band and 13 checks (run folder model2/op-ff-1: six operating points in 16.8 s with about 12 s of the kit's loading). A fixed gmin ladder, with or without the direct iteration, took 18.1 and 20.5 s there and was not used. The holds also cost about a third more a time point at ff (holds1: 10918 points in 107 s at ff against 10935 in 80 s at tt, model-ff-2 and model-tt-10).

## Package and command

`pip install .` from a clone installs the package `khatune` with its data files and the command `khatune-model`. The command gives one channel's figures at one corner from the model with that corner's parameter file, in a few seconds and without ngspice. The RTL is not run: the start-up sequence enters as its cycle counts from the package's data, and the lock time is those counts plus the model's run from the loop close.

```
khatune-model --ratio 10.0078125 --corner tt
```

| Option | Meaning |
|---|---|
| --ratio | divider ratio N, 9.0 to 12.0 in steps of 2^−16, as the ratio register holds it |
| --corner | corner of the parameter file khatune/model/params_CORNER.json (tt, ss or ff), tt by default |
| --fine WORD | fine word parked at the start, 0x0100 to 0xfdff, by default the fine register's reset 0x8000 |
| --spur-cycles | reference cycles of the spur record after 1500 of settling, 16384 by default as in the model bench |
| --ramp EACH_WAY_S | runs `ramp.run` on the channel instead of the figures, from lock at −40 °C to 125 °C and back in EACH_WAY_S seconds each way (at most 0.1 s), and prints the slips, the losses of lock and the fine word's range; it exits 1 when the loop slips, loses lock or does not lock before the ramp |
| --json | the figures as JSON |

A ratio outside 9.0 to 12.0 or off the register's 2^−16 grid, an unknown corner, a corner whose parameter file is not in the package, or a fine word outside 0x0100 to 0xfdff ends the command with a one-line error on stderr and exit code 2. Only params_tt.json is in the package at present.

| Figure | Source |
|---|---|
| lock_time_us | from the edge that takes the ctrl.enable write to the lock flag: the start-up data's cycles up to the end of the loop close, then the model from the close until the lock detector has seen 512 cycles without wide after the settle, with the synchroniser's two cycles of latency |
| bandwidth_mhz, peaking_db | `figures.closed_loop` at the channel's codes (`figures.channel_codes`) |
| spur_dbc | the largest line of `figures.channel_spur` on the channel with the pump's dn current moved by +2% and by −2% of the mean, as the model bench takes it over its channel set |
| jitter_ps | integrated from 10 kHz to 50 MHz: the stored noise sources of the typical jitter estimate through the model's linear loop at the channel, with the MASH and dither terms from the modulators' twins on the channel |
| jitter_sources_ps | each source's share at the output |

For the lock time the coarse code is the band that `fit.search_band` gives and the mid code on that band whose ring lies nearest the target at vmid with the parked word. The extra count of the nearest-code check is added when mid code 1 is still slower than the target. The period before the close holds the loop open with the detector and divider in reset, and from the close the modulators start from reset and the detector is released just after the close edge, as in the logic bench. A channel whose model run shows a loss indication or no lock within the acquire's 576 cycles prints lock_time_us = none and exits with code 1, since the retry on the neighbouring band is a step of the RTL that the command does not take.

The noise sources are the ring, pump, filter, bias and reference densities of the estimate described under Jitter, each on its own path ahead of the loop. At another channel the loop, the pump current and the ring gain are the corner's, but the devices' noise stays that of the ring held at the estimate's codes at tt. At ss and ff the command says that the device noise is the typical corner's.

| Data file | Contents | Made by |
|---|---|---|
| khatune/data/registers.toml | every register with its offset, access, reset value and legal range, and its fields with bits, access, reset and meaning | written from the RTL, held to it by tests/test_logic_data.py |
| khatune/data/startup.toml | every start-up step with its cycles and time at 100 MHz, the detector's latency, loss window and acquire limit | written from the RTL, held to it by tests/test_logic_data.py |
| khatune/model/params_tt.json | the model's typical parameters | `make model-params` |
| khatune/model/noise_tt.json | the typical estimate's noise sources ahead of the loop, the run's lock point and figures, and the run's own parameters | `make noise-sources`, from a model bench run folder's jitter.json |

tests/test_logic_data.py runs khatune_logic and a lone regs in Icarus. Every register is read after reset through the top and every writable field is written and read back at its ends or at all ones, 0x5555 and zero, with refused writes at each legal range's ends. The read-only and write-1-to-clear fields are driven from the lone regs' inputs. The start-up sequence runs four times with a divider held faster or slower than every target, once each with a wide sample at the 399th and 450th period after the close, and every step's length and the lock flag's cycle are compared with the data and with the command's own reading of the detector. The acquire limit and the loss window are read from the RTL's parameters. The noise generator shapes the sources again with the run's parameters and refuses a file that does not give the run's figures within 10^−6.

At commit 3dd7616 the command above, run as `python3 -m khatune.cli` (its entry point) from the clone, printed the lines below in 11.3 s of CPU on a loaded machine. The noise sources are from `signoff sim signoff/khatune.toml model --corner tt` at commit f8db0c8 (run folder build/signoff/khatune.sim.model/spec/model/tt, the drawn ring from its extraction, its devices mapped to their stages by their nets), whose own estimate was 23.24 ps (ring 17.71, bias 11.10, MASH 9.92 and dither 2.07 ps) on band 0 mid 44. The committed params_tt.json puts the channel on the same codes, so the command reads the run's figure.

```
# model: khatune's edge-by-edge loop model at corner tt, parameters params_tt.json (python3 -m khatune.model.fit --corner tt --folder build/sim-model-tt/spec/model/tt --reuse (do not edit), from the block runs already in that folder, run folder build/sim-model-tt/spec/model/tt)
# channel: N = 10.0078125 (ratio register 0x000a0200), 1000.7812 MHz, fine word 0x8000
lock_time_us = 47.76  # from the ctrl.enable write to the lock flag: 38.64 us of start-up sequence to the loop close (package data, no extra count), then the model from the close on band 0 mid 44 until 512 cycles without wide after the settle (last wide sample 6 cycles after the close); the RTL is not run: the sequence's cycle counts come from the package's start-up data
bandwidth_mhz = 2.407  # -3 dB of the model's linear closed loop at this channel's codes, band 0 mid 44 fine word 0x8135 (figures.closed_loop)
peaking_db = 0.842  # peaking of the same closed loop
spur_dbc = -40.73  # largest line of the model's phase spectrum at 775.1 kHz, pump dn moved by +2% (worse of +2% and -2%), 16384 cycles after 1500 (figures.channel_spur)
jitter_ps = 23.24  # integrated 10 kHz to 50 MHz, an estimate: the device noise sources of the model bench's typical jitter estimate (signoff sim signoff/khatune.toml model --corner tt at commit f8db0c8, run folder build/signoff/khatune.sim.model/spec/model/tt, drawn ring from its extraction, ring devices mapped to their stages by their nets; band 0 mid 44 at N = 10.0078125) through the model's linear loop at this channel, the modulators from their twins at this channel
jitter_sources_ps = ring 17.71, pump 0.63, filter 0.11, bias 11.10, reference 0.36, mash 9.92, dither 2.07
```
