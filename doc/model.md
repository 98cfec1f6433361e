# Edge-by-edge model

The model (`khatune/model/`) is the analog side of the loop advanced one reference period at a time: the ring and its banks, the divider, the phase detector, the charge pump, the third-order filter with its hold switches, and the window comparator. Within a period it steps from event to event (reference edge, divider edge, end of a pump pulse, wide timer, falling reference edge) and integrates the filter exactly between them, so the pump current, vctrl and the ring phase stay consistent to well under a picosecond. The loop kernel is compiled with numba. The logic is never restated in the model. The logic bench drives it from the RTL, and the two modulators have Python twins (`khatune.model.mash`) that a test holds equal to the RTL in Icarus, cycle for cycle.

## Blocks

| Block | Model |
|---|---|
| ring | period = base(mim) + bank weights of the set mid and fine bits + one cell weight for each dither cell on, times (1 + k1·dv + k2·dv²) with dv = vctrl − vmid held to ±0.45 V |
| fine time steps | each switched fine unit moves the ring's edges by carry_step/255, each dither cell toggle by dither_toggle_step |
| divider | end of count after 8 + p ring rising edges, p latched at its own end of count; edge after the measured delay; first edge on the sixth ring edge after reset |
| detector | up from the reference edge, dn from the divider edge, both ended by the measured reset overlap after the later one; wide set when a pulse outlasts the measured threshold, sampled and cleared by the reference edge that ends the cycle |
| pump | measured up and dn currents against the filter input voltage, zero at the rail that each cannot source beyond |
| filter | R1, C1, C2, R3, C3 fitted to the AC response of the filter subcircuit; hold connects C1 and vctrl to vmid through estimated resistances |
| window comparator | vc1 against the bias ladder's vwin_hi and vwin_lo with 10.4 mV hysteresis |

## Interface

`Analog(params, temp_c=27.0)` holds the state. `load_params(path)` reads a parameter file written by the fit.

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

`Analog.temp_c` may be changed between calls. The ring's drift against temperature is not fitted yet, so it has no effect.

`figures.phase_step_response(params, ratio, moduli, start_error_s, codes=None, vctrl=None, vc1=None, temp_c=None)` returns the phase error in seconds of each reference cycle. The run starts with the first divider edge start_error_s after a reference edge (within half a period either way), uses the divider moduli given for each reference cycle (8 to 15) and dithers the fine word with the fine modulator's twin. By default the codes are the channel's (`figures.channel_codes`), with vctrl and vc1 at vmid.

`figures.sequence_run(params, codes, moduli, fine, dith, start_error_s, vctrl=None, vc1=None, vin=None, temp_c=None)` is the same run driven by a recorded run's modulators. moduli, fine (array code) and dith (cells on) give one value for each reference cycle, starting with the cycle before the first compared reference edge, whose p the divider takes at the end of count that makes the first compared edge. It returns the outputs of the cycles from that edge on, one row each (`kernel.OUT_*`).

## Fit

`python3 -m khatune.model.fit --corner tt --out khatune/model/params_tt.json` runs five ngspice decks at the corner and writes the parameter file. Each ring deck holds one MIM band and steps the mid, fine and vctrl settings inside one transient. Every code is held between two holds of the centre code (mid 32, array code 128, one cell) and taken against their mean, so the ring's slow settling after the operating point cancels. The bias block feeds the ring, the divider and output buffer load it, and vctrl comes through the filter's 5 kΩ output branch. The fifth deck holds the pump against the bias block for DC sweeps of up and dn, an AC run of the filter alone, and a transient of the detector with its pump as load. When the ring has no dither port, one fine LSB at code 128 stands in for a dither cell.

`--reuse` fits again from the runs already in the folder, without ngspice.

The loop bench fits the band in use alone. `fit.blocks_fit(folder, log, vdd)` reads the pump, detector, filter and bias levels from a run of the fifth deck, and `fit.band_params` adds the ring of the loop bench's code search (frequency, its slope and curvature against vctrl, and the steps of one array code and one cell around the channel's codes) and a divider delay. Such a file names its band under `ring.bands`, and every other band's ring rows are null, so the check refuses values there and the model gives no frequency on them. The base period holds the mid code in use, and the mid weights are zero. A file without `ring.bands` must hold all four bands.

Inputs that the fit does not measure are written in the file with their source: the carry time step and the dither toggle step (both from the ring_carry deck at each corner), the hold resistances and the comparator hysteresis.

## Figures

`benches/model.py` is the command bench `model`. It fits the model at its corner and prints:

| Figure | Meaning |
|---|---|
| fine_step_error_pct | the model ring's frequency step between the measured step's codes, against that step, worst band |
| sideband_error_db | sideband of the array code toggled by one step at 25 MHz, open loop, against 20·log(Δf/(π·f_t)) with the model's own step |
| spur_dbc | largest line in the ring's phase spectrum over the channels 9.0, 10 + 1/256, 10 + 1/128, 10.02, 10.5 and 12.0, with the pump's dn current moved by ±2% of the mean, from 200 kHz to 800 MHz; 16384 reference cycles after 1500 of settling |
| bandwidth_mhz, peaking_db | closed-loop −3 dB bandwidth and peaking of the linear loop (pump current at vmid, filter, ring gain at the channel's codes, half a reference period of delay) over 9.0, 10.0, 10.5 and 12.0, the channel furthest from the middle of the limits for bandwidth and the largest peaking |
| lock_time_us | worst time from reset to the lock flag in the logic bench's cold starts around the model with this corner's parameters: the channels 9.0, 10 + 1/128, 10.5, 11.99 and 12.0, a target in each gap between MIM band centres, and a start whose first acquire is forced to fail; a start with no lock flag counts as the bench's 200 µs limit |

A spur is a local maximum 6 dB over the median of 64 bins either side. When no bin qualifies, the largest bin is printed and spur_is_line is 0.
