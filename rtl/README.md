# Modulator RTL

The fractional part of the divider ratio and the fine capacitor code are both produced by a MASH 1-1 modulator, mash11. The divider instance is 16 bits wide and the fine array instance 8 bits. Both run from the 100 MHz reference on its falling edge.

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
| fine array | 8 | 0.002 code | negligible |

### Reset

The reset is asynchronous so that the modulator and its uses hold defined values before the reference runs. Both uses drive it from !start, so start must be released clear of the falling reference edge. A start made on the rising edge has half a period of margin.

## divider_modulus

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | reference, falling edge |
| start | in | 1 | low holds the modulator in reset; it runs from the first falling edge with start high |
| n_int | in | 4 | integer part of N, 9 to 12 |
| fraction | in | 16 | fractional part of N in units of 2^−16 |
| p | out | 3 | modulus code, the divider divides by 8 + p |

p is n_int + mash − 8, registered on the falling edge of the reference, so the modulus runs from 8 to 14 and p from 0 to 6. A value outside the divider's range saturates at 0 or 7. While start is low p shows n_int − 8 through a multiplexer, from time zero and with no wait for a clock edge, because the divider counts from its own reset before the loop closes. In lock the divider's rising edge coincides with the reference's rising edge, so p changes about 5 ns after it and is stable well before the divider's end of count. The modulus follows the modulator output with one reference period of latency.

## fine_dither

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | reference, falling edge |
| start | in | 1 | as for divider_modulus |
| word | in | 16 | array code in [15:8], held within 1 to 253, and fraction in [7:0] |
| fine | out | 8 | array code |

fine is word[15:8] + mash(word[7:0]), which stays within word[15:8] − 1 to word[15:8] + 2. While start is low fine shows word[15:8] through a multiplexer from time zero, so the ring holds its plain code before the loop closes. The code saturates at 0 and 255, because a code held outside 1 to 253 would otherwise wrap and swing the whole array.

The falling edge is used so that the array switches in the middle of the reference period. The phase detector and the pump act around the rising edge, and keeping the switching of the array and of the modulator flops away from it keeps their supply and substrate disturbance out of the pump pulses. Both uses then share one clock edge and one timing path from start.

## Synthesis

Both uses synthesise with Yosys and its built-in slang front end:

```
yosys -p "read_slang rtl/mash11.sv rtl/divider_modulus.sv rtl/fine_dither.sv --top divider_modulus; synth -top divider_modulus"
```

| Top | Cells | Flip-flops |
|---|---|---|
| divider_modulus | 297 | 54 |
| fine_dither | 211 | 43 |

There are no latches and no warnings apart from ABC's note that the network is combinational. The clock inversion folds into falling-edge flip-flops and !start into an active-low asynchronous reset, so no logic sits in a clock path.

## Verification

tests/test_mash.py compiles tests/mash/tb_mash.sv with Icarus (`iverilog -g2012`) and runs it with vvp in two halves side by side, which takes about 6 s. The testbench prints a PASS or FAIL line for every check and a closing count, and the test fails on any failure, a missing tool or output it cannot parse. Every run covers one full dither period (32767 cycles). The checks are listed below.

| Check | Channels |
|---|---|
| range of p (0 to 6) and of the modulator output (−1 to 2) | divider at fraction words 512 (1/128), 256 (1/256), 32768 (0.5), 65535, 1, 12345 and 40961 |
| range of the fine code (word[15:8] − 1 to + 2) | fine words 8002, 6401, c880, fdff, 01ff and 7b55 (hex) |
| sum of the outputs equal to (N·fraction + 16384)/2^WIDTH within ±2 | every channel |
| no period of 512 cycles or fewer in the last 4096 outputs | every channel with a nonzero fraction |
| output exactly zero, p exactly n_int − 8, code exactly word[15:8] | zero fraction, bare modulators at both widths |
| idle values before start, and settling at once when the fraction drops to zero | every channel |
| saturation without wrap | fine words 00c8 and ff64 |
| outputs change only on the falling edge | every channel |

The test also synthesises both tops with Yosys, failing on latches or warnings, and compiles the co-simulation shells and checks that they take their settings from the command line.

## Co-simulation

tests/cosim holds simulation-only shells that put the RTL into an ngspice deck through the d_cosim code model and ivlng, the Icarus Verilog host. Each shell has one input vector and one output vector in the order d_cosim expects, MSB first, and a 1 ps timescale.

| Shell | Inputs | Outputs | Settings |
|---|---|---|---|
| divider_modulus_cosim | clk start | p[2:0] | +n_int (10), +fraction (0) |
| fine_dither_cosim | clk start | fine[7:0] | +fine_word (32768) |
| modulators_cosim | clk start | p[2:0] fine[7:0] | all of the above |

The settings are decimal plusargs that ivlng passes to vvp from sim_args, so a channel is chosen per run without touching the RTL. The defaults are in parentheses.

libvvp runs one simulation a process and cannot be loaded twice, so a deck can hold only one ivlng instance. A deck that needs both uses takes modulators_cosim, whose output vector is p followed by fine:

```
amodulators [ref_d start_d] [p2_d p1_d p0_d fine7_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d] rtl
.model rtl d_cosim simulation="ivlng" delay=100p
+ sim_args=["modulators.vvp" "+n_int=10" "+fraction=512" "+fine_word=32770"]
```

ngspice lowers the case of every sim_args string, so the image is named in lower case and relative to the run folder, where ngspice runs. The deck compiles it there from its .control section before the transient. The same command builds it by hand, from the repository root:

```
iverilog -g2012 -o build/run/cosim_smoke/modulators.vvp -s modulators_cosim tests/cosim/modulators_cosim.sv tests/cosim/divider_modulus_cosim.sv tests/cosim/fine_dither_cosim.sv rtl/mash11.sv rtl/divider_modulus.sv rtl/fine_dither.sv
```

A single use is built the same way with its own shell and top, for example `-s divider_modulus_cosim tests/cosim/divider_modulus_cosim.sv rtl/mash11.sv rtl/divider_modulus.sv`.

ivlng is called at every accepted time point and switches threads each time. Over 4 µs at 20 ps steps (about 206 000 points) the instance costs about 5.6 s of CPU and its eleven dac_bridge outputs about 3.3 s, which is small beside the transistors of a closed-loop run.

benches/cosim_smoke.sp runs a 100 MHz reference and a loop-close edge through kit buffers into modulators_cosim and back out through kit buffers, with N = 10 + 1/128 and the fine word 128 + 2/256. From the repository root:

```
python3 -m khatune.spice benches/cosim_smoke.sp --corner tt --out build/run/cosim_smoke
```

It prints the mean modulus over 384 reference periods (n_mean), the range of p, and the mean, range and out-of-window count of the fine code.
