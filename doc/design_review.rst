Design review
=============

The findings below come from the design review of the plan, held before any circuit was designed on the requirements and the plan alone. Each finding is a case that failed in the plan as first written, with the fix that the plan now carries and the test or run that covers it. Four findings from a second review, after the first loop and the change to separate dither cells, follow in their own table, then the findings of a third and fourth review on the landed logic, model and corners, and a set of cases found by reading the plan and the specification. "Exists" names a test or run in the project now; "pending" names the part that will hold it, which stands in ``signoff/pending`` until it exists.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - N = 10.5 at tt: the band search sets the ring to 1.05 GHz, but a loop closed with the divider at N_int = 10 aims at 1.00 GHz, beyond the ±1.1% that vctrl reaches. It slips, the retry fails and calibration fails, for every fraction above about 0.06.
     - high
     - The divider divides by N_int only inside the search's count windows. Its modulator is reset and started on the loop-close edge, so a fractional channel closes at its own frequency.
     - Exists: the loop bench closes on N = 10 + 1/128 with the divider's modulator started on the loop-close edge (rows lock_typical and lock_corners). The logic bench's cold starts on 9.0, 10 + 1/128, 10.5, 11.99 and 12.0 reach the lock flag 47.8 µs after reset, and the model bench's lock_time holds the same starts at every corner (model, make model at tt, ss and ff on 2026-12-21).
   * - 2
     - A fine code adds a fixed capacitance, so its frequency step grows as f². At ff on the 0.9 GHz band 125 codes reach 8.3% against 10% drift, and at ss on the 1.2 GHz band code 1 steps 3.0 MHz. No single unit passed both with ±25% spread.
     - high
     - Ring drift is held within 5% by the bias current's temperature coefficient, and the fine unit grows with the MIM bits, so its relative step stays within ±20% over the bands in use.
     - Exists: the ring bench's rows fine_step (codes 1 to 3, 252 to 255 and every carry on the fastest and slowest bands in use) and fine_drift (reach from mid code over the drift at -40, 27 and 125 °C on every band in use), at every corner. fine_step is met (1.18 MHz at tt, 1.47 MHz at ss and 1.11 MHz at ff). With the ring current's own generator fine_drift is met at tt (1.87) and missed at ss (0.74) and ff (0.69), and pending, because no one coefficient suits the three corners (ring_bias_tc).
   * - 3
     - The MIM search compared the target with band centres, so it could keep a band whose reach ends short of the target (centres 0.90 and 1.10 GHz, N = 10.6). The retry repeated the same choice.
     - high
     - The MIM band is decided against the midpoints between centres, and a retry after a pinned mid search moves one MIM band.
     - Exists: the logic bench's band_gaps case (targets between neighbouring band centres, locked on the first band) and the same targets in the model bench's lock_time at every corner.
   * - 4
     - Writing the mode "tracking frozen" while locked restarted the sequence, swept clk_out up to about 1.3 GHz and dropped the lock flag for about 60 µs.
     - medium
     - Freeze and release act at the next reference edge with no restart. Only a ratio change or an integer/fractional change restarts. clk_out is gated off until the first lock.
     - Exists: the logic bench's freeze_and_release case (lock held, fine word and its dither kept).
   * - 5
     - wide entered the reference domain raw, so a 5 ns up-leading error was never sampled and a dn-leading one raced the sampling edge. hi and lo chattered with the modulator's ripple on vctrl.
     - medium
     - wide is held in the detector until a reference rising edge has sampled it. wide, hi and lo pass two-flop synchronisers, the window comparator senses the C1 node, and the tracker acts on a majority of four samples.
     - Exists: the detector's bench with up- and dn-leading errors of 2, 4, 5, 7 and 9 ns, the window comparator on vc1, and the logic bench's chattering_window case (the tracker moves only on a majority).
   * - 6
     - Pump mismatch folds the divider modulator's noise into in-band fractional tones: 3% mismatch at N = 10 + 1/128 gives about −38 dBc after peaking.
     - medium
     - up and dn within 1% near vmid, and the spur figure carries near-integer channels and a 2% mismatch allowance.
     - Exists: the pump bench holds the match within 3% at vmid ± 0.45 V and 1% at vmid at every corner (rows pump_match and pump_match_mid) and the offset spread over 30 mismatch samples (pump_offset_sigma, 17.4 ps), and the model bench's spur over the plan's channels with a 2% mismatch allowance (-40.7 dBc at tt).
   * - 7
     - The fine word parks at code 128, the array's major carry, and the modulator toggles across it. With the MSB 0.2% off, the dither makes a −33.5 dBc tone near 1 MHz.
     - high
     - Every bank bit is built from repeated unit cells, for a carry error within 0.1 LSB, and the model takes its per-code steps from the ring bench.
     - Exists: bits of repeated units, the ring bench's carry errors (within 0.26, 0.46 LSB at tt and ff on the resized ring, benches/ring.py at commit b97e5b1, schematic), and the model's spur with the array law fitted at its corner and the crossing and dither time steps that the model bench measures there. The dither toggles three separate cells, so the array's carries move only with the tracker.
   * - 8
     - With the detector's half-period delay the planned filter had about 49° of margin, and at ss with Icp·Kvco 60% high peaking reached 3.6 dB.
     - medium
     - R1 ≈ 40 kΩ, C1 ≈ 25 pF, C2 ≈ 0.4 pF, third pole near 50 MHz, Icp·Kvco within ±40% over corners.
     - Exists: the model bench's bandwidth and peaking at every corner (2.32, 1.48 and 3.16 MHz, 0.86, 0.92 and 0.90 dB at tt, ss and ff, model bench at commit edee944 for tt and ss and in the CI run of d067cf8 for ff, before the ring current generator). The loop bench's phase-step agreement between the model and the settling run (step_agreement) is 8.5, 8.0 and 9.2 % at tt, ss and ff (loop bench at commit ec92c3c). On the resized ring the model bench gives 2.78, 2.58 and 2.65 MHz with 0.84, 0.95 and 0.96 dB, and the phase-step agreement is 9.2, 7.6 and 11.1 % against the settling run (the clean-clone CI of commit 31fa483) and 11.1, 10.4 and 12.8 % against the whole transistor loop (make loop-full at commit 5babd39).
   * - 9
     - CI time: the ring bench as one process per corner took about 40 minutes and the critical path 62 to 78 minutes against an aim of 30.
     - high
     - Codes stepped inside one transient, one ring job per MIM band, fine steps at the carries and ends only, the loop bench fitting only the band in use, and the two-run form if the loop passes 30 minutes a corner.
     - Exists: the loop's two-run form, whose longest ngspice run is the 5 µs settling run, the loop bench's model fit of the band in use from its own code search and the model's blocks deck run beside it, the ring bench with one job per MIM band and codes stepped inside one transient, and each bank bit simulated as one unit with its kit devices multiplied. Each command bench prints its CPU and wall time, and .ci/run prints the wall time of the tests and of the sign-off.
   * - 10
     - Coverage had no margin: 1.6 GHz × 0.75 = 1.20 GHz at ss and 0.7 GHz × 1.25 = 0.875 GHz at ff before wiring, and 5% of wiring fails range_high.
     - medium
     - Bands reach 0.65 to 1.75 GHz at tt, MIM centres about 26% apart, mid step 0.5 to 0.65%, MIM overlap at least 8%.
     - Exists: the ring bench's range rows at every corner on the drawn ring's extraction: 0.621 to 1.346 GHz at tt, 0.469 to 1.052 GHz at ss and 0.850 to 1.811 GHz at ff (signoff run of commit af75dbc, extracted). range_high and cover_gap miss at ss and stand in the pending list with three recorded sizings.

