# Logic flow

The control logic `khatune_logic` is taken from its RTL to a routed block by the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform sky130hd) at 100 MHz. `flow/flow.py` runs the flow in a run folder of its own, then times the routed block with the slow and the fast library, each loaded alone in its own OpenROAD session, and takes its power with the typical library. The script is the command bench `flow` of the signoff configuration, which runs it in the bench's run folder. `make flow` runs it into build/flow and keeps that folder. Nothing the flow writes is committed.

| File | Contents |
|---|---|
| flow/config.mk | the flow's configuration |
| flow/khatune_logic.sdc | constraints, read by the flow and by the timing runs |
| flow/post_cts.tcl | timing repair once the clock tree is built |
| flow/timing.tcl | one timing or power run on the routed block |
| flow/flow.py | the bench: the flow, the three runs and the figures |

## Steps

| Step | What runs |
|---|---|
| synthesis | Yosys with its built-in slang front end, flattened, with `SYNTH_ARGS = -noabc`; the flow defines SYNTHESIS, so both clock gates are the kit's sky130_fd_sc_hd__dlclkp_1 |
| floorplan | core utilisation 30 %, a die of 397.5 × 397.5 µm |
| placement | port buffers (sky130_fd_sc_hd__buf_2), global placement at a density of 0.45, then legalisation |
| clock tree | TritonCTS, which builds one tree for the reference's free flip-flops and the two gates and one behind each gate, then flow/post_cts.tcl, which reads the SDC again with the tree built, repairs setup and hold at both corners and legalises again |
| global route | the flow's repair after global routing and its antenna repair |
| detailed route | TritonRoute, then the flow's antenna check, with diodes and a second detailed route where it finds a fault, and filler cells |
| timing | flow/timing.tcl at the slow and at the fast corner: extraction with the kit's rules, the SDC, worst setup and hold slack, antenna check, and the latest and earliest arrival at each fine and dith output |
| power | flow/timing.tcl at the typical corner: extraction, the SDC, OpenSTA's power report with both clock gates shut |

The flow repairs both corners (`CORNERS = slow fast`) with a hold and a setup margin of 0.1 ns. The stock repair after the clock tree is switched off (`SKIP_CTS_REPAIR_TIMING = 1`) and post_cts.tcl takes its place, because the port budgets count from the clock tree's mean arrival and are only known once the tree exists. The stock port buffers are the kit's delay buffer clkdlybuf4s15_1, which costs about 0.45 ns at each end of a port-to-port path at the slow library, so `BUFFER_PORTS_ARGS` names sky130_fd_sc_hd__buf_2 in its place. The flow stops after routing and filler placement. It writes no GDS and runs no metal fill, DRC or LVS.

## Corners

The kit has no standard-cell Liberty at the specification's slow corner (1.71 V, 125 °C) or its fast corner (1.89 V, −40 °C). The nearest libraries are used in their place, each with its supply outside the range.

| Run | Liberty | Extraction rules | Figures |
|---|---|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 | rules.openrcx.sky130A.max.calibre | setup and hold slack |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | rules.openrcx.sky130A.min.calibre | setup and hold slack |
| typical | sky130_fd_sc_hd__tt_025C_1v80 | rules.openrcx.sky130A.nom.calibre | power |

Each timing run reads one library alone, so no clock latency of one corner is mixed with the data of another. The antenna check is repeated in each timing run and the figure is the count of nets with a fault.

## Constraints

| Clock | Source | Period | Assumption |
|---|---|---|---|
| ref_clk | port ref_clk | 10.0 ns | the 100 MHz reference |
| div | port div | 6.6 ns | the 1.2 GHz ring over modulus 8 (6.67 ns), the divider's fastest output, rounded down |

Both clocks carry a setup uncertainty of 0.2 ns and a hold uncertainty of 0.05 ns. Every cell and net is derated by 5 % (`set_timing_derate -early 0.95` and `-late 1.05`), in the flow's repair and in the timing runs alike. Each input is driven by a sky130_fd_sc_hd__buf_2 and each output drives 10 fF.

