# pumice-tile

pumice-tile is a fractional-N charge-pump PLL that clocks one tile of a many-core accelerator. It multiplies a 250 MHz reference to 2.0 to 4.0 GHz on the ASAP7 predictive FinFET kit (low-threshold devices) at 0.7 V ±5% from -40 to 110 °C. A regulator gives the four-stage ring oscillator its own 0.50 V rail, a current-steering charge pump with a servoed dummy branch keeps UP and DN matched across the control range, and SystemVerilog control logic brings the loop up, calibrates band, gain and filter, and runs the MASH 1-1-1 modulator that drives the divider. The analog blocks are transistor schematics in xschem, and a Python phase-domain model fed by the block benches gives the loop's dynamics, spur and jitter.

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

Figures of the CI run of e080b58 (`bash .ci/run` on a fresh clone with the shared folder beside it, 8 cores, empty HOME, 2026-12-26, SIGNOFF OPEN); schematic for the transistor benches, the phase-domain model on schematic block runs of the same corner for the model rows, and the routed layout for the logic's flow rows. No analog block is extracted. Jitter is a model estimate from simulated sensitivities and device noise. That run took 4816 s of wall time, 16 s over the 80 minutes that CI may take and well over the 70 minutes it is held to on this machine, and its benches took 30,127 CPU s and 2,243 s more under the planted faults, against the 24,000 s target (failure note "CI over its CPU and wall time targets"). The new bench model_slow_cold took 2,045 CPU s of it, and the other benches took about the CPU that they took in the CI run of 16bf955, more than in the CI run of 0ca0cde. The CI run of 60bb822, whose commits after e080b58 change only documents, gave every figure the same in 4366 s of wall time, within the 80 minutes but over the 70, with 27,643 CPU s of benches and 2,158 s under the faults.

