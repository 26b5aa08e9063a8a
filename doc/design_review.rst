Design review
=============

The plan was reviewed before any circuit work by reviewers who had only the requirements and the plan.
Each case below was shown with numbers, and the plan was changed before design. A second review of the
plan added cases D1 to D3, the review of the first closed loop added E1 to E8, and the review of
the model's inputs added H1 to H5, the review of the layout step and the model's inputs added I1 to I6, and the review of the flow, the faults and
the model's inputs added J1 to J5. The last column says
whether the test or run that covers a case exists in the project yet; every case without one, and every
case whose run still misses, is on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 18 6

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - R1
     - The first filter (C1 1.5 pF, C2 15 pF, third pole at 20 MHz) kept only 36 to 39 degrees of phase
       margin at tt and 18 to 31 degrees at ss once the half-cycle sampling delay, the V-to-I pole and an
       R·C spread of 0.64 to 1.44 were counted. A 2.0 to 2.2 GHz step at ratio 8 then slipped a cycle and
       missed the 1 µs settling limit.
     - blocks phase margin and settling
     - C2/C1 = 40 and the third pole at 80 MHz (C1 0.5 pF, R2 7 kΩ, C2 20 pF, R3 10 kΩ, C3 0.2 pF), with a
       3-bit capacitor trim set at start-up from the replica RC timer, holding R·C within ±10%
     - model ``pm_min_deg`` and ``settle_us`` at every ratio with R·C at both ends before trim; loop filter
       AC bench (benches/loop_filter_ac.sp)
     - yes: filter bench, and the model bench's ``pm_min_deg`` and ``settle_us`` at every corner (57.8 degrees or more at tt, ss and ff with the wider pump trim, signoff sim of the model bench at c492a3a)
   * - R2
     - With the MASH running, 1 to 3.5 ps rms of filtered quantisation moves the 64-cycle average
       frequency by 6 to 20 ppm rms, so a fractional channel never stays within 20 ppm
     - blocks settling
     - The settling row is judged on the noiseless model with an exact fractional divider; the figure with
       the MASH running is printed beside it
     - model ``settle_us`` and ``settle_mash_us``
     - yes: model bench ``settle_us`` and ``settle_mash_first_us`` (CI run of 885a2a2)
   * - R3
     - Gain trim from 256-cycle counts at ratio 8 sees only 17 to 22 counts between 0.2 and 0.4 V, and an
       in-place retune kept the old trim, so the bandwidth landed at 3.3 or 6.8 MHz
     - blocks bandwidth
     - Counts over 1024 cycles, trim recomputed from the stored counts and the new N on every retune at
       the ring's slope where the loop will sit (a parabola through the lo, mid and hi counts), pump trim
       (10 + 3 × code) × iref/18, a 5.5:1 range, V-to-I local gain within ±7%
     - model bandwidth after band search and after retunes; logic bench on the trim code
     - yes: model bench bandwidth after start-up and retunes, 4.03 to 5.74 MHz at tt, ss and ff (signoff sim at c492a3a); logic bench retune_inside_band; tests/test_gain_trim_rtl.py
   * - R4
     - A binary band search at vc_mid stops on one side of the target, and a third of the channels between
       adjacent band centres then need vtune of 0.09 or 0.55 V
     - blocks lock on those channels
     - Count the neighbouring band after the binary search and keep the nearer centre in ratio;
       CAL_ERROR when the target lies outside f(0.15) to f(0.45) extrapolated from the gain counts
     - logic bench at every band edge on ss and ff tables
     - yes: logic bench on the repaired ring's tables at tt, ss and ff (model/tables from the cells of 79f5db9)
   * - R5
     - Ring current from iref (1/rspread) into bank capacitors (cspread) moves a band by 0.74 at ss and
       1.43 at ff from passives alone, more than a 3-bit bank can cover with 25% overlap
     - blocks range or overlap
     - The ring's fixed current comes from a switched-capacitor reference of the bank's capacitor type,
       so passives move a band centre by ±5% at most; seven thermometer capacitors for near-geometric steps
     - model bench oscillator table at ss and ff (``osc_*`` figures); passives-against-transistors crossings
       outside CI
     - table yes at every corner (CI run of 885a2a2); crossings yes outside CI (``make crossings`` at b261e19,
       datasheet), passing at three crossings and finding no operating point at ss and -40 °C
   * - R6
     - The ring needs about 5.4 mA against a 3 mA regulator rating, and vreg 0.55 V left 78 to 95 mV of
       headroom at the ss ripple trough, so PSRR at 50 MHz fell to 12 to 16 dB
     - blocks supply ripple at ss
     - vreg 0.50 V, rating 6 mA including the output buffer's first stage, Cout up to 800 pF, PSRR at least
       20 dB at 50 MHz at the ss trough
     - supply bench (``supply.fdev_pct``); regulator AC bench from 0.1 to 6 mA (benches/ldo_ac.sp)
     - yes
   * - R7
     - A 15 mV offset per device over 16 instances leaves σ(ΔI/I) of UP against DN at 11 to 15%, which
       times a 120 ps reset pulse gives 13 to 18 ps of static phase error at 1σ
     - risks static phase error
     - Replica servo through the dummy-branch amplifier for σ(ΔI/I) of 3% or less; reset pulse 60 to 80 ps
       at ss; budget held at 3σ
     - pump tables with 8 named seeds (``model.cp_mismatch_worst_pct``); integer loop runs with named seeds
     - tables yes (seeds drawn in Python); integer runs with named seeds yes, started in lock from a quiet lead-in (4.79 ps at tt, signoff sim at bc80648)
   * - R8
     - One loop bench with five transistor runs needs 60 to 70 CPU minutes a corner, and lock judged by the
       detector adds 1 µs a run, past CI's time
     - blocks CI
     - Separate loop and integer benches; lock judged from phase error and vtune; CPU per simulated ns
       measured by the first loop; the two-run form where a lock run passes 30 minutes a corner
     - ``loop.cpu_s_per_ns`` and each bench's CPU time in the CI log
     - yes
   * - D1
     - During band search the ring is forced to vc_hi and counted for 1024 reference cycles. A band whose
       centre is 4.0 GHz then runs at 4.0 × 1.3^(1/3) = 4.37 GHz, and a higher band near 4.8 GHz, for 4 µs,
       and nothing in the sequence gated clk_out. A single enable on the output buffer that also stopped
       clk_mmd would have stopped the divider and the search with it.
     - overclocks the tile
     - The output buffer's en is a glitch-free gate on clk_out alone, and clk_mmd always runs. The
       sequencer must close the gate before any band search and open it after lock
     - output buffer bench with en toggled at random phase (benches/outbuf_duty.sp); the sequencer's part
       waits for the logic bench
     - yes: buffer bench, and every case of the logic bench checks clk_out opens only in lock
   * - D2
     - The planned lock detector counts div_clk over 64 reference cycles and accepts ±1. With the output
       1% low every window reads 63 or 64 (a 20-window count of the rule, run in Python, gave only 63 and
       64), so lock is set with a 10,000 ppm error and never cleared, and a 200 MHz retune also never
       drops lock
     - false lock report
     - A running difference of div_clk and ref_clk counts kept across windows, lock when it stays within
       ±1 for 1024 cycles, loss of lock when it drifts further, lock cleared on every FREQ write
     - logic bench with a 1% frequency error and with a retune
     - yes: logic bench lock_detector_one_percent_off and lock_detector_across_retune pass
   * - D3
     - A bypassed 2/3 cell keeps toggling in an arbitrary state, so when the modulus crosses 7/8 or 15/16
       the re-entering cell can make the first division wrong by several cycles, while the loop still
       forces div_clk to 250 MHz and the output frequency is wrong
     - wrong output frequency in fractional mode
     - Bypassed cells are held at the state a running cell has at the modout edge, and the extension is
       decoded from the same modulus word and loaded on the same modout edge
     - transistor divider count bench at 4 GHz through 7→8, 8→7, 15→16, 16→15, 4→31, 31→4 and jumps
       across both boundaries (benches/mmd_counts.sp with benches/mmd_counts.py), rows
       ``mmd_count_errors`` and ``mmd_count_coverage`` of the project's configuration at every corner
     - yes
   * - E1
     - The ring had a stable state with ph[k] = phb[k], because the crossover makes each side an even loop
       of eight inverters. At ss the table deck's operating point left the tail off, and as the tail came up
       the ring settled at ph0 = phb0 = 0.464 V; a 10 µA × 20 ps kick decayed within 0.5 ns, so the table
       timed rounding noise
     - blocks range at ss and every loop at ss
     - A start-up hold on a switched-capacitor counter clocked by ref_clk keeps ph1 and phb0 at vreg and
       the tail turned down until the second or third reference edge (6.6 to 6.8 ns), then releases the
       ring from a differential state; matched dummies keep both sides' loads equal
     - model bench start-up runs in bands 0 and 7 from a bias ramp and from the forced common-mode state at
       every corner, at least 300 mV peak to peak at 16 to 20 ns, else "latched" (``osc_start_swing_mv``);
       every table run refuses a band with less swing
     - yes
   * - E2
     - Ripple reached the ring through the bias taps (vc_mid 3.4 mV, vref_ldo 2.8 mV for 20 mV on vdd)
       and the oscillator's uncascoded vdd-side sources (0.74%), not through the regulator (0.06%)
     - blocks supply ripple
     - Every vdd-side source in the bias block is cascoded, the copies' mirror gates are filtered, and the
       copies of vref_ldo and vc_mid that feed the regulator and the oscillator (vc_mid_vco) are RC-filtered
       (200 kΩ, 8 pF); band search's taps stay unfiltered. In the oscillator the ripple reaches the ring
       through the reference copy NPF, whose gate follows the servo output g (12% of the vdd ripple).
       Cascoding the oscillator's vdd-side sources moved the supply figure only from 2.104 to 2.089% at tt
       and slowed the reference past the ss table's check, so the cascodes were withdrawn
     - bias ripple run in the supply bench (``bias_vref_ldo_ripple_mv``, ``bias_vc_mid_vco_ripple_mv``, at
       most 0.2 mV); ``make supply-paths`` (split-pin run, outside CI)
     - bias and regulator yes, oscillator path still misses
   * - E3
     - ``supply.fdev_pct`` was the peak of per-period estimates during the reference's start-up at a 4 ps
       step, 1.07% with no ripple at all
     - wrong figure for supply ripple
     - The figure is the peak of the periodic deviation fitted at 50 MHz and its harmonics with offset and
       slope over four whole ripple periods at a 1 ps step, after a settling check of the reference, with a
       control run without ripple that must read under 0.05%
     - tests/test_measure.py on synthetic FM records; supply bench's ``control_pct``
     - yes
   * - E4
     - The V-to-I's local gain varied by ±12.5% once settled, because the 1:10 tail mirror ran with its
       drain near triode against its diode's 0.31 V
     - risks bandwidth
     - A follower and amplifier hold the diode's drain at the ring's tail drain, mirror devices at 84 nm.
       The current gain now holds within ±2.7%, but the ring's df/dvtune still spreads 8.7 to 11.8% and the
       tail drain reaches only 0.114 V
     - model bench ``osc_current_gain_spread_pct``, ``osc_gain_spread_pct``, ``osc_tail_drain_min_v``
     - yes, figure still misses
   * - E5
     - The oscillator's switched-capacitor reference had no DC definition and settled in 90 to 120 ns, so
       figures were taken while it moved and the loop's operating point failed at ff
     - wrong figures, no operating point at ff
     - A switched DC path on the reference node during the start-up hold, capacitors not clocked until
       release, a faster servo (16-fin pair, 4 pF). Loop decks preset the reference by .ic on the nodes
       that do not over-constrain it; power is averaged in lock over the last eight reference cycles
     - every oscillator deck checks the reference moved less than 1 mV between two 10 ns windows before
       a figure (``osc_ref_settle_ns``); integer bench ``power_mw`` from a run released into lock after a
       lead-in with vctrl forced to vc_mid, every PFD pulse of its window printed; the loop's check run at ff
     - yes; the whole transistor deck still has no operating point at ff, so the check run and the supply
       bench start there from the operating point of the deck with the ring, buffer and divider
       behavioural. The check run at ff then counts every division but gives one DN pulse against two
   * - E6
     - The leaf cells were drawn by Python scripts, so the xschem files were outputs and the reasons for
       the sizes lived in the scripts
     - unmaintainable sources
     - The scripts are removed; ``cells/*.sch`` are the sources, edited by hand or in xschem, each device with
       its reason beside it
     - the Makefile builds every netlist from ``cells/*.sch`` and stops on a missing one
     - yes
   * - E7
     - CI took 63 to 70 minutes with ss and ff failing early, the loop bench ran its runs one after the
       other, and benches that failed printed no CPU time
     - blocks CI
     - Independent runs of each bench side by side, step limits from the ring's period where the ring is
       behavioural (transistor rings keep 2 ps, since longer steps collapsed), every command bench prints
       its CPU and wall time in a ``finally`` clause. Settling and phase-step runs start in lock from a
       24 ns lead-in whose PFD reference is the divider's own output, and run 300 ns (integer) and 304 ns
       (loop); the settling form's charge tolerance removes the collapses at 5 ps. Every bench and
       corner starts at once, and the command benches' ngspice runs wait for one of eight machine-wide
       run slots, since a 20 ns divider run at tt took 90.5 CPU seconds among 17 processes on 8 cores
       against 68.7 among 7
     - each bench's CPU and wall time in the CI log; tests/test_run_slots.py
     - yes
   * - E8
     - The tt check run saw only UP pulses, so DN had never run on transistors in the loop
     - untested half of the pump
     - The check run's lead-in aligns the reference to the divider, the reference is held back by half a
       cycle six cycles later so that the divider leads, and UP and DN pulses are judged separately (at
       least two of each, three quarters the right way) on the charge of all the filter's capacitors
     - tests/test_closed_loop.py; loop bench ``up_pulses``, ``dn_pulses`` at every corner
     - yes
   * - H1
     - The model's loop filter was typed in Python (C1 0.5 pF, R2 7 kΩ, C2 20 pF, R3 10 kΩ, C3 0.2 pF, trim
       0.72 + 0.15 × code), so a change of R2 or of a capacitor slice in the schematic moved no model row,
       and no CI run called the filter's AC bench
     - model rows blind to the filter
     - The model bench reads the filter's elements from the corner's netlist of the loop_filter cell at the
       codes in use, each slice in series with its switch's resistance from the AC deck's operating point,
       and the AC bench (benches/loop_filter_ac.sp) confirms the transimpedance within 2% at 0.2, 10 and 50
       MHz at every code in use, or the model gives no loop figures
     - model bench ``filter_match_pct`` at every corner; tests/test_filter_bench.py; R2 at 5 kΩ in a copy
       moved the least bandwidth at tt from 4.77 to 3.70 MHz and the least margin from 60.2 to 54.3 degrees
       (the model on the committed tables with the filter's and the V-to-I's runs at tt, outside signoff, on
       the filter cell before its T-switches); ``filter_match_pct`` 0.327, 0.446 and 0.103% in the CI run of
       74f9fc2
     - yes
   * - H2
     - The V-to-I pole was a typed 100 MHz floor, so a tuning branch slowed to a 30 MHz pole moved neither
       the margin nor the settling
     - margin and settling blind to the V-to-I
     - benches/vco_vtoi.sp measures the pole that the ring's tail current sees at the corner, and LoopGain
       and Loop take it
     - model bench ``vtoi_pole_mhz`` at every corner; 3 pF on the V-to-I's dn node in a copy (pole 30.1 MHz)
       moved the least margin at tt from 60.2 to 51.0 degrees (the same way); ``vtoi_pole_mhz`` 326.5, 170.8
       and 880.2 in the CI run of 74f9fc2
     - yes
   * - H3
     - The transistor benches took the filter code from the corner's spreads, while the logic takes it from
       the RC timer's count, so at ff the loop ran code 6 where the chip picks 5
     - loop benches off the chip's code
     - One rule: the RC timer deck's count through the Python rc_trim that the logic bench checks against
       the RTL. The replica counts 69.97 cycles at tt, so tt took code 1 where code 2 was planned, until
       I1 reset the aim
     - loop and integer benches print ``ctrim`` and ``rc_timer_cycles``; tests/test_filter_code.py
     - yes
   * - H4
     - The jitter's pump share used a typed 80 ps reset pulse and pump code 8, though reset_ps is measured
       in the same run
     - jitter estimate off the circuit
     - The pump share takes the measured reset pulse and the jitter channel's own pump and filter codes
     - model bench at ss prints ``pump_reset_ps``, ``pump_trim`` and ``filter_ctrim``;
       tests/test_noise_pump.py
     - yes
   * - H5
     - A fault on a model row reruns the model bench at three corners, 15 to 25 minutes of wall time on
       top of CI's
     - CI time once faults are added
     - Aim the model fault at a row whose bench is short, and the other faults at bias_off, the logic bench
       and the flow
     - the CI run of 0b48fea: the logic and bias faults rerun their short benches (29 s and under 1 s a
       corner), the pump fault reruns the model bench at three corners (5,354 CPU s, 1,035 s of wall time at
       its longest) and the flow fault the flow (1,603 CPU s, 586 s); the faults took 1037 s after the
       benches' 2289 s, and CI 3357 s in all. In the CI run of 1d2de8c the pump fault's model runs took
       6,438 CPU s and 1,226 s of wall time at their longest, the faults 1228 s after the benches' 2469 s,
       and CI 3743 s in all; in the CI run of 9b4ba88, 5,952 CPU s and 1,069 s, the faults 1071 s and CI
       3201 s
     - partly: every model row comes from the model bench, which is not short, so the model fault costs
       about 20 minutes; CI stays inside 80 minutes with it
   * - I1
     - RC_TARGET (6288) aimed R·C after trim at 0.96 of nominal for a replica count of 65.5 at tt, but the
       replica counts 69.97, so tt took code 1 and R·C after trim was 0.87 of nominal, where code 2 (1.02) is
       nearer the aim
     - filter off its planned R·C at tt
     - RC_TARGET = 6717, 96 times the replica's 69.97 cycles at tt, in rtl/calibration_pkg.sv and
       model/calibration.py together; the logic bench's plant times the replica at the timer's present delays
     - the model bench prints the count, the code and ``rc_after_trim`` at every corner, held to 0.9 to 1.1
       by the project's row filter_rc_after_trim: 1.020, 1.037 and 0.941 at tt, ss and ff, codes 2, 0 and 5
       (model bench in the CI run of 1d2de8c); `make
       crossings` prints them at the crossings: 1.037 slow and cold, 0.941 fast and hot, 0.979 at both
       spread crossings (make crossings at daadf22); the logic bench checks rc_trim against the RTL at the three delays
     - yes
   * - I2
     - benches/vco_vtoi.sp passed its settled check only at its 0.30 to 0.35 V step, and the model took
       that step's pole (170.8 MHz at ss) where the top of the range gives about 134
     - margin and settling on a pole faster than the circuit's
     - The step comes at 96 ns and is held 60 ns, every step passes its check, and the model bench runs
       the bottom, middle and top of the control range and hands the slowest pole to LoopGain and Loop
     - the model bench prints the three poles (``vtoi_pole_mhz_150mv``, ``_300mv``, ``_400mv``) and the
       slowest as ``vtoi_pole_mhz`` at every corner: 439.5, 291.6 and 273.6 MHz at tt, 227.3, 160.7 and
       121.3 MHz at ss and 809.8, 1224 and 654.8 MHz at ff (model bench in the CI run of 1d2de8c), where the
       middle step alone had given 326.5, 170.8 and 880.2
     - yes
   * - I3
     - The ring's FM sidebands were measured at one channel, where vtune's tone is worst (N = 16), though
       the ring's part is 70 dB above vtune's and depends on the band and the tail current
     - spur row read at a channel that is not the worst
     - `make ring-sidebands` runs the sideband pair at every integer channel at tt, ss and ff into a
       committed table, and the model bench's sideband runs and spur row read at each corner's worst channel
     - the datasheet's table of the ring's sidebands with its commit and date (make ring-sidebands at
       d0181d4, 2026-12-24); the model bench's ``spur_ratio`` at every corner, read at N = 16 at tt and
       N = 15 at ss and ff in the CI run of 1d2de8c (spur -25.2, -41.34 and -10.72 dBc)
     - yes
   * - I4
     - With ref_clk at 4.0 ns, div_clk at 1.6 ns and 5% derate, the stock asap7 flow routes the logic with
       no violation, but with the kit's RVT cells div_clk misses setup at the slow corner by 254 ps, on the
       path from the MASH's word crossing through its three chained 16-bit adders to p[4]
     - blocks the flow's setup row
     - The MASH is pipelined: each accumulator adds the registered sum of the stage before it, the carries
       and n_int are delayed to line up, and p carries the old sequence three div_clk cycles later, which the
       divider's retiming absorbs. The Python reference, the logic bench and the d_cosim decks follow it
     - the flow bench's ``setup_slack`` and ``hold_slack`` at both corners: +0.507 and +0.772 ns of setup
       slack and +0.050 and +0.020 ns of hold slack at slow and fast, RVT cells, in the CI run of 0b48fea;
       +0.501 and +0.788 ns and +0.045 and +0.021 ns in the CI run of 1d2de8c.
       Before it, the stock flow's
       synthesis with the WC RVT Liberty and OpenSTA at 1.6 ns with 5% derate, outside CI (no placement,
       ideal clocks): div_clk setup slack −145.8 ps before the pipeline (0f8b6a9) and +572.1 ps after it
       (992e89b), the worst path now inside acc2's own adder; tests/test_mash.py holds the RTL to the
       reference and to the old sequence three cycles late
     - yes
   * - I5
     - Removing the crossing exceptions from the SDC shows only as hold slack on the reset synchroniser
       after the flow's repair, a looser clock passes every slack, and a div_clk period written in ns in
       the ps SDC reads −1401 ps at slow
     - a flow fault that slack does not catch firmly
     - The flow fault is a slip that a named slack figure catches, and the flow bench prints the periods
       that the SDC declares and fails unless they are 4.0 and 1.6 ns
     - the fault flow_div_clk_period_unit, caught by ``setup_slack`` at −1.083 ns, and the flow bench's
       rows flow_ref_clk_period and flow_div_clk_period, which hold the periods read back from the timing
       session to 4.0 and 1.6 ns (CI run of 0b48fea)
     - yes
   * - I6
     - CI read 25,850 CPU s and 3968 s of wall time on 8 cores, the model bench at ss last. The flow adds
       about 1,900 CPU s and a fault on a model row reruns the model bench at three corners, so the flow
       and the four faults take CI past 80 minutes
     - CI time once the flow and faults are added
     - Cut CPU where the rules allow (steps at 50 a cycle for frequency, settled checks in place of fixed
       settles, fewer saved nodes), start the flow first, and aim the circuit faults at short benches
     - the CI log's total bench CPU and wall time, printed by .ci/run: the CI run of d7df4a5 took 1993 s
       and 15,686 CPU s of benches without the flow and faults. With the flow started first and the four
       faults, the CI run of 0b48fea took 3357 s, 17,059 CPU s of benches and 6,986 CPU s under the faults,
       every row met before still met. With the V-to-I run at three steps in the model bench, the CI run of
       1d2de8c took 3743 s (2469 s of benches and 1228 s of faults), 17,653 CPU s of benches and 8,297 CPU s
       under the faults; the flow had held some of its four run slots idle for 714 s while it gathered the
       rest. With the flow gathering them under a claim, the CI run of 9b4ba88 took 3201 s (2092 s and
       1071 s), 16,324 CPU s of benches and 7,296 under the faults, with the same figures. With the
       oscillator current's benches added and the loop filter fault in place of the pump fault, the CI run
       of 16bf955 took 4458 s (3545 s of benches and 842 s of faults), 27,168 CPU s of benches and 2,387
       under the faults, its benches taking 1.2 to 1.6 times the CPU that the same benches of the same
       commit had taken in an earlier CI run cut off by its machine's shutdown; every figure was the same
     - yes, within 80 minutes
   * - J1
     - The spur row's channel comes from the committed ring sideband table, which nothing ties to the
       netlist: a clone with no netlists still picks N = 16, 15 and 15, and the table's channels spread by
       about ss's 6 dB of margin, so a stale table could keep a missed spur green
     - blocks a true spur row after the oscillator's rebuild
     - The table carries a sha256 of the subcircuits its deck instantiates and of the deck; the model bench
       recomputes it from its own netlist and refuses a table whose digest differs, that is garbled or has
       no digest line, or whose highest level at the chosen channel is more than 1 dB from its own run
       there. The committed table was stamped from d0181d4's own cells and deck, which give this
       checkout's digest
     - tests/test_ring_sidebands_inputs.py (a stale digest, a changed deck, garbled tables, a level off the
       table, the stamp); one sideband pair at tt through the model bench's path matched the table to
       0.00 dB on all four tones (471fd91, 614 CPU s); in the CI run of 16bf955 the model bench accepted the
       table's digest at every corner and took its channel (N = 16, 15 and 15)
     - yes
   * - J2
     - The supply bench's run labelled as the top band at 4.0 GHz is band 7 clipped at vtune 0.15 V,
       4.151 GHz at tt, while band 5 at 0.30 V makes 3.981 GHz
     - an untrue label
     - Each supply run prints its band, vtune and measured frequency, and every label says what it runs; the
       runs and the figure are unchanged
     - supply bench at tt (signoff sim at 4e510de): band 7 at 0.150 V measured 4.1508 GHz, fdev_pct 2.102%
       as in the last CI run; tests/test_supply_bench.py
     - yes
   * - J3
     - flow_drc's reason was measured on 2 cores only
     - an incomplete reason
     - The reason also cites the 8-core run: still on rule GATE.ACTIVE.S.4 at 30 minutes, 11.4 GB, on the
       routed block of the CI run of 3ad10be
     - signoff/pending, read
     - yes
   * - J4
     - The model-row fault reran the 2,700 CPU s model bench at three corners, 8,236 CPU s and 26 minutes
       of the faults' wall time, and CI read 34,278 CPU s in all
     - CI time, and no room for the oscillator's rows
     - The circuit fault that moves a row computed through the model now aims at filter_rc_after_trim, which
       the short filter_trim bench computes from the RC timer's count through model/calibration.py and the
       filter's AC-confirmed elements: C2's bit 1 slice switched by ctrim0, a copy-and-paste slip
     - filter_trim at edde385: 1.020, 1.037 and 0.941 clean, 0.720 and 1.133 at tt and ff under the fault
       (ss's code 0 closes no slice), 8 to 10 CPU s a corner. In the CI run of 41db6ed the clean filter_trim
       runs at ss and ff ran out of their 10-minute limit waiting for run slots, so the fault was not judged
       there (limits raised after it). In the CI run of 16bf955 the fault was caught at tt and ff (0.720 and
       1.133, 7 to 9 CPU s a corner), and the faults took 842 s and 2,387 CPU s, 2,309 of them the flow's
       rerun under the flow fault; CI read 27,168 CPU s of benches and 4458 s of wall time, over the 24,000
       CPU s and 70 minutes aimed at (doc/failures/ci-cpu-over-target.md). In the CI run of 0ca0cde the
       fault was caught at tt and ff (0.720 and 1.133), the faults took 646 s and 1,879 CPU s, and CI read
       22,184 CPU s of benches and 3697 s of wall time: 24,063 CPU s in all, 63 s over the target
     - yes for the fault; the CPU target missed by 63 s in the CI run of 0ca0cde
   * - J5
     - Settling reads 0.984 and 0.988 µs at tt and ss against 1.0, set by the filter's zero at 1.14 MHz; a
       linear model of the loop gives 0.72 µs with C2 at 16 pF (56.7°) and 0.60 µs at 14 pF (54.6°), and the
       rebuilt ring moves Kvco and the bands, so this margin will not survive the loop's redesign by chance
     - settling margin
     - When the loop is designed again on the rebuilt ring's tables, the zero is placed for settling at most
       0.8 µs at every corner with at least 53° of phase margin at the least bandwidth (a zero near 1.5 MHz)
     - the settling and phase_margin rows with their margins, after the loop's redesign; not built yet, and
       on signoff/pending as loop_settling_margin
     - no

Changes found during the first design
-------------------------------------

These changed the plan while the blocks were drawn. They have not had a review of their own yet.

- The pump's servo acts on the pump's own UP and DN devices between pulses rather than on a separate replica.
  With a 15 mV offset per device, a separate replica and the main pair form four independent groups, and a
  replica servo then does no better than plain mirrors.
- Sixteen trim codes cannot span 2.5:1 in steps of 5% or less (1.05^15 = 2.08). The pump first kept the 2.5:1
  range with binary weighting. At ff the ring's span of 1.85 to 1.91 then left a retune to the bottom of band
  4 (N 9.669, vtune 0.155 V) asking for code −4, and the loop ran at 9.55 MHz with 49.3 degrees. The trim is
  now (10 + 3 × code) × iref/18, a 5.5:1 range in steps of 30% at code 0 to 6% at code 15, and the gain trim
  takes the ring's slope at the target from the three tap counts.
- The random jitter estimate at ss on the repaired ring is 38.4 ps against 15 ps. Nearly all of it is the
  ring's tail current noise, mostly the thermal noise of the three 50 kΩ resistors that filter the reference
  copy's gate, multiplied by the 1:10 tail mirror. Smaller resistors load the servo's output and leave the
  reference unsettled, so the copy filter needs a buffer and the V-to-I a lower-noise design.
- The V-to-I runs from vdd, not vreg. A gate input at vtune = 0.45 V and a PMOS source-gate voltage do not fit
  under 0.5 V.
- With the fixed ring current following C and the tuning current following 1/R, the span S − 1 scales as
  1/(rspread × cspread), that is ×0.69 at ss and ×1.56 at ff, so S cannot stay within 1.25 to 1.45 at both.
- The ring runs at 0.25 to 0.37 mA against the 5 mA the plan budgeted, which leaves the ring's phase noise
  unestimated and at risk until the noise budget exists.
  The noise budget exists now (``make noise-budget`` at 8dcc53d, model estimates on schematic block runs):
  the ring's own devices give 4.4, 4.7 and 6.9 ps of jitter at tt, ss and ff, and the tail current 36.9,
  37.0 and 54.1 ps of the 37.5, 37.6 and 54.8 ps in all.
- Band 0 started at 2.018 GHz at vtune 0.15 V at ff, 0.735 V, 110 °C: the ring's current rises 3.6% with vdd.
  Bank steps 1 to 5 grew 11%, bands 5 to 7 unchanged; bench vco_fast_hot holds that crossing.
- At ss, 0.665 V, −40 °C the V-to-I's PMOS follower ran out of room above vtune 0.40 V, and retunes to a
  band's top gave 0.8 MHz and 33°. Buffers now hold xt at vtune + 0.1 V; bench model_slow_cold holds that
  crossing.