Port budgets count from the mean clock arrival at the registers (`at_mean_arrival` of signoff's SDC helper), so that a budget means the same before and after the tree is built.

| Ports | Budget against ref_clk |
|---|---|
| psel, penable, pwrite, paddr, pwdata | input delay 3.0 ns max, 0.5 ns min |
| prdata, pready, pslverr | output delay 3.0 ns max, 0 ns min |
| presetn | input delay 3.0 ns max, 0.5 ns min |
| mim, mid, fine, dith, p, rst_div, rst_pfd, hold, en, oen | output delay 2.0 ns max, 0 ns min |
| wide, hi, lo | input delay 0 ns, under the bound below |

The APB budgets leave 4 ns of a cycle for the register read and the error flag, which are combinational from the address and the write data. presetn is asserted at any time and released on a reference edge by the chip's reset synchroniser, so its release is timed (recovery and removal) against ref_clk.

The gated clocks need no constraint of their own. OpenSTA carries ref_clk through each gate's clock arc, so the flip-flops behind a gate are timed against ref_clk with the gate's delay in their latency, and the gate's Liberty cell (`clock_gating_integrated_cell : "latch_posedge"`) adds a setup and a hold check of its enable against the rising edge. The timing runs print these checks in their logs.

### Crossings

| From | To | Constraint | Reason |
|---|---|---|---|
| div (Gray count registers) | ref_clk (first synchroniser flop) | max delay 5.0 ns without clock latency, no hold check | the bits must arrive within one divider period of each other so that a sample is off by at most one count |
| wide, hi, lo | ref_clk (first synchroniser flop) | max delay 5.0 ns without clock latency, no hold check | asynchronous comparator flags, whose wire to the first flop is bounded |
| presetn | div | false path | the release comes at any phase of div, and only differences of the count are used, so a missed edge or a disturbed count at the release does no harm |

## Figures

The figures below are from `signoff sim signoff/khatune.toml flow` on commit 40f7632, routed layout with parasitics extracted by OpenRCX. The column before is `python3 flow/flow.py` on commit a4c10e4, the logic with a combinational array code and no clock gates, with only the arrival report of flow/flow.py and flow/timing.tcl added.

| Figure | Value | Before | Limit |
|---|---|---|---|
| route_violations | 0 | 0 | 0 at most |
| antenna_violations | 0 | 0 | 0 at most |
| setup_slack_slow_ns | 0.1937 | 0.0657 | 0 at least |
| hold_slack_slow_ns | 0.4806 | 0.4854 | 0 at least |
| setup_slack_fast_ns | 1.4384 | 1.4774 | 0 at least |
| hold_slack_fast_ns | 0.1072 | 0.1098 | 0 at least |
| derate_pct | 5 | 5 | 5 at least |
| power_mw | 3.2895 | 7.4065 | 18 at most |
| fine_spread_ns | 0.793 | 5.566 | |
| cpu_s | 2883.3 | 3047.1 | |
| wall_s | 1622.7 | 2175 | |

The synthesised netlist holds 4730 cells, 836 of them flip-flops, and the two clock gates. CTS puts 442 flip-flops behind the band search's gate and 71 behind the settings' gate. After placement, buffering and filler insertion the block occupies 55,155 µm² of its core (36 %).

The worst setup paths at the slow corner are port paths of the APB read: pwdata to pslverr (0.194 ns) and paddr to prdata (0.294 ns). The worst hold path at both corners is a shift of the fine modulator's dither LFSR (0.107 ns at the fast corner). The enables of the two clock gates meet their setup checks with 0.88 ns or more (the settings' gate, from pwdata through the write decode) and their hold checks with 0.95 ns or more, at both corners.

### Arrival spread

fine_spread_ns is the latest arrival of the slow corner's late analysis less the earliest arrival of its early analysis, over the eleven outputs fine[7:0] and dith[2:0], with the clock's latency and the 5 % derate included. It bounds the window in which the array and dither lines can change after the reference's falling edge. Every one of these lines now leaves a falling-edge flip-flop through an output buffer. The late arrivals lie between 8.56 and 8.96 ns and the early ones between 8.17 and 8.26 ns, so most of the 0.793 ns is the derate and the difference between the early and late clock paths of one line (fine[0] alone spans 0.70 ns), and the lines differ by 0.40 ns at most in one analysis.

Before, the array lines arrived between 7.73 and 9.52 ns through the decrement of the word's copy, and the dither lines' earliest arrival, 3.95 ns, came through start's multiplexer from the rising edge.

### Power

The power is OpenSTA's estimate with both clocks at 100 MHz, as in lock, and its default activity of 0.1 on the data inputs, propagated through the logic, with the enables of both clock gates set to zero activity and zero duty, as in lock with the bus idle. With the enables left at their propagated default activity the estimate is 3.3011 mW, so the figure hardly depends on that setting. The clock network, with the two gates, takes 1.81 mW, the flip-flops' own internal power 1.32 mW and the rest of the logic 0.17 mW. Before, the clock tree took 3.83 mW and the flip-flops 3.39 mW, all 835 of them clocked on every reference cycle.

## CPU

The bench took 2883 s of CPU on two threads on a machine shared with other runs, and the run before the change 3047 s on the same machine. An earlier run of the logic before the change on a quieter machine took 1160 s (commit 7331cff), of which detailed routing took 841 s and global routing 233 s. Pin access analysis alone takes about 180 s of CPU each time it runs, and it runs three times: in global routing, in detailed routing, and again when the antenna check after detailed routing adds a diode. The three timing runs take about 20 s together. A lower core utilisation (30 % against 40 %) and a margin of 30 % on the antenna repair after global routing were tried. The first cut the detailed route by about 1 CPU-minute and is kept. The second did not stop the antenna check after detailed routing from adding a diode and rerouting, and was dropped.
