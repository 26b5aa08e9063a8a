# pumice-tile

pumice-tile is a fractional-N charge-pump PLL that clocks one tile of a many-core accelerator. It multiplies a 250 MHz reference to 2.0 to 4.0 GHz on the ASAP7 predictive FinFET kit (low-threshold devices) at 0.7 V ±5% from -40 to 110 °C. A regulator gives the ring oscillator its own 0.50 V rail, and a current-steering charge pump with a servoed dummy branch keeps UP and DN matched across the control range. The analog blocks are transistor schematics in xschem with hand-written SPICE above them, the control logic is SystemVerilog, with the MASH modulator running inside the transistor loop through ngspice's d_cosim, and a Python phase-domain model fed by the block benches gives the loop's dynamics, spur and jitter.

```
 ref_clk ──►┌─────┐ up/dn ┌──────────┐ vctrl ┌──────────┐ vtune ┌─────────────────────┐   ┌────────┐
            │ pfd ├──────►│ cp, trim ├──────►│ 3rd-order├──────►│ V-to-I, 4-stage ring├──►│ outbuf ├──► clk_out
        ┌──►└─────┘       │ + servo  │       │ filter,  │       │ 3-bit cap bank      │   └───┬────┘
        │                 └────▲─────┘       │ ctrim    │       └─────────▲───────────┘       │ clk_mmd
        │ div_clk              │ trim, force └──────────┘                 │ vreg, band        │
        │   ┌──────────────────┴────────────────────────────┐       ┌─────┴─────┐             │
        └───┤ mmd 4..31 (TSPC 2/3 cells) ◄── p[4:0] ── MASH ◄┤       │ ldo, bias │◄── iref     │
            └──────────────────────────────────────▲────────┘       └───────────┘             │
                                                   └──────────────────────────────────────────┘
```

## Results

All figures are from schematic netlists; nothing is extracted yet, and no row comes from the model, which is not built. "CI" is the run of `bash .ci/run` on a fresh clone of commit 4b715b5 on 2026-12-20, with the shared folder beside it, on 8 cores; it ended with SIGNOFF OPEN (every failing row is on the pending list) and exit code 0. "ff sim" is `signoff sim signoff/pumice-tile.toml BENCH --corner ff` at commit 8b98453 the same day, with the oscillator table's step at 4 ps, as committed now.

| Row | Limit | tt | ss | ff | Run | Status |
|---|---|---|---|---|---|---|
| lock_typical (loop.locked) | 1 | 1 | | | CI, loop bench, two-run form | met |
| lock_corners (loop.locked) | 1 at every corner | 1 | no table | check run failed: no operating point, and a collapsed time step after the supply ramp | CI, loop bench | open |
| range_low (model.osc_fmin_ghz) | ≤ 2.0 GHz | 1.573 | no table | 1.594 | CI, model bench | open at ss |
| range_high (model.osc_fmax_ghz) | ≥ 4.0 GHz | 4.778 | no table | 5.599 | CI, model bench | open at ss |
| band_overlap (model.osc_overlap_pct) | ≥ 25% | 60.1 | no table | 81.2 | CI, model bench | open at ss |
| supply_ripple (supply.fdev_pct) | ≤ 0.5% | 1.591 | 5.474 | 2.315 | CI, supply bench | open |
| static_phase_error (integer.spe_ps) | ≤ 25 ps | 11.86 | no table | 6.60 | CI, integer bench, 4.0 GHz, mismatch seed 1 | open at ss, and the runs near the ends of the control range are not built |
| power (integer.power_mw) | ≤ 32 mW | 3.11 | | | CI, integer bench, transistor run at 4.0 GHz, seed 1, started from a supply ramp | met |
| mmd_count_errors (mmd_counts.count_errors), the project's own row | 0 | 0 | 0 | 0 | CI, divider count bench at 4 GHz | met |
| mmd_count_coverage (mmd_counts.changes_missing), the project's own row | 0 | 0 | 0 | 0 | CI, divider count bench | met |
| bandwidth, phase margin, settling, jitter, spur, model agreement | | | | | the phase-domain model is not built | open |
| logic bench, reset, flow violations, slack | | | | | the logic other than the MASH is not built | open |

