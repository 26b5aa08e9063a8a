# Verification

Every analog block of pumice-tile is a transistor schematic simulated in ngspice at the corners of the locked limits, the control logic is SystemVerilog simulated in Icarus, and the loop's dynamics, spur and jitter come from a phase-domain model fed by block benches at the same corner. `signoff run signoff/pumice-tile.toml` runs every bench at tt, ss and ff and holds each figure to its row.

## Closed loop on transistors

A whole lock run on transistors costs 10.6 CPU seconds per simulated nanosecond at tt at a 2 ps step (schematic, measured on the loop deck while the benches were split; 13.8 in the loop bench's own check run under load), and steps of 5 ps and more collapse on the ring's edges, so the 600 ns that the loop needs to settle would take close to two hours a corner. The loop and integer benches therefore use the specification's two-run form, with the runs of a bench side by side. Their transistor runs take a 4 ps step with a charge tolerance of 1e-15, about half the time points of 2 ps. The loop bench presets band and vtune as band search would leave them: the band that holds 3.3 GHz at the vtune nearest 0.30 V, found from the two bands that the band plan puts either side of it and, where needed, their neighbours.

- The check run puts every block on transistors, with the MASH in d_cosim, and starts from the preset band, vtune and oscillator reference. A 24 ns lead-in finds the divider's first edges, and the run proper starts with the reference moved onto them. Six reference cycles in, the reference is held back by 2 ns, half a cycle, so the divider leads and DN pulses must pull the loop back after the UP pulses of the first half. The run passes when every division counts the word that the divider loaded for it, and when UP and DN pulses wider than 25 ps each appear at least twice and each go the right way at least three times in four. The charge is that on all three of the filter's capacitors, with vctrl rebuilt from the current through R2 into C2, since C2's voltage alone keeps rising after a long UP pulse while C1 hands its charge on, and then shows a short DN pulse the wrong way.
- The settling run keeps the PFD, pump, filter, bias and regulator on transistors and replaces the oscillator and divider with behavioural blocks fitted to this corner's oscillator table. A 24 ns lead-in, whose PFD takes the divider's own output as its reference so that vtune holds its preset, times the ring and the divider; the run proper then starts with its reference edges on the divider's and runs 304 ns. It passes when the last two 32-cycle windows show no slip, a mean phase error within 100 ps that moves less than 20 ps, and vtune inside 0.15 to 0.45 V moving less than 2 mV.
- At ff the whole transistor deck has no operating point. There the check run's lead-in and run proper start from the operating point of the settling form of the same deck, with every node of the bias block, regulator, PFD, pump and filter taken from it and the ring, output buffer and divider at 0 under a full supply; the oscillator's hold then keeps the ring still until the second or third reference edge, as from an operating point. The supply bench's runs at ff start the same way from the deck with its oscillator and output buffer behavioural. tt and ss converge and do not take these paths, and the log names the path each run took.
- Every loop run takes the filter code that the logic would take, the RC timer deck's count through model/calibration.py's rc_trim, and prints it (loop.ctrim, loop.rc_timer_cycles). The open filter slices' bottom plates start at vdd, where their T-switches' pull-ups leave them, since a plate held only by an off device gives the deck no operating point.
- loop.locked is 1 only when both runs pass.
- The phase-step run is the settling run with the reference advanced 100 ps at 100 ns. Its response is the per-cycle phase error less that of the settling run, so the MASH's quantisation cancels. The phase-domain model is given the same step from the settled vtune, on the same oscillator band and the pump table at the run's trim code, with an exact divider, and loop.agree_pct is the largest difference of the two responses over 200 ns as a share of the transistor response's peak. The comparison runs on the settling form at every corner, since the whole transistor deck would cost over half an hour a corner for 200 ns.
- The integer bench runs the settling form in integer mode, started in lock in the same way for 284 ns, at the ratio and band whose vtune lies nearest 0.16, 0.30 and 0.44 V inside the control range (bands 0, 1, 2 and 5), each with a named mismatch seed. At tt a transistor run at 4.0 GHz holds vctrl at vc_mid through a 26 ns lead-in while the ring and divider start, moves its reference onto the divider's edges, releases the force into lock and averages the supply current over its last eight reference cycles; the figure stands only where every PFD pulse in that window is under 200 ps.

Before the cells existed the loop was closed on behavioural stand-ins with the cells' ports (benches/behavioural/blocks.sp), and the blocks were then swapped for their transistors one at a time. doc/swaps.md records each stage.

## Oscillator current

The cell vco_current is measured alone by the vco_current bench at tt, ss and ff, on a copy of the ring's tail (the fixed and tuning groups the ring will carry) with its drains held at 0.125 V by sense sources, and with the bias block feeding ibias. It is not in the ring yet, so no loop, oscillator or supply row sees it.

- Noise: .noise of the whole tail's current and of each group's at 0.3, 1, 3 and 10 MHz at vtune 0.30 V, each frequency a run of its own whose end frequency is checked, and the whole tail's spectrum from 10 kHz to 100 MHz for the forecast.
- Ripple: 20 mV at 50 MHz on every vdd pin from 20 ns, the tail's 50 MHz tone fitted over four whole periods after one, at vtune 0.30 and 0.45 V, beside a control run without ripple that must read under 0.01%. The current must hold still before the ripple, a second fit one period later must agree within 10%, and the current's swing must be the fitted tone's, so a start-up or an oscillation gives no figure.
- Gate: hold released at 20 ns through 1 kΩ, the fixed gate against the mean of the DAC copy over the 5 ns before 40 and 140 ns after the release.
- Gain and share: a DC sweep of vtune at 0.15 to 0.45 V in 50 mV steps, and the tuning share at 0.45 V at rspread and cspread of 0.8, 1.0 and 1.2 each, with the code that rc_trim takes from the replica's count at those spreads.
- V-to-I pole: a 10 mV vtune step at 0.15, 0.30 and 0.44 V, the pole from the 63% time, with no figure while the current still swings 60 ns after the step. This was added once a step run outside the bench had shown the two loops ringing at ff at the bottom of the range (failure note "the two V-to-I loops rang at ff at the bottom of the range").
- The no_corners bench vco_current_cold builds the slow and cold crossing itself and prints the V-to-I's least room under vdd and its gain spread there.
- Outside CI the step runs were also made at the fast and hot crossing at low supply (ff, 110 °C, 0.665 V, spreads 0.8) and at vtune 0.10 and 0.50 V at tt, ss and ff, on scratch decks: no ringing, the slowest pole inside the control range 221 MHz at the slow and cold crossing and 260 MHz at the fast and hot one. No mismatch run of the cell was made.
- The forecast of the jitter and supply rows (pumice/forecast.py) was checked against today's tail: the noise bench's own tail runs at ss fed to it give 36.98 ps, the tail share of `make noise-budget` at 8dcc53d.

## Range where the ring runs fastest

Sign-off's fast corner is cold, and the ring runs fastest hot and at high supply. The no_corners bench vco_fast_hot builds that crossing itself (ff models, 0.735 V, 110 °C, R and C at 0.8) and runs the oscillator table deck in bands 0 and 7. Its rows range_low_fast_hot and range_high_fast_hot hold band 0 at vtune 0.15 V under 2.0 GHz and band 7 at 0.45 V over 4.0 GHz. `make tables` writes the whole table at that crossing, and the logic bench's case lowest_channel_fast_and_hot must lock N = 8.0 on it.

## Control logic

The logic in rtl/ is synthesisable SystemVerilog, one module a file, on ref_clk with a div_clk domain for the MASH and the count. The MASH is pipelined to one 16-bit adder a div_clk cycle, so a new word reaches p three cycles later than in a modulator without pipeline registers. The sequencer enables the bias and the regulator, waits 2 µs, trims the filter capacitors from the replica RC timer, searches the band with vctrl forced to vc_mid, counts at vc_lo and vc_hi for the gain, sets the pump trim, closes the loop and opens clk_out only after the lock detector has seen 1024 reference cycles within one count. A new FREQ inside the band retunes in place with the trim recomputed, and one outside it reruns the search with clk_out gated. A target that no band holds ends in CAL_ERROR with the loop open and clk_out gated. Every crossing between the two clocks goes through a two-flop synchroniser on a Gray count or a toggle. The register map and the sequence's timing are in doc/datasheet.md.

model/calibration.py is the one Python reference of band search, gain trim and RC trim, in the logic's integer arithmetic. The phase-domain model calibrates with it, and the logic bench checks every calibration the RTL makes against it, fed with the counts the RTL measured.

The logic bench (benches/logic) is cocotb on Icarus, closed around a plant that turns band and vtune into a ring frequency by interpolating the committed oscillator tables (model/tables, written by `make tables`) and generates div_clk from the integrated ring phase. Its cases are lock from reset across 8.0 to 16.0, a search that cannot succeed, targets at every band edge of the ss and ff tables, retunes inside and outside the band, the lock detector with the output 1% off and across a retune, the override and bad register writes. A separate Icarus testbench counts the top's outputs that are unknown after reset.

### Layout flow

The logic is placed and routed by the kit's stock OpenROAD flow with the default RVT cells (flow/config.mk, flow/run.sh, `make flow`). Synthesis maps at the slow corner, and the flow repairs setup and hold at the slow and fast corners together. The bench `flow` then times each corner in its own openroad session, which reads that corner's Liberty alone with the final database, SDC and SPEF and propagated clocks, since the flow's own reports give only the worse corner. The SDC (flow/constraint.sdc) sets ref_clk at 4000 ps, div_clk at 1600 ps and derates of 1.05 and 0.95. Each crossing between the clocks, the reset synchroniser's release by rst_n included, is held to one div_clk period with its clock latency ignored and has no hold check. The bench prints the periods that the timing session reads back, so that a clock written in the wrong unit fails its own rows as well as the slack.

| Figure | Slow | Fast |
|---|---|---|
| Setup slack | +0.507 ns | +0.772 ns |
| Hold slack | +0.050 ns | +0.020 ns |

Detailed routing ends with 0 DRC errors and 0 antenna nets. The block holds 11,402 cells (614 of them taps and 984 ties, one for each flop's set pin) in 1316.8 µm² on a 57.3 µm square die, with setup slack +0.501 and +0.788 ns and hold slack +0.045 and +0.021 ns at slow and fast (flow bench in the CI run of 1d2de8c, 1293 s of wall time and 1560 CPU s among the other benches; RC_TARGET 6717 in place of 6288 changed the synthesis, and the CI run of 0b48fea had given 11,106 cells in 1294.5 µm²). The flow took 532 s of wall time and 1481 CPU s at NUM_CORES = 4, against 852 s and 1511 CPU s at NUM_CORES = 2 with the same results (flow bench of b6e17b3, alone on the machine), so the bench runs at 4 and holds four of the machine's run slots meanwhile. It gathers them under a claim that holds single runs back until it has all four (pumice/spice.py, run_slots): in the CI run of 1d2de8c, gathering them one at a time against the waiting ngspice runs, it held those it had for 714 s before its first step, and then worked for 570 s; in the CI run of 9b4ba88, with the claim, it began 4 s after the sign-off run and took 622 s, and the benches ended in 2092 s against 2469 s. doc/img/logic_layout.png shows the routed block. The flow's KLayout DRC and LVS do not run as installed, so signoff/pending carries both as tool rows.

## Planted faults

Four slips a designer could make are kept as patches in tests/faults/, and signoff applies each to a copy of the project, rebuilds what it touches and reruns the row named in its [[fault]] entry at every corner. A fault counts only when that row turns from met to missed, so a crash or a run without a figure would not count. No patch is a switch in the product.

| Fault | Slip | Row that catches it | Clean | Under the fault |
|---|---|---|---|---|
| logic_lock_detector_reference_every_cycle | the lock detector takes a new reference difference every ref_clk cycle, so a steady error under a count a cycle never leaves its tolerance | logic_bench (the case lock_detector_one_percent_off) | 0 failures | 1 failure |
| bias_cp_off_switch_on_output | the drain of NPZ1, the switch that ties the pump branch's cascode node to vdd while en is low, is labelled ib_cp, so vdd drives the pump's bias output with the block disabled | bias_off_cp | 0.60 / 16.76 / 0.010 nA | 26,395 / 16,747 / 41,294 nA |
| loop_filter_c2_bit1_switch_on_ctrim0 | the three gates of the switch chain of C2S1, C2's 6 pF slice on ctrim bit 1, are labelled ctrim0 as on the bit 0 slice's chain it was copied from, so bit 0 closes both slices and bit 1 none of C2 | filter_rc_after_trim (the project's own row, through the short filter_trim bench) | 1.020 / 1.037 / 0.941 | 0.720 / 1.037 / 1.133 |
| flow_div_clk_period_unit | the div_clk period written in ns (1.6) in the flow's SDC, which is in ps | setup_slack (and the own row flow_div_clk_period) | +0.501 ns | −1.083 ns |

The figures are the CI run of 1d2de8c, tt / ss / ff where a row has three corners, and the setup slack at slow for the flow, except the loop filter fault's, which are `signoff sim` of the filter_trim bench at edde385 (schematic) on the clean tree and on a copy with the patch applied and `make netlists`; that fault misses at tt and ff and leaves ss, whose code 0 closes no slice, unchanged. The CI run of 16bf955 caught it the same way (0.720 at tt, 1.037 at ss and 1.133 at ff under the fault, 7.1 to 8.4 CPU s a corner), and caught the other three: bias_off_cp 41,294 nA at ff, logic_bench 1 and setup_slack −1.083 ns, in 842 s of wall time and 2,387 CPU s, 2,309 of them the flow under its fault. The loop filter fault replaced cp_trim_bit3_switch_on_trim2 (pump trim bit 3's switch on trim2, caught by bandwidth_high: 5.475 / 5.221 / 5.770 MHz clean, 10.05 / 7.41 / 10.41 MHz under the fault in the CI run of 1d2de8c), which reran the whole model bench at three corners; the filter_trim bench took 9.3, 8.0 and 8.1 CPU s at tt, ss and ff clean and 8.3, 9.2 and 8.2 CPU s under its fault. In the CI run of 1d2de8c every fault then planted was caught (signoff's faults check, 4 of 4 in 1228 s of wall time and 8,297 CPU s of bench runs). Under the pump fault the least bandwidth also fell to 1.69 and 1.78 MHz at tt and ss and the phase margin to 50.3° at tt (1.76 MHz and 48.2° in the CI run of 0b48fea, before the model took the V-to-I's slowest pole and the filter code 2 at tt). Before CI, each of the four of 1d2de8c was tried alone: the logic fault by the logic bench on a patched copy (failures 1, at 41ef32b), the bias fault by `signoff sim` of bias_off at tt, ss and ff (26,395, 16,747 and 41,294 nA at 49666cb), the pump fault by `signoff sim` of the model bench at tt (bandwidth 1.76 to 10.22 MHz and phase margin 48.2°, at 095af8c), and the flow fault by the flow bench (setup slack −1.083 ns at slow and −0.520 ns at fast, at b6e17b3, 536 s). A first pump fault, trim bit 3's mirror leg drawn at bit 2's 12 fins, moved bandwidth_low at tt from 4.78 to 3.28 MHz (d43faca), 6% under its limit, and was replaced by the firmer slip of cp_trim_bit3_switch_on_trim2.

## Phase-domain model

model/ steps the loop once per reference cycle on the block tables of one corner, interpolated and never fitted, with the PFD's state carried across cycles and the filter advanced exactly. model/README.md describes it and its figures. The model runs no simulation and imports nothing from pumice/. The benches in pumice/ measure its block tables and hand them to it: the filter's elements come from the corner's netlist with the switches' resistance from the filter's AC runs, which must agree with the model's impedance within 2% at 0.2, 10 and 50 MHz, the V-to-I pole from its own run, and the ring's own FM sidebands at fref and 2 fref from oscillator runs at the spur channel with ref_clk at 50% and 45% duty, which the spur figure adds to vtune's tone. The spur channel is the integer channel whose ring sidebands are worst at that corner in the committed table of `make ring-sidebands` (model/tables/ring_sidebands.csv), so the spur row and the ring_sideband rows are read there, and without that table the model bench gives no spur figure. The table carries a sha256 of the netlist text and deck it was measured on (the subcircuits the sideband deck instantiates, with their children, from the cells netlist, and the deck as pumice/oscillator.py writes it, without comments and each run's band, vtune and duty); the model bench recomputes it from its own $SIGNOFF_NETLIST and deck and gives no spur figure, saying why, for a table whose digest differs, that is garbled or has no digest line, or whose highest level at the chosen channel and corner, the level that ranks its channels, differs from the highest of the bench's own sideband runs there by more than 1 dB; the bench prints all four tones against the table (tests/test_ring_sidebands_inputs.py). The noise budget (model/noise.py, pumice/noise_bench.py) takes the ring's phase noise from 30 charge kicks in one transient and from .noise at 16 bias points across the cycle, the tail current's noise from .noise on the whole oscillator cell without its ring (reference, V-to-I, servo and mirror, with the bias block feeding it), and the pump, filter and regulator noise from .noise, each through its own transfer function of the model's loop gain. The pump's share takes the measured PFD reset pulse and the jitter channel's own pump and filter codes. The jitter it prints is an estimate from simulated sensitivities and device noise, since ngspice has no periodic noise analysis and its devices are silent in transient.

## Findings behind the results

The model's inputs in the CI run of 1d2de8c: filter_match_pct 0.268, 0.446 and 0.103% at tt, ss and ff against 2%; the RC timer's count 69, 100 and 44 picks filter codes 2, 0 and 5 against RC_TARGET 6717, which leaves R·C after trim at 1.020, 1.037 and 0.941 of nominal (the project's row filter_rc_after_trim, 0.9 to 1.1, which now reads the filter_trim bench's figure from the filter's AC-confirmed elements, the same three at edde385; with RC_TARGET 6288 tt took code 1 and 0.87); and the V-to-I pole, from steps at vtune 0.15, 0.30 and 0.40 V that each pass the deck's 1% settled check, 439.5, 291.6 and 273.6 MHz at tt, 227.3, 160.7 and 121.3 at ss and 809.8, 1224 and 654.8 at ff, of which the model takes the slowest (in the CI run of 74f9fc2 the middle step alone gave 326.5, 170.8 and 880.2). The three V-to-I runs cost 269, 282 and 271 CPU s at tt, ss and ff. The ring's sideband runs and the spur row are read at each corner's worst integer channel in the committed table of `make ring-sidebands` (d0181d4): N = 16 at tt and N = 15 at ss and ff.

The spur misses at tt and ff for the ring's own FM, whose fix is the same rebuild of the oscillator's current. Jitter, supply ripple and lock at ff are each missed after three recorded attempts, every one of which stalled on the oscillator's current path: the 1:10 tail mirror carries the switched-capacitor reference's noise, ripple and reference-edge steps into the ring. They stay pending with their best figures until the oscillator's current is rebuilt with a split tail off the reference clock. signoff/pending gives every open row's reason.

The oscillator starts from its hold at every corner (ph0 − phb0 of 663 to 693 mV at 16 to 20 ns, from a bias ramp and from a forced common mode) and its reference settles by 34.5 to 40 ns. The ring's span is 1.41 to 1.43 at tt, 1.28 to 1.30 at ss and 1.85 to 1.91 at ff. The pump trim's 5.5:1 range and the gain trim at the ring's local slope hold the bandwidth at 4.0 to 5.7 MHz after every start-up and retune at all three corners. Every static phase error run starts in lock from a quiet lead-in and settles within its 284 ns. The power figure is averaged over the last eight reference cycles of a transistor run released into lock at 4.0 GHz. The jitter estimate at ss is dominated by the ring's tail current noise (see the datasheet's limits), and the supply figure by the oscillator's own reference copy. CPU and wall time of each bench are in the CI log. Every bench and corner starts at once, and the command benches' ngspice runs wait for one of eight machine-wide slots (pumice/spice.py), one a core. The CI run of 74f9fc2 took 3179 s of wall time, that of 1326eae 4121 s (the model bench at ff ending last after noise runs that the bench no longer makes there), and that of 0828641 3652 s, the model bench at ss ending last (3608 s). The CI run of d7df4a5 took 1993 s, with the benches' own CPU time adding up to 15,686 s and the shell's count for every process it ran, setup and pytest included, 15,443 s. Its longest benches were the model at ff (1959 s) and the integer bench at ff (1930 s). The cuts behind it are the supply and divider count decks at 3 ps (failure notes "Supply bench's fitted deviation moves at a 4 or 5 ps step" and "Divider count deck collapses at ff with a 4 or 5 ps step"), the loop's transistor runs at 4 ps with two preset bands and the 284 ns static phase error runs ("Loop and integer benches too slow for CI"), and the model bench's runs and sections side by side ("Model bench ended CI last").

With every wire load doubled (`make wireload`, schematic), every row that has a figure at both loads and is met with normal loads stays met, except lock at tt, where the transistor check run starts from two long divisions and sees no DN pulse. The power run at tt gives no figure. The top of the range falls by 5 to 6% (band 7 at 0.45 V reads 4.793 GHz at ss), and settling at ss reads 0.968 µs. The datasheet's wire-load table gives every row at every corner with its margin at both loads. At the crossings of the corners (`make crossings`) every block works except the oscillator and output buffer decks at ss and −40 °C, which find no operating point, and under 8 mismatch seeds at every corner (`make mismatch`) the PFD's UP against DN delay stays within 4.3 ps, and the divider counts every checked division right, 25 to 29 a run over 400 clock periods, through every required word change, 4 to 31 and back included (`make mismatch` at d81d032). doc/datasheet.md gives the tables and the runs behind them.

## Plots

![Oscillator bands at tt](img/tuning_tt.png)

![Lock transient at tt](img/lock_tt.png)

![Lock transient at ff](img/lock_ff.png)

![Model settling at ss](img/settle_model_ss.png)

![Phase noise by source at ss](img/phase_noise_ss.png)

The tuning curves at tt, the lock transients (the settling runs at tt, ss and ff, doc/img/lock_*.png), the model's settling plots at tt, ss and ff (doc/img/settle_model_*.png, the worst 200 MHz step of each corner) are drawn by `make plots` (pumice/plots.py) from the folder of the CI run of 1326eae. The closed-loop phase noise by source at tt, ss and ff (doc/img/phase_noise_*.png, model estimates) is drawn by `make noise-budget` at 8dcc53d. The tt and ff model runs of that folder were voided by signoff for their noise decks, but their oscillator tables and settling records are those of the landed run.
