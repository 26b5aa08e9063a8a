Design review
=============

The plan was reviewed before any circuit work by reviewers who had only the requirements and the plan.
Each case below was shown with numbers, and the plan was changed before design. A second review of the
plan added cases D1 to D3. The last column says whether the test or run that covers a case exists in the
project yet; every case without one is on ``signoff/pending``.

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
     - filter bench yes, model no
   * - R2
     - With the MASH running, 1 to 3.5 ps rms of filtered quantisation moves the 64-cycle average
       frequency by 6 to 20 ppm rms, so a fractional channel never stays within 20 ppm
     - blocks settling
     - The settling row is judged on the noiseless model with an exact fractional divider; the figure with
       the MASH running is printed beside it
     - model ``settle_us`` and ``settle_mash_us``
     - no
   * - R3
     - Gain trim from 256-cycle counts at ratio 8 sees only 17 to 22 counts between 0.2 and 0.4 V, and an
       in-place retune kept the old trim, so the bandwidth landed at 3.3 or 6.8 MHz
     - blocks bandwidth
     - Counts over 1024 cycles, trim recomputed from the stored Kvco and the new N on every retune, pump
       trim 2.5:1, V-to-I local gain within ±7%
     - model bandwidth after band search and after retunes; logic bench on the trim code
     - no
   * - R4
     - A binary band search at vc_mid stops on one side of the target, and a third of the channels between
       adjacent band centres then need vtune of 0.09 or 0.55 V
     - blocks lock on those channels
     - Count the neighbouring band after the binary search and keep the nearer centre in ratio;
       CAL_ERROR when the target lies outside f(0.15) to f(0.45) extrapolated from the gain counts
     - logic bench at every band edge on ss and ff tables
     - no
   * - R5
     - Ring current from iref (1/rspread) into bank capacitors (cspread) moves a band by 0.74 at ss and
       1.43 at ff from passives alone, more than a 3-bit bank can cover with 25% overlap
     - blocks range or overlap
     - The ring's fixed current comes from a switched-capacitor reference of the bank's capacitor type,
       so passives move a band centre by ±5% at most; seven thermometer capacitors for near-geometric steps
     - model bench oscillator table at ss and ff (``osc_*`` figures); passives-against-transistors crossings
       outside CI
     - table yes, crossings no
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
     - tables yes, loop runs in part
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
     - buffer yes, logic no
   * - D2
     - The planned lock detector counts div_clk over 64 reference cycles and accepts ±1. With the output
       1% low every window reads 63 or 64 (a 20-window count of the rule, run in Python, gave only 63 and
       64), so lock is set with a 10,000 ppm error and never cleared, and a 200 MHz retune also never
       drops lock
     - false lock report
     - A running difference of div_clk and ref_clk counts kept across windows, lock when it stays within
       ±1 for 1024 cycles, loss of lock when it drifts further, lock cleared on every FREQ write
     - logic bench with a 1% frequency error and with a retune
     - no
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

Changes found during the first design
-------------------------------------

These changed the plan while the blocks were drawn. They have not had a review of their own yet.

- The pump's servo acts on the pump's own UP and DN devices between pulses rather than on a separate replica.
  With a 15 mV offset per device, a separate replica and the main pair form four independent groups, and a
  replica servo then does no better than plain mirrors.
- Sixteen trim codes cannot span 2.5:1 in steps of 5% or less (1.05^15 = 2.08). The pump keeps the 2.5:1
  range with binary weighting, so the steps run from 10% at the lowest code to 4% at the highest.
- The V-to-I runs from vdd, not vreg. A gate input at vtune = 0.45 V and a PMOS source-gate voltage do not fit
  under 0.5 V.
- With the fixed ring current following C and the tuning current following 1/R, the span S − 1 scales as
  1/(rspread × cspread), that is ×0.69 at ss and ×1.56 at ff, so S cannot stay within 1.25 to 1.45 at both.
- The ring runs at 0.25 to 0.37 mA against the 5 mA the plan budgeted, which leaves the ring's phase noise
  unestimated and at risk until the noise budget exists.