At tt the loop's check run on transistors (CI) counted all nine divisions it could pair right against the MASH words, and all of the PFD's pulses wider than 10 ps moved the filter charge their way. It started from the operating point, where the divider's first division has an arbitrary count; there it lost a cycle, which the PFD's UP pulses were pulling back over the ten cycles. The settling run locked with a mean phase error of −14.9 ps at vtune 0.271 V. The check run cost 16.67 CPU seconds per simulated ns, so a whole 600 ns lock run on transistors would take about 2.8 hours a corner; the loop bench at tt took 3292 CPU seconds in all, its settling run 1513. The CI run took 3775 s of wall time, and its log lists each bench's CPU time. At ss the oscillator does not oscillate cleanly at 0.665 V and 110 °C, so the model, loop and integer benches refuse the corner (doc/failures, "Oscillator table at ss is noise"); at ff the loop's check run found no operating point and its supply-ramp start stopped on a collapsed time step.

![Oscillator bands at tt](doc/img/tuning_tt.png)

![Lock transient at tt](doc/img/lock_tt.png)

Both plots are from the CI run named above (schematic) and are drawn by pumice/plots.py (`make plots`, or `python3 -m pumice.plots FOLDER` for another run's spec folder): the tuning curves from the model bench's oscillator table at tt, the lock transient from the loop bench's settling run at tt. That run keeps the PFD, pump, filter, bias and regulator on transistors and the ring and divider behavioural; its per-cycle phase error carries the MASH's quantisation of a few ring periods, and lock is judged on the mean of 32-cycle windows.

## How the loop is verified

A whole lock run on transistors costs 10.6 CPU seconds per simulated nanosecond at tt at a 2 ps step (schematic, measured on the loop deck while the benches were split; 13.8 in the loop bench's own check run under load), and longer steps collapse on the ring's edges, so the 600 ns that the loop needs to settle would take close to two hours a corner. The loop and integer benches therefore use the specification's two-run form, with the runs of a bench side by side.

- The check run puts every block on transistors, with the MASH in d_cosim, and starts from the preset band, vtune and oscillator reference. A 24 ns lead-in finds the divider's first edges, and the run proper starts with the reference moved onto them. Six reference cycles in, the reference is held back by 2 ns, half a cycle, so the divider leads and DN pulses must pull the loop back after the UP pulses of the first half. The run passes when every division counts the word that the divider loaded for it, and when UP and DN pulses wider than 25 ps each appear at least twice and each go the right way at least three times in four (the charge on the filter's large capacitor rises for UP).
- The settling run keeps the PFD, pump, filter, bias and regulator on transistors, replaces the oscillator and divider with behavioural blocks fitted to this corner's oscillator table, and runs 600 ns. It passes when the last two 32-cycle windows show no slip, a mean phase error within 100 ps that moves less than 20 ps, and vtune inside 0.15 to 0.45 V moving less than 2 mV.
- loop.locked is 1 only when both runs pass.
- The phase-step run is the settling run with the reference advanced 100 ps at 392 ns. Its response is the per-cycle phase error less that of the settling run, so the MASH's quantisation cancels. The phase-domain model is given the same step from the settled vtune, on the same oscillator band and the pump table at the run's trim code, with an exact divider, and loop.agree_pct is the largest difference of the two responses over 200 ns as a share of the transistor response's peak. The comparison runs on the settling form at every corner, since the whole transistor deck would cost over half an hour a corner for 200 ns.
- The integer bench runs the settling form in integer mode at the ratio and band whose vtune lies nearest 0.16, 0.30 and 0.44 V (bands 0, 1, 2 and 5), each with a named mismatch seed, and at tt a transistor run locked at 4.0 GHz whose supply current is averaged over its last eight reference cycles.

Before the cells existed the loop was closed on behavioural stand-ins with the cells' ports (benches/behavioural/blocks.sp), and the blocks were then swapped for their transistors one at a time. doc/swaps.md records each stage.

## Control logic

The logic in rtl/ is synthesisable SystemVerilog, one module a file, on ref_clk with a div_clk domain for the MASH and the count. The sequencer enables the bias and the regulator, waits 2 µs, trims the filter capacitors from the replica RC timer, searches the band with vctrl forced to vc_mid, counts at vc_lo and vc_hi for the gain, sets the pump trim, closes the loop and opens clk_out only after the lock detector has seen 1024 reference cycles within one count. A new FREQ inside the band retunes in place with the trim recomputed, and one outside it reruns the search with clk_out gated. A target that no band holds ends in CAL_ERROR with the loop open and clk_out gated. Every crossing between the two clocks goes through a two-flop synchroniser on a Gray count or a toggle. The register map and the sequence's timing are in doc/datasheet.md.

model/calibration.py is the one Python reference of band search, gain trim and RC trim, in the logic's integer arithmetic. The phase-domain model calibrates with it, and the logic bench checks every calibration the RTL makes against it, fed with the counts the RTL measured.

The logic bench (benches/logic) is cocotb on Icarus, closed around a plant that turns band and vtune into a ring frequency by interpolating the committed oscillator tables (model/tables, written by `make tables`) and generates div_clk from the integrated ring phase. Its cases are lock from reset across 8.0 to 16.0, a search that cannot succeed, targets at every band edge of the ss and ff tables, retunes inside and outside the band, the lock detector with the output 1% off and across a retune, the override and bad register writes. A separate Icarus testbench counts the top's outputs that are unknown after reset.

## Phase-domain model

model/ steps the loop once per reference cycle on the block tables of one corner, interpolated and never fitted, with the PFD's state carried across cycles and the filter advanced exactly. model/README.md describes it and its figures. The noise budget (model/noise.py, model/noise_bench.py) takes the ring's phase noise from 30 charge kicks in one transient and from .noise at 16 bias points across the cycle, and the pump, filter, regulator and bias noise from .noise, each through its own transfer function of the model's loop gain. The jitter it prints is an estimate from simulated sensitivities and device noise, since ngspice has no periodic noise analysis and its devices are silent in transient.

## Running it

The project needs `signoff`, the sign-off command installed on the design machines (`signoff help`), together with ngspice 45, xschem, Icarus Verilog, Yosys and the ASAP7 kit under `$PDK_ROOT`. cocotb comes from PyPI with the other Python packages. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything that failed is on the pending list, which CI prints.

On a fresh machine:

```
make setup     # Python packages, block netlists from the schematics, the MASH and settling images
make check     # pytest, then signoff run signoff/pumice-tile.toml over every bench and corner
```

| Target | What it does |
|---|---|
| `make lock-typical` | the closed loop alone at tt |
| `make logic` | the logic bench and the reset test |
| `make synth-logic` | Yosys synthesis of the logic, for a cell count |
| `make tables` | oscillator and pump tables at tt, ss and ff into model/tables |
| `make supply-paths` | ripple on each block's vdd pin alone, at every corner, as a diagnostic outside CI |
| `make swaps` | the behavioural-to-transistor swap sequence at tt, rewriting doc/swaps.md |
| `make plots` | the PNG files in doc/img from the last sign-off run |

## Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells, one block a file, with the project's FinFET symbols in cells/sym |
| spice/ | the analog top level, pumice_tile |
| rtl/ | SystemVerilog control logic and the MASH modulator |
| benches/ | ngspice benches of each block and of the loop; behavioural stand-ins in benches/behavioural, the d_cosim wrapper in benches/cosim, the logic bench in benches/logic |
| model/ | the phase-domain model, its noise budget, the calibration reference and the committed tables |
| pumice/ | bench scripts that signoff runs, lock judgement, measurement code, the MASH reference |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest cases; inputs the project writes are in tests/cases |
| doc/ | datasheet, design review, swap record, failure notes, plots |