Findings after the first loop
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 11
     - The first ring locks 1.0 GHz at ss only on its fastest MIM band at mid 37, and its ss top is 1.393 GHz with 3 fF of wire on each stage node. An extracted ring at 0.45 to 0.8 of its schematic then tops out at 0.63 to 1.11 GHz, so range_high fails once the ring is drawn.
     - high
     - Every ring net carries a wire load from a floorplan, and with those loads the fastest code reaches at least 1.44 GHz at ss and the slowest at most 0.9 GHz at ff.
     - Exists: the ring bench's range rows with the floorplan's wire loads. The resized ring of the band cover and fine reach (findings 19, 20, 25 to 27) gives 1.244 GHz at ss and 0.887 GHz at ff (benches/ring.py at commits 61b0ed3 and b97e5b1, schematic), so range_high was met but the 1.44 GHz that leaves room for layout was not. The drawn ring meets ring_top (1.535, 1.242 and 1.957 GHz at tt, ss and ff, `signoff run signoff/ring.toml` at commit b7bdfb6, extracted), but in the ring bench, with its bias block at 125 °C and vctrl at vmid, its fastest code at ss runs at 1.052 GHz (signoff run of commit af75dbc, extracted), so the layout took what the margin was kept for and range_high is unmet (pending, ring_top_margin).
   * - 12
     - The ten-cycle transistor run restarted the divider's modulator from reset. At 10 + 1/128 its first overflow comes at cycle 16, so all ten cycles ask for a modulus of 10 and a late or stuck p passes. A correct loop given a small positive offset also ends with net dn charge, because the fraction alone moves each divider edge 7.8 ps earlier.
     - high
     - The transistor run starts from a state of the settling run's modulators at which the ten cycles ask for two moduli at least, prints the sequence, and judges the correction by the difference between runs with offsets of +150 ps and −150 ps from the same state.
     - Exists: the loop bench's transistor run, which loads both modulators with the settling run's state, prints the moduli of its ten cycles, counts the ring edges of every divider period against p, and compares the filter charge of the +150 and -150 ps runs. The planted fault divider_p1_keeper_strong (the p1 latch's keeper at minimum length, so p1 never reaches the divider) fails that run at tt: its counts came to 8 and 9 where 10 and 11 were asked for, and lock_typical read 0 (`signoff sim signoff/khatune.toml loop --corner tt` on a patched copy of commit 1f17673, schematic). The fault is now aimed at the divider bench, the shortest that catches it: its divider_counts row read 37 wrong counts of 48 at 1.75 GHz at tt (`signoff sim signoff/khatune.toml divider --corner tt` on a patched copy of commit 7ce1eae, schematic), in 2.5 CPU-minutes against about 30 for the loop bench.
   * - 13
     - A retry after a failed acquire started after the whole first attempt and repeated the mid search, settle and lock detection, so lock came at 113 µs or later.
     - medium
     - A reach check over M/8 at the mid end code, a retry that starts at the mid search, a 4 µs settle, and an acquire that ends at its first loss indication, about 97 µs in all.
     - Exists: the logic bench's retry_after_failed_band case (lock flag 83.3 µs after reset) and a first acquire that runs out its time (89.0 µs), and the model bench's lock_time over the same starts at every corner (89.0 µs).
   * - 14
     - Twelve ring jobs on eight cores run in two waves, the loop waits for its fit, and the first loop's code search alone took 532 to 636 s of CPU, so the last corner's chain was about 33 minutes before the flow and faults.
     - low
     - The code search runs in one ngspice process, and the budget is taken as the critical path from measured CPU time.
     - Exists: the code search and ring fit as one transient in one ngspice process that stops for each trial (86 to 109 s of CPU at tt, benches/loop.py on 2026-12-22), and the wall and sampled CPU time of every bench run printed by .ci/run.

Findings on the landed logic, model and corners
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 15
     - The clean-clone CI run takes 79 minutes on 8 cores and 589 CPU-minutes, so a 2-core machine can't end it within 120 minutes. The model bench's ring decks repeat most of the ring bench's sweep, and the model's fault reruns the whole model bench.
     - high
     - The ring bench sizes each count from the code's own period, measures the control range at every 16th mid code and runs its temperatures in one process a band. The model holds each code from its own operating point, measures only what it fits and checks, and the carry bench is gone. The loop's settling run takes its divider edges as events and steps up to 200 ps between them. .ci/run gives the ring and model benches a quarter of the cores each.
     - Exists: .ci/run prints each bench run's wall and sampled CPU time and the sign-off's whole CPU. Bench runs on 2026-12-22 (schematic, on a loaded machine): ring 420 to 703 s of CPU a corner, model 646 to 853 s, loop about 440 s at tt. Pending: the budget itself, judged from the CI run (ci_cpu_budget).
   * - 16
     - model_fine_step compared the model's dither-cell step with the two holds it was fitted from, so no change to the ring could fail it.
     - high
     - The model's array step at codes 1 and 253 and at the carries, and its cell step, are judged against holds at codes the fit did not use on the fastest and slowest bands in use, with the check's own repeatability printed beside it.
     - Exists: the model bench's fine_step_error_pct and fine_step_repeat_pct. On the resized ring +3.48, -0.89 and +2.99 % at tt, ss and ff, repeat within 0.61 % (benches/model.py at commit 486e790, model against schematic), so the row is missed at tt and ff and stands in signoff/pending with its three attempts.
   * - 17
     - The model's carry and dither time steps were typed-in figures from one earlier run, so the spur row followed no change to the ring.
     - high
     - The model bench measures both at its corner and the fit takes them from the same run.
     - Exists: the model bench's carry_error_ps and dither_step_ps, which enter its spur (-40.68 dBc at tt on the resized ring, benches/model.py at commit 486e790).
   * - 18
     - The carry bench measured band 1 mid 39 at every corner, where no channel locks at ss or ff, and its count window held 15 slots of one state and 14 of the other, which reads about -0.1 ps with no step at all.
     - medium
     - Crossings and toggles at the loop's code for 10 + 1/128 on the fastest and slowest bands in use, with vctrl at vmid and osc loaded as in the core, spread evenly over the ring's cycle and fitted with a period for each state.
     - Exists: khatune.ringmeasure.switch_steps with pytest cases of a known zero and a known non-zero step, and the row carry_crossing on the model bench's figure (missed at every corner, see case 2 of the second reading).
   * - 19
     - The range rows took only the slowest and fastest code of the whole ring and the overlap row stayed inside one MIM band, so a gap between bands passed. At ff 1.2 GHz lay in band 2 alone, so a retry after band 2 failed could not lock (lock_time 200 µs).
     - high
     - Rows cover_gap and retry_gap on the ring bench, held at zero, and the MIM and mid tiers re-sized to meet them.
     - Exists: ring.cover_gap_pct and ring.retry_gap_pct, 0 at tt, ss and ff on the resized ring (benches/ring.py at commits b97e5b1 and 61b0ed3, schematic), and the model bench's lock_time of 88.99 µs at every corner with the forced retry (benches/model.py at commit 486e790).
   * - 20
     - With one ring current coefficient the drift was 3.9, 11.0 and 9.3 % at tt, ss and ff, and the fine array reached only 8.1 and 6.4 % from mid code at ss and ff.
     - high
     - The stage's pull-up is 72 µm and the MIM switches 8 µm, so the stage's drift depends less on the corner (the standard-threshold pull-up no longer sets the speed at ss, and the MIM switch no longer decouples its capacitor when hot), and the fine unit is 1.5 µm, sized for reach.
     - Exists: the ring bench's fine_drift, 3.13, 1.06 and 1.10 at tt, ss and ff with drifts of 2.79, 8.41 and 7.01 % (benches/ring.py at commits b97e5b1 and 61b0ed3, schematic), met; the plan's 1.2 times is not (ring_top_margin). The dither's jitter waits for the noise estimate (fine_carry_skew).
   * - 21
     - The logic bench released the model's detector on the edge that closed the loop, while the chip's flop releases it after that edge, and the two drove vctrl toward opposite rails.
     - medium
     - The harness releases the model's detector after the closing edge.
     - Exists: the logic bench's cold starts (lock flag 47.8 µs after reset) and a pytest case on the release order.
   * - 22
     - The case of a calibration that can't succeed forced wide high for the whole case, so it tested a stuck detector.
     - medium
     - The case runs with the model's own flags on N = 12 with every ring period scaled so that no band reaches the target.
     - Exists: the logic bench's calibration_fails case (cal_fail 88.6 µs after reset, output gate never open).
   * - 23
     - The logic's verdict was taken at tt alone, and at ss and ff the model bench printed other misses to stderr, so a start that locked on a wrong band passed.
     - medium
     - The model bench runs every logic case with its corner's fit and prints the misses as a row.
     - Exists: the project's row logic_misses on model.logic_misses, 0 at tt, ss and ff on the resized ring (benches/model.py at commit 486e790).
   * - 24
     - A cal write during a search changed the count window and band gaps under the running search, and a tracker interval write could stall tracking for up to 4,095 cycles.
     - medium
     - log2 M and the gaps are latched at the start of each search, and the tracker's terminal compare acts at once on a shorter interval.
     - Exists: the logic bench's cases cal_write_during_search (during the MIM decision and the mid search) and tracker_interval_write, which fail on the earlier RTL.
   * - 25
     - Bands are evenly spaced in period, not in ratio, so with the mid step held to 0.65 % the mid range allows a MIM step of at most 179 ps for the cover between centres.
     - high
     - The mid unit is 2 µm long and the MIM unit 7.4 µm, so each MIM step in period stays within half the mid range plus the control voltage's reach.
     - Exists: the ring bench's retry_gap_pct (0 at every corner), range_low (0.887 GHz at ff), range_high (1.244 GHz at ss) and band_overlap (98 % or more), benches/ring.py at commits b97e5b1 and 61b0ed3, schematic.
   * - 26
     - At ss no fine step within 2.5 MHz could reach 1.2 times the 11 % drift.
     - high
     - The drift is brought down first, by the stage, and the step sized from it.
     - Exists: fine_step 1.69, 1.77 and 1.65 MHz and fine_drift 3.13, 1.06 and 1.10 at tt, ss and ff (benches/ring.py, schematic). The plan's 1.2 times at ss and ff is not reached and is listed (ring_top_margin).
   * - 27
     - A larger fine unit loads s1 even at mid code, and the top at ss falls toward 1.23 GHz before layout.
     - high
     - The stage grows with the units (205 starve devices, 72 µm pull-up). Three stronger stages reached 1.33 to 1.59 GHz at ss but took the slowest code at ff over 0.9 GHz.
     - Exists: range_high at ss, 1.244 GHz on the schematic (benches/ring.py at commit 61b0ed3) and 1.052 GHz on the extraction (signoff run of commit af75dbc). Pending: range_high, cover_gap and ring_top_margin, with three sizings on the schematic with the extraction's loads recorded in doc/failures.md.
   * - 28
     - The CPU budget per bench was far under the measured cost, the carry steps sat in two benches, and an unmerged extracted ring runs about ten times slower than the schematic.
     - high
     - Budgets from measured CPU, the carry and dither steps in the model bench alone, faults on short decks.
     - Exists: .ci/run's CPU per bench run and in all. Magic's extraction of the drawn ring holds 2,723 devices, which `layout/merge.py` merges into 464 lines, and the benches simulate that netlist: ring_top at tt took 17 s of CPU on it against 304 s on Magic's flat netlist (commit dc54855). The ring bench on it took 902 to 1575 s of CPU a corner in a run shared with other work (signoff run of commit af75dbc).
   * - 29
     - A row asking that all of 0.9 to 1.2 GHz lie in two MIM bands can't pass at the range ends.
     - medium
     - Single cover over 0.9 to 1.2 GHz (cover_gap), and cover by both bands only between neighbouring centres (retry_gap).
     - Exists: the two rows as written, both 0 at every corner on the resized ring.

Cases from a second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A slipping loop makes up pulses only. An up error of 3 to 5 ns sets wide at 3 ns, and clearing it at the 5 ns falling edge hides it from the sample at 10 ns, so the lock detector can count clean cycles on an unlocked ring.
     - high
     - wide is cleared only at the falling edge after a rising edge has sampled it, and set dominates.
     - Exists: the detector's bench pfd_wide with errors of 2, 4, 5, 7 and 9 ns of both signs, sampled by a kit flip-flop on the reference's rising edge, and the project's row wide_flag on it at every corner (met at tt, ss and ff in signoff sim runs of 2026-12-20).
   * - 2
     - The tracker rests beside the fine array's major carry, and 20 ps of turn-off skew over the 128 units that swap there gives a −32 dBc tone at 1.56 MHz that settled per-code steps do not show.
     - medium
     - The case held, and more strongly than written: with the fine lines driven straight from the logic, each loaded by its own weight, one crossing moved the ring by -30.5 ps at tt. Each fine line now has the same driver and the same load inside the ring (dummy switch pairs), so the eight lines switch together. The phase step of a crossing is still to be carried into the model's spur and jitter.
     - Exists: the project's row carry_crossing (at most 1.37 ps either way, which keeps the slowest beat at -35 dBc before the loop), now measured by the model bench at the loop's code for 10 + 1/128 on the fastest and slowest bands in use, as the mean of 16 crossings spread over the ring's cycle. It misses at every corner on the resized ring (-13.56, -19.27 and -6.35 ps at tt, ss and ff, benches/model.py at commit 486e790, schematic), because crossings late in the ring's cycle move it by 10 to 25 ps, and it stands in signoff/pending. The earlier figures (-0.91 ps at tt) came from crossings at one phase of the cycle. The carry is crossed only when the tracker moves the code, and the model's spur takes the measured step. Pending: switching the lines in a quiet part of the cycle or segmented upper fine bits, and the crossing step in a jitter estimate (fine_carry_skew).
   * - 3
     - A ratio change after lock restarts the search while clk_out stays on, so the clock tree sees up to about 1.3 GHz during the mid trials, and keeps a wrong frequency on calibration failure.
     - medium
     - Close the output gate before a restart changes the coarse code, and open it only at lock. Keep it closed on calibration failure.
     - Exists: the logic bench's ratio_change_after_lock case (the gate shuts before the coarse code moves and clk_out shows no edge until the new lock, 47.8 µs after the write), and the planted logic fault gate_open_on_restart, which that case catches.
   * - 4
     - The ss corner is at 125 °C and ff at −40 °C, so drift taken from the two end temperatures alone misses a curved drift (for example 1.00 GHz at both ends and 1.04 GHz near 40 °C).
     - medium
     - Run the ring bench at −40, 27 and 125 °C at every process corner, take drift as the spread of the fitted curve, and ramp the model on that curve.
     - Exists: the ring bench runs every band in use at -40, 27 and 125 °C at each corner and takes the drift as the spread of the quadratic through the three points (row fine_drift). Pending: the model's ramp on that curve (temperature_ramp).
   * - 5
     - A cold start that needs the band retry takes 59 + 45 = 104 µs against 100 µs, and a MIM capacitor 10% high can send a target near a midpoint into the wrong band.
     - medium
     - Count M cycles at the mid end code nearest the target before the mid search, and change MIM band there if the target is out of reach.
     - Exists: the logic's reach check at the mid end code nearest the target, the logic bench's retry_after_failed_band case (83.3 µs) and the model bench's lock_time with the same start at every corner (89.0 µs worst).

Findings on the drawn ring, the flow, the ramp and the package
---------------------------------------------------------------

These findings come from two further reviews: one of the landed drawn ring, flow, ramp and package, with two Magic extractions at the kit's corner styles, and one of the plan as changed after it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 30
     - One nominal extraction of the drawn ring was simulated at every corner, so the ss corner's high capacitance never reached its wiring. With the kit's high style s1 carries 352 fF, not 243, and the fastest code at ss runs near 0.96 GHz.
     - high
     - ``make ring-layout`` extracts the ring at nominal capacitance for tt, in Magic's high style for ss and in its low style for ff, merges each, and every bench that holds the ring simulates its own corner's netlist (``build/extracted/CORNER/ring.spice``).
     - Exists: the ring bench prints the wiring on s1, s2 and s3 read from the netlist it simulates. At ss it reads 352.3, 155.1 and 152.2 fF, the fastest code 0.959 GHz and cover_gap 21.4 % (``signoff sim signoff/khatune.toml ring --corner ss`` at commit 57f94af, extracted). The ss rows that fall with it stand in signoff/pending.
   * - 31
     - No layout of the present ring meets both ends of the range. Its fastest code runs 2.17 to 2.20 times its slowest at each corner, against about 2.9 that the ss top and ff bottom ask with each corner's wiring.
     - high
     - The range is set as a ratio of switched to fixed capacitance, sized from a period model fitted at each corner before the ring is drawn again.
     - Exists: ``khatune/period.py`` and ``make period-fit``, with the fit and three sizing attempts in doc/period_model.md and doc/failures.md. The model puts the need at a control reach about 1.16 times today's with a stronger stage, and the best attempt missed the ff bottom by 1.1 %. Pending: the ring drawn again from it (range_high, cover_gap and the rows at ss that follow them).
   * - 32
     - The ring current falls by about 1,900 ppm/K at every corner, while the ring at a fixed current asks for 2,100 at tt, 3,550 at ss and 150 at ff, so the ring drifts 10.4 % at ff against a fine reach of 7.2 %.
     - medium
     - A ring current coefficient that follows the process by itself, and the fine reach evened over the bands in use.
     - Pending: fine_drift at ff, and the drift at the crossings in ``make crossings``.
   * - 33
     - At the 127/128 carry the units turning off release through a weaker pull-up while the ones turning on pull down, and the fine code came from a decrement with no register, so the lines crossed a carry at different times.
     - medium
     - Every fine and dither line and p come straight from a flop. Each unit's bottom is to be released as fast as it is pulled down.
     - Exists: the registered lines in ``rtl/fine_dither.sv`` and the flow bench's fine_spread_ns, 0.793 ns against 5.566 ns before (flow bench at commit 40f7632). Pending: the faster release in the ring, and carry_crossing.
   * - 34
     - The ring's flicker comes from the bias diode and mirror, copied into all three stages alike, so nothing cancels.
     - medium
     - Four times the gate area on the bias diode, mirror and starve devices, and a filter of 1 MHz or less on the ring current's mirror gate.
     - Pending: the ring drawn again with them, and jitter_stretch.
   * - 35
     - The jitter estimate mapped ring devices to stages by schematic names, which the extraction does not have, so every stage device counted as shared.
     - medium
     - Devices are mapped to their stages by their nets, and an unmapped ring device stops the estimate.
     - Exists: ``khatune/model/stages.py`` with tests on a netlist in the extraction's names. The model bench prints the devices of each stage (239, 69 and 67 on the stages, 87 shared) and 23.24 ps at tt, of which the ring gives 17.71 ps, 17.65 of it from the shared bias path (model bench at tt at commit f8db0c8, extracted).
   * - 36
     - model_fine_step misses at the carries, where the error follows the mid code in use, because the carries are held only at mid 32.
     - medium
     - Hold the carries at mid 0 and 63 as well, and fit each top bit's coupling to the mid code.
     - Pending: model_fine_step.
   * - 37
     - The ramp's second channel was chosen by least fine reach on a grid, which ignores where the start word sits.
     - low
     - Choose it by least margin, scanned near the search's switch points.
     - Pending: the ramp's channel choice.
   * - 38
     - logic_failures runs on the committed typical parameters, not on parameters that CI makes.
     - low
     - Take them from the same run, or say so in the row.
     - Pending: the logic bench's parameters.
   * - 39
     - A restart on the last cycle of a running search let the sequencer take the old search's done, so the loop closed on the new search's start codes.
     - medium
     - A restart or a disable aborts the search and clears its done, and the search's clock gate opens on the start and abort pulses.
     - Exists: the logic case restart_at_search_end, with the ratio written at every offset within ±3 cycles of the search's end and mim and mid held still while hold is low. It fails on the earlier RTL and passes now (logic bench at commit fc3902f, 32 cases).
   * - 40
     - The package's command took bandwidth, spur and jitter on other codes than the lock time, and the ff ramp on codes that the search does not choose.
     - low
     - Codes from the search's twin everywhere.
     - Pending: the package's codes.
   * - 41
     - The logic burned 7.41 mW, most of it in the clock pins of idle flops and the clock tree.
     - medium
     - The band search and the registers are clock-gated with the kit's gate cell.
     - Exists: the flow bench's power_mw, 3.29 mW with both gates shut as in lock (flow bench at commit 40f7632, routed logic).
   * - 42
     - Documents that disagree with the RTL or the runs, a cal field wider than the cold start allows, and a derate row that echoes the SDC.
     - low
     - Generate the register table, limit or state cal's range, and read the derate from the timing run.
     - Pending: the documents and the derate row.
   * - 43
     - A ring current coefficient switched after the band search moves the ring 2.5 to 3.4 % off its code, beyond the control reach.
     - high
     - No coefficient changes after the first mid count.
     - Pending: the ring current that follows the process. The present logic changes no coefficient at all.
   * - 44
     - The code found can't tell process from supply and temperature, so no digital choice from it can set the drift coefficient.
     - high
     - A coefficient that follows the process by itself.
     - Pending: the drift at ff 1.71 V 125 °C and tt 1.89 V −40 °C in ``make crossings``.
   * - 45
     - A filter on the ring's bias lines would sit in vctrl's path, and no model or run saw the control path's pole.
     - high
     - The control path's time constant is measured at each corner and carried as a pole by the model and the settling run's behavioural ring. The filter goes on the ring current's mirror gate, ahead of vctrl's injection.
     - Exists: the control deck, with tests on known poles, in the model bench (control_tau_ns) and the loop bench. On the drawn ring it reads 7.65 ns at tt, against 3.21 ns on the schematic (model bench and ``khatune.model.fit --control`` at commit 1851e2b). Pending: the filter, and a control path at 3 ns or less.
   * - 46
     - A mid step enlarged to the overlap floor would put the search's residual at the whole control reach, and the binary mid bank's steps are uneven.
     - medium
     - Half the largest step plus one count plus 0.1 % at most 0.7 of the control reach, and each mid step within 0.2 of the mean.
     - Exists: the ring bench's acquire_ratio, 0.777 at ss (commit 57f94af, extracted). Pending: even steps in the ring drawn again, and a model case with the target on the largest step's midpoint.
   * - 47
     - The carry row takes the mean of the step over the ring's cycle, but the lines switch on the reference clock, whose phase sweeps the cycle on a fractional channel.
     - medium
     - Print the step at the worst phase beside the mean, and let the model's ramp and spur take the step by phase.
     - Exists: the model bench's carry_worst_phase_ps and each crossing by phase. Pending: the model's ramp and spur taking the step by phase.
   * - 48
     - At ss and 1.2 GHz the gate's second latch, open only while osc and osc_4 were low, stayed shut, so clk_out ran with oen low.
     - high
     - It opens from the osc_4 fall to the osc_2 rise.
     - Exists: the outbuf bench.
   * - 49
     - The upper head of each poly resistor segment had its contact at the poly's end, inside the nitride poly cut by 0.095 µm against licon.15's 0.1 µm, and signoff's DRC does not hold that rule.
     - medium
     - Both heads place the contact 0.08 µm inside 2.16 µm of poly, as Magic's resistor contact does, and the project checks licon.15 on the drawn GDS.
     - Exists: ``layout/rules.py`` in ``make ring-layout``, and a planted resistor head in ``make test``.