Against the CI run of 0ca0cde, the V-to-I's PMOS input followers gave way to buffers that hold its resistors' top nodes 0.1 V above vtune and vc_mid, so the ring's gain holds up to vtune 0.45 V at ss, 0.665 V and −40 °C, where a retune to the top of a band had left 0.800 MHz and 33.1° (rows bandwidth_low_slow_cold, bandwidth_high_slow_cold and phase_margin_slow_cold, now 4.612 MHz, 5.665 MHz and 56.87°). Mismatch offsets are now keyed by seed, subcircuit and device, so static_phase_error reads on other draws. The least bandwidth at ss fell from 4.050 to 3.612 MHz and settling at tt rose from 0.980 to 0.996 µs, from the buffers' slower pole (70.8 MHz at ss) and the ring's larger gain spread (signoff/pending, vco_gain and loop_settling_margin). Every row met there is still met.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| range_low (GHz) | ≤ 2.0 | 1.639 | 1.438 | 1.368 | met |
| range_high (GHz) | ≥ 4.0 | 5.966 | 5.073 | 6.178 | met |
| band_overlap (%) | ≥ 25 | 68.8 | 51.3 | 86.4 | met |
| bandwidth_low (MHz) | ≥ 3.5 | 4.714 | 3.612 | 4.769 | met |
| bandwidth_high (MHz) | ≤ 6.5 | 5.465 | 5.357 | 5.968 | met |
| phase_margin (°) | ≥ 50 | 59.64 | 56.95 | 60.30 | met |
| settling (µs, from the first division at the new word, which the logic reaches 26 to 45 reference cycles after the FREQ write, [datasheet](doc/datasheet.md), Control logic) | ≤ 1.0 | 0.996 | 0.992 | 0.904 | met |
| spur (dBc) | ≤ −35 | −25.0 | −42.0 | −10.7 | open at tt and ff |
| jitter (ps rms, model estimate) | ≤ 15 at ss | | 39.30 | | open |
| supply_ripple (%) | ≤ 0.5 | 2.037 | 1.471 | no figure | open |
| lock_typical | 1 at tt | 1 | | | met |
| lock_corners | 1 | 1 | 1 | 0 | open at ff |
| model_agreement (%, pump, PFD and filter only, on the settling form, whose behavioural oscillator and divider are fitted to the oscillator table that the model reads, with no comparison yet against the oscillator on transistors) | ≤ 20 | 6.37 | 11.18 | 15.21 | met |
| static_phase_error (ps) | ≤ 25 | 2.85 | 3.99 | 2.22 | met |
| power (mW) | ≤ 32 at tt | 0.919 | | | met |
| logic_bench, logic_reset | 0 | 0, 0 | | | met |
| flow_violations (routed logic) | 0 | 0 | | | met |
| setup_slack, hold_slack (ns, routed logic, worst of slow and fast) | ≥ 0 | +0.501, +0.021 | | | met |
| flow_ref_clk_period, flow_div_clk_period (ns, project's own) | 4.0, 1.6 | 4.0, 1.6 | | | met |
| jitter_stretch (ps rms, model estimate) | ≤ 10 | | 39.30 | | stretch, printed |
| spur_stretch (dBc) | ≤ −45 | −25.0 | −42.0 | −10.7 | stretch, printed |
| filter_rc_after_trim (R·C after trim against nominal, project's own; the filter_trim bench gives the same at edde385) | 0.9 to 1.1 | 1.020 | 1.037 | 0.941 | met |
| mmd_count_errors, mmd_count_coverage (project's own) | 0 | 0, 0 | 0, 0 | 0, 0 | met |
| bias_off_cp, bias_off_ldo, bias_off_vco (nA, project's own, largest) | ≤ 100 | 0.60 | 16.76 | 0.010 | met |
| vco_current_noise_300k to _10m (pA/√Hz, oscillator current cell alone, project's own, worst of 0.3, 1, 3 and 10 MHz; this row and the six below the same in the CI runs of 0ca0cde and e080b58, schematic) | ≤ 30 | 19.7 | 28.5 | 16.5 | met |
| vco_current_ripple (%, fitted 50 MHz tone of the tail current) | ≤ 0.3 | 0.027 | 0.106 | 0.011 | met |
| vco_current_gate_40ns, _140ns (µV, fixed gate against the DAC copy) | within ±100 | −0.14 | −0.55 | −0.22 | met |
| vco_current_gain_spread, vco_current_share_spread (%) | ≤ 7, ≤ 10 | 0.44, 2.14 | 1.14, 7.13 | 0.15, 2.62 | met |
| vco_current_vtoi_pole (MHz, slowest of three steps) | ≥ 100 | 225.8 | 108.3 | 520.8 | met |
| vco_current_supply (mA) | ≤ 1.5 | 0.294 | 0.246 | 0.368 | met |
| vco_current_headroom (mV), vco_current_gain_spread_cold (%), at the slow and cold crossing | ≥ 60, ≤ 7 | 87.9, 0.25 | | | met |
| range_low_fast_hot, range_high_fast_hot (GHz, project's own, band 0 at vtune 0.15 V and band 7 at 0.45 V at the fast and hot crossing at high supply: ff, 0.735 V, 110 °C, R and C 0.8) | ≤ 2.0, ≥ 4.0 | 1.849, 6.803 | | | met |
| bandwidth_low_slow_cold, bandwidth_high_slow_cold (MHz), phase_margin_slow_cold (°) (project's own, the phase-domain model after start-up and retunes to both ends of every band on the oscillator and block tables of the slow and cold crossing at low supply: ss, 0.665 V, −40 °C, R and C 1.2) | ≥ 3.5, ≤ 6.5, ≥ 50 | 4.612, 5.665, 56.87 | | | met |

The CI run of 41db6ed ended SIGNOFF FAIL: filter_trim at ss and ff and the oscillator current's bench at tt ran out of their time limits while waiting for run slots, and the ring sideband table's digest read signoff's ".ends vco" as a change of the netlist, so the spur row had no figure. The limits now cover the wait and the digest reads ".ends NAME" as ".ends"; in the CI runs of 16bf955 and 0ca0cde every one of those rows had its figure at every corner, and the model bench took the table's channel and level at each corner (spur -24.89, -41.34 and -10.72 dBc in the CI run of 0ca0cde).

Four planted faults, one in the logic, two in the analog blocks and one in the logic's flow, are each aimed at one row (tests/faults/). In the CI run of 1d2de8c each was caught by its row, the pump fault then by bandwidth_high, which reran the whole model bench at three corners. That fault is now replaced by one in the loop filter, the switch chain of C2's bit 1 slice on ctrim0, which the short filter_trim bench's row filter_rc_after_trim catches: 0.720 at tt and 1.133 at ff against 0.9 to 1.1 (1.037 at ss, unchanged), the same in the CI run of 0ca0cde, where all four faults were caught in 646 s and 1,879 CPU s, 1,818 of them the flow's rerun under the flow fault. The logic takes 1316.8 µm² routed, and the analog blocks an estimated 0.056 mm², most of it the regulator's 800 pF output capacitor ([doc/datasheet.md](doc/datasheet.md), Area). The datasheet also gives power by block, the pinout and every row's margin.

Spur, jitter, supply ripple and lock at ff all stall on the oscillator's current path, where a 1:10 tail mirror carries the switched-capacitor reference's noise, ripple and edge steps into the ring. Each has three recorded attempts, and each stays open with its best figure until that current is rebuilt with a split tail off the reference clock. That current now exists as a leaf cell of its own, vco_current, characterised alone on a copy of the ring's tail (rows vco_current_*, [doc/datasheet.md](doc/datasheet.md), Oscillator current). Nothing in it is clocked: the fixed group's gate is a DAC copy of iref behind a 2 kHz filter to vss, and the tuning group copies the V-to-I's own sink at a ratio of 2 or less, both trimmed by the filter's RC code. Its bench forecasts, on today's ring and loop, 8.68 ps of jitter at ss and a supply figure of 0.091% at ss; these are forecasts and not rows, and the ring takes the cell in the next change of the oscillator. signoff/pending gives every open row's reason. The ring's own sideband rows and the findings behind the figures (wire loads doubled, crossings of the corners, mismatch) are in [doc/verification.md](doc/verification.md) and [doc/datasheet.md](doc/datasheet.md).

![Lock transient at tt](doc/img/lock_tt.png)

## Release

`signoff run signoff/pumice-tile.toml --release` was tried once, on the clone of 0b48fea that CI had just run (2026-12-24, 16 jobs). It ended SIGNOFF FAIL: lock and the four faults passed, and the spec check failed on four rows that are open on signoff/pending and carry no out_of_reach record, so they may not stand at a release. These are the release's open items:

| Row | Figure in that run | Limit |
|---|---|---|
| jitter | 37.55 ps at ss (model estimate) | ≤ 15 ps |
| spur | −25.2, −41.8, −10.9 dBc at tt, ss, ff | ≤ −35 dBc |
| supply_ripple | 2.102 and 1.483% at tt and ss, no figure at ff (the supply bench's control run drifts past its bound) | ≤ 0.5% |
| lock_corners | 0 at ff | 1 |

Each stalls on the oscillator's current path and waits for its rebuild. The project's own open items (the oscillator's span, gain and supply path, its ring nets' wire loads, the slow and cold crossing, the wire-load findings, and the flow's LVS and KLayout DRC, which do not run as installed) stay on signoff/pending too.

## Running it

The project needs `signoff`, the sign-off command installed on the design machines (`signoff help`), with ngspice 45, xschem, Icarus Verilog, Yosys, OpenROAD and its stock flow scripts under `$FLOW_HOME`, and the ASAP7 kit under `$PDK_ROOT`. cocotb and the other Python packages come from PyPI. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which CI prints.

```
make setup     # Python packages, block netlists from the schematics, the MASH and settling images
make check     # pytest, then signoff run signoff/pumice-tile.toml over every bench and corner
```

| Target | What it does |
|---|---|
| `make lock-typical` | the closed loop alone at tt |
| `make logic` | the logic bench and the reset test |
| `make synth-logic` | Yosys synthesis of the logic, for a cell count |
| `make flow` | the logic through the stock OpenROAD flow and each corner's timing, as the flow bench runs it |
| `make flow-picture` | doc/img/logic_layout.png from the flow's routing picture |
| `make area` | the analog blocks' area estimated from their netlists, into the datasheet |
| `make power-blocks` | the power run at tt with each block's vdd pin on its own source, into the datasheet |
| `make tables` | oscillator and pump tables at tt, ss, ff and the fast and hot crossing at high supply into model/tables |
| `make supply-paths` | ripple on each block's vdd pin alone, at every corner |
| `make wireload` | every bench at every corner with each wire load doubled, into the datasheet |
| `make noise-budget` | the model's noise section at tt, ss and ff, into the datasheet and doc/img |
| `make ring-sidebands` | the ring's own FM sidebands at every integer channel N = 8 to 16 at tt, ss and ff, in the band and at the vtune that start-up calibration picks, into model/tables/ring_sidebands.csv, with a digest of the oscillator's netlist and the deck it measured, and the datasheet; `RING_SIDEBANDS_ARGS=--stamp` writes the digest into a table measured before it had one, if the commit that measured it has this checkout's netlist and deck |
| `make crossings` | each block's shortest bench at the crossings of the corners, into the datasheet |
| `make mismatch` | PFD timing and divider counts under mismatch seeds 1 to 8, into the datasheet |
| `make swaps` | the behavioural-to-transistor swap sequence at tt, into doc/swaps.md |
| `make plots` | the PNG files in doc/img from the last sign-off run |

## Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells, one block a file, with the project's FinFET symbols in cells/sym |
| spice/ | the analog top level, pumice_tile |
| rtl/ | SystemVerilog control logic and the MASH modulator |
| flow/ | the stock OpenROAD flow's configuration, SDC and run script for the logic |
| benches/ | ngspice decks of each block and of the loop, behavioural stand-ins, the d_cosim wrapper and the logic bench |
| model/ | the phase-domain model, its noise budget, the calibration and MASH references and the committed tables |
| pumice/ | the benches that signoff runs, one module a bench under the dispatcher pumice/bench.py, and the make targets' generators |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest cases, with the inputs the project writes in tests/cases and the planted faults' patches in tests/faults |
| doc/ | datasheet, verification, design review, swap record, failure notes and plots |
