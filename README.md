# pumice-tile

pumice-tile is a fractional-N charge-pump PLL that clocks one tile of a many-core accelerator. It multiplies a 250 MHz reference to 2.0 to 4.0 GHz on the ASAP7 predictive FinFET kit (low-threshold devices) at 0.7 V ±5% from -40 to 110 °C. A regulator gives the ring oscillator its own 0.50 V rail, and a current-steering charge pump with a servoed dummy branch keeps UP and DN matched across the control range. The analog blocks are transistor schematics in xschem with hand-written SPICE above them, and the MASH modulator is SystemVerilog that runs inside the transistor loop through ngspice's d_cosim.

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

A whole lock run on transistors costs about 17 CPU seconds per simulated nanosecond at tt (16.67 in the CI run's check run, schematic), so the 600 ns that the loop needs to settle would take close to three hours a corner. The loop and integer benches therefore use the specification's two-run form. The check run puts every block on transistors, with the MASH in d_cosim, starts from the preset band, vtune and reference voltages, and runs ten reference cycles. It passes when every division counts the word that the divider loaded for it and, of the pulses wider than 10 ps that an ideal tri-state PFD makes from the run's reference and divider edges, at least three quarters move the charge on the filter's large capacitor their way (UP raises it). Near lock this is the direction of the phase error; where the divider's arbitrary first division from the operating point costs a cycle, it is the direction in which the PFD must pull the loop back. The settling run keeps the PFD, pump, filter, bias and regulator on transistors, replaces the oscillator and divider with behavioural blocks fitted to this corner's oscillator table and to the divider's load timing, and runs 600 ns. It passes when the last two 32-cycle windows show no slip, a mean phase error within 100 ps that moves less than 20 ps, and vtune inside 0.15 to 0.45 V moving less than 2 mV. loop.locked is 1 only when both runs pass.

Before the cells existed the loop was closed on behavioural stand-ins with the cells' ports (benches/behavioural/blocks.sp), and the blocks were then swapped for their transistors one at a time. doc/swaps.md records each stage.

## Running it

The project needs `signoff`, the sign-off command installed on the design machines (`signoff help`), together with ngspice 45, xschem, Icarus Verilog and the ASAP7 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine:

```
make setup     # Python packages, block netlists from the schematics, the MASH and settling images
make check     # pytest, then signoff run signoff/pumice-tile.toml over every bench and corner
```

`make lock-typical` runs the closed loop alone at tt. `make swaps` repeats the behavioural-to-transistor swap sequence at tt and rewrites doc/swaps.md, and `make plots` redraws the PNG files in doc/img from the last sign-off run.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells, one block a file, with the project's FinFET symbols in cells/sym |
| spice/ | the analog top level, pumice_tile |
| rtl/ | SystemVerilog logic (the MASH modulator) |
| benches/ | ngspice benches of each block and of the loop; behavioural stand-ins in benches/behavioural, the d_cosim wrapper in benches/cosim |
| pumice/ | bench scripts that signoff runs, lock judgement, measurement code, the MASH reference |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest cases; inputs the project writes are in tests/cases |
| doc/ | datasheet, design review, swap record, failure notes, plots |
