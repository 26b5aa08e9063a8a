# pumice-tile datasheet

pumice-tile is a fractional-N charge-pump PLL for one tile of a many-core accelerator. A 250 MHz reference is multiplied by 8.0 to 16.0 to give 2.0 to 4.0 GHz. The ring oscillator runs from its own 0.50 V regulator, its band is chosen from a 3-bit capacitor bank, and the MASH 1-1-1 modulator sets the divider's modulus every reference cycle. Every analog figure here comes from schematic netlists, since no analog block is drawn, and names the bench and corner that made it. The control logic is placed and routed by the kit's stock OpenROAD flow, and its timing comes from that layout. Figures from the sign-off run are in the README's table.

## Operation

The reference and the divided clock meet in a NAND-reset tri-state PFD. Its UP and DN pulses steer a pump current of 19 µA at trim code 8 either into the loop filter or into a dummy node, and the pump never switches its sources off. Between pulses both currents flow into the dummy node, where an amplifier with complementary input pairs compares the dummy node with vctrl and sets the DN sink's gate through a sample switch. The servo equalises DN against UP on the pump's own devices, so threshold mismatch in the sources does not appear as a static phase error. A 2 pF hold capacitor keeps the DN gate still while a pulse is on.

The third-order passive filter (C1 0.5 pF, R2 7 kΩ, C2 20 pF, R3 10 kΩ, C3 0.2 pF) drives a V-to-I whose fixed part comes from a switched-capacitor reference of the bank's capacitor type, so a band's centre follows the capacitor spread. The tuning part is (vtune − vc_mid)/18.6 kΩ. Two buffers, folded cascodes with both an NMOS and a PMOS input pair, hold the resistors' top nodes 0.1 V above vtune and vc_mid, so the tuning gain holds up to vtune 0.45 V at 0.665 V and −40 °C. The four-stage pseudo-differential ring feeds an output buffer that restores the swing to vdd, gates clk_out glitch-free with en, and always drives the divider.

The ring starts from a held state. A small switched-capacitor counter on ref_clk keeps ph1 and phb0 at vreg and the ring's tail turned down until the second or third reference edge, about 6.7 ns after power-up, and then releases the ring from a differential state, so the common-mode state that an even loop of inverters allows is never reached. The oscillator's reference node has a DC path during the hold and its switched capacitors start at release, so the reference settles within 35 to 40 ns. A follower holds the tail mirror's diode drain at the ring's tail drain, which keeps the V-to-I's current gain within ±3% over the control range.

Every source from vdd in the bias block is cascoded, and the copies of vref_ldo and vc_mid that feed the regulator and the oscillator (vc_mid_vco) pass through a 200 kΩ, 8 pF filter. Band search's taps vc_lo, vc_mid and vc_hi stay unfiltered, so a forced control voltage settles at once. The filtered vref_ldo settles with a time constant of 1.6 µs (2.3 µs at ss), so the regulator reaches its final voltage about 12 µs after the bias is enabled.

The divider has four TSPC 2/3 cells with an OR extension and divides by 4 to 31. The word loads on modout, and the extension is decoded from the same word on the same edge. A bypassed cell is held at the state a running cell has at that edge, so crossing 7/8 or 15/16 divides correctly on the first cycle. The word loaded at one modout edge sets the division after the current one, and the MASH is clocked by div_clk, one divider clock after modout.

## Pinout

The IP is the control logic (rtl/pumice_logic.sv) and the analog top level (spice/pumice_tile.sp), joined by the nets in the second table. A tile sees these pins.

| Pin | Direction | Description |
|---|---|---|
| ref_clk | in | 250 MHz reference, vdd swing, to the logic and the analog top level |
| rst_n | in | asynchronous reset of the logic, active low; its release must be synchronous to ref_clk |
| psel, penable, pwrite | in | APB control, ref_clk domain |
| paddr[5:0], pwdata[31:0] | in | APB address and write data |
| prdata[31:0], pready | out | APB read data, and ready (always high) |
| iref | in | 10 µA bias current (VBG/R) |
| clk_out | out | tile clock, 2.0 to 4.0 GHz, 30 fF load, gated low until lock |
| vdd, vss | supply | 0.7 V ±5% |

| Net | From | To | Description |
|---|---|---|---|
| en_bias, en_ldo | logic | analog | bias block and regulator enables |
| rc_start, rc_done | logic, analog | analog, logic | replica RC timer start and done (rc_done is synchronised in the logic) |
| band[2:0], trim[3:0], ctrim[2:0] | logic | analog | oscillator band, pump trim, filter trim |
| force_tap[1:0] | logic | analog | forces vctrl to vc_lo, vc_mid or vc_hi during band search and gain trim |
| en_clk | logic | analog | glitch-free gate of clk_out |
| p[4:0] | logic | analog | divider modulus, registered on div_clk |
| div_clk | analog | logic | divided clock, clocks the MASH and the divider count |
| modout | analog | logic | the divider's load strobe; the logic takes it as a port and leaves it unused, since the MASH runs on div_clk |

## Ports of the analog top level (spice/pumice_tile.sp)

| Port | Direction | Description |
|---|---|---|
| ref_clk | in | 250 MHz reference, vdd swing |
| iref | in | 10 µA bias current from the chip (VBG/R, scales as 1/rspread) |
| en_bias, en_ldo | in | enables of the bias block and the regulator |
| en_clk | in | glitch-free gate of clk_out; clk_mmd always runs |
| rc_start, rc_done | in, out | replica RC timer: start (held discharged while high) and done |
| band0 to band2 | in | oscillator band, decoded to seven thermometer capacitors |
| trim0 to trim3 | in | pump current trim, (10 + 3 × code) × iref/18, 19.1 µA at code 8 and tt (pump design run on the cells of c492a3a, schematic) |
| force0, force1 | in | band search: 01, 10, 11 force vctrl to vc_lo, vc_mid, vc_hi |
| ctrim0 to ctrim2 | in | filter capacitor trim, C = Cnom × (0.72 + 0.15 × code), code 2 nominal |
| p0 to p4 | in | divider modulus, 4 to 31, loaded on modout |
| clk_out | out | tile clock, drives 30 fF |
| div_clk, modout | out | divided clock (to the PFD and the MASH) and the divider's load strobe |
| vdd, vss | supply | 0.7 V ±5% |

## Blocks

Each figure was made by the named bench, run on its own outside CI during design at the corners listed. A missing corner was not run.

| Block | Figure | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| pfd | reset pulse at zero phase error (ps) | 59.7 | 78.9 | 46.8 | benches/pfd_delay.sp |
| pfd | UP against DN delay (ps) | −0.08 | −0.07 | −0.10 | benches/pfd_delay.sp |
| cp | I_up / I_dn at vctrl 0.30 V, code 8 (µA) | 19.11 / 19.29 | 15.85 / 15.67 | 24.05 / 23.87 | benches/cp_pulse.sp, sign-off columns of `make crossings` at b261e19 |
| cp | UP switching delay, UP current edge 10-90% (ps) | 7.0, 1.7 | 9.7, 3.3 | 5.2, 1.7 | benches/cp_pulse.sp, the same runs |
| bias | vref_ldo / vc_lo / vc_mid / vc_hi (mV) | 248.9 / 199.1 / 298.6 / 398.2 | 247.9 / 198.3 / 297.5 / 396.7 | 249.5 / 199.6 / 299.4 / 399.2 | benches/bias_taps.sp, cells of 87d6432 |
| bias | ib_cp, ib_ldo, ib_vco with en low (nA), in the CI run of 639fbbb | 0.60 | 16.76 | 0.010 | benches/bias_off.sp |
| bias | replica RC timer (ns) | 279.9 | 403.9 | 179.6 | benches/bias_rctimer.sp, cells of 87d6432 |
| bias | 50 MHz ripple on vref_ldo / vc_mid_vco (filtered copies, µV) for 20 mV on vdd | 1.65 / 5.80 | 1.76 / 4.20 | 2.05 / 9.20 | benches/bias_ripple.sp, cells of 87d6432 |
| bias | 50 MHz ripple on vc_mid (band search's tap, unfiltered, mV) | 0.31 | 0.91 | 0.17 | benches/bias_ripple.sp, cells of 87d6432 |
| ldo | vreg at 0.1 / 6 mA (V) | 0.5024 / 0.4943 | 0.5065 / 0.4890 | 0.5010 / 0.4960 | benches/ldo_load.sp |
| ldo | phase margin at 0.1 / 6 mA (deg) | 82.6 / 71.9 | 95.2 / 92.1 | 63.1 / 58.6 | benches/ldo_ac.sp |
| ldo | supply rejection at 50 MHz, worst load (dB), 20 mV below vdd | 29.9 | 22.9 | 33.3 | benches/ldo_ac.sp |
| loop_filter | code the RC timer picks (RC_TARGET 6717), R·C after trim against nominal, and the model's transimpedance against the AC run, worst of 0.2, 10 and 50 MHz (%) | 2, 1.020, 0.268 | 0, 1.037, 0.446 | 5, 0.941, 0.103 | benches/loop_filter_ac.sp through pumice/filter_bench.py on the T-switch cell of 7224c8a, model bench in the CI run of 1d2de8c |
| loop_filter | open T-switch chain at the code in use (Gohm) | 0.87 to 1.37 | 0.59 to 0.91 | 1.5 to 3.0 | the same runs; the single switch of before read 11.6 to 124 Mohm at tt and 1.1 to 12 Mohm at ss |
| vco | V-to-I pole that the ring's tail current sees, steps at vtune 0.15, 0.30 and 0.40 V, and the slowest, which the model takes (MHz) | 285.2, 286.6, 200.2; 200.2 | 138.6, 122.3, 70.8; 70.8 | 691.2, 772.1, 645.2; 645.2 | benches/vco_vtoi.sp through pumice/filter_bench.py, model bench in the CI run of e080b58 (cells of a8fbc09) |
| vco | band 0 at vtune 0.15 V, band 7 at 0.45 V (GHz) | 1.639, 5.966 | 1.438, 5.073 | 1.368, 6.178 | benches/vco_table.sp, model bench in the CI run of e080b58 (cells of a8fbc09) |
| vco | least band overlap (%) and span S over 0.15 to 0.45 V | 68.8, 1.46 to 1.48 | 51.3, 1.31 to 1.33 | 86.4, 1.95 to 2.02 | benches/vco_table.sp, the same runs |
| vco | ph0 − phb0 at 16 to 20 ns after start from a bias ramp and from a forced common mode, least of bands 0 and 7 (mV) | 686 | 659 | 654 | benches/vco_start.sp, the same run |
| vco | start-up hold released (ns) | 6.68 | 6.79 | 6.62 | benches/vco_start.sp, the same runs |
| vco | reference settled (end of the first pair of 10 ns windows within 1 mV, ns) | 34.5 | 45.5 | 35 | benches/vco_start.sp, the same runs |
| vco | V-to-I current gain dI/dvtune, spread about its average (%) | 3.90 | 6.27 | 1.81 | oscillator table runs above |
| vco | ring df/dvtune, spread about the band's average (%) | 12.9 | 14.2 | 15.8 | oscillator table runs above |
| outbuf | clk_out duty at 4.58 GHz, edges 20-80% at 30 fF | 52.2%, 30 ps | | | benches/outbuf_duty.sp |
| mmd | division cycles checked at 4 GHz, words 4 to 31 crossing 7/8 and 15/16 both ways (7→8, 8→7, 15→16, 16→15, 4→31, 31→4 and six more changes); signoff's rows mmd_count_errors and mmd_count_coverage, CI run of commit 4b715b5 | 33, no error | 33, no error | 36, no error | benches/mmd_counts.sp, benches/mmd_counts.py |
| mmd | highest input frequency at modulus 16 (GHz) | ≥ 9.68 (end of the sweep) | | | benches/mmd_fmax.sp with its supply ramp and a check of every division, design run at b261e19 |

## Control logic

The logic runs on ref_clk, with the MASH and the div_clk count in the div_clk domain. Its APB port (psel, penable, pwrite, paddr[5:0], pwdata and prdata[31:0], pready always high) reaches these registers.

| Address | Register | Field | Bits | Access | Reset |
|---|---|---|---|---|---|
| 0x00 | CTRL | enable | 0 | RW | 0 |
| 0x00 | CTRL | recalibrate, from RC trim on | 1 | W, reads 0 | 0 |
| 0x04 | FREQ | frac | 15:0 | RW | 0x3333 |
| 0x04 | FREQ | n_int | 20:16 | RW | 13 |
| 0x08 | STATUS | lock | 0 | RO | 0 |
| 0x08 | STATUS | cal_error | 1 | RO | 0 |
| 0x08 | STATUS | freq_error | 2 | RO | 0 |
| 0x08 | STATUS | state | 7:4 | RO | 0 |
| 0x08 | STATUS | band | 10:8 | RO | 0 |
| 0x08 | STATUS | trim | 15:12 | RO | 8 |
| 0x08 | STATUS | ctrim | 18:16 | RO | 2 |
| 0x0C | CAL | count_mid | 11:0 | RO | 0 |
| 0x0C | CAL | rc_cycles | 23:16 | RO | 0 |
| 0x10 | CAL_GAIN | count_lo | 11:0 | RO | 0 |
| 0x10 | CAL_GAIN | count_hi | 27:16 | RO | 0 |
| 0x14 | OVERRIDE | enable | 0 | RW | 0 |
| 0x14 | OVERRIDE | force | 5:4 | RW | 0 |
| 0x14 | OVERRIDE | band | 10:8 | RW | 0 |
| 0x14 | OVERRIDE | trim | 15:12 | RW | 0 |
| 0x14 | OVERRIDE | ctrim | 18:16 | RW | 0 |

A FREQ write outside 8.0 to 16.0 (0x80000 to 0x100000) sets freq_error and changes nothing else. An accepted write clears freq_error and lock. Unmapped addresses read zero and ignore writes. STATUS shows the codes that are driven, so it shows the override's codes while the override is on.

Each lock-from-reset case of the logic bench (`make logic` at commit be3b67b) reaches lock and ends within 51 µs of simulated time on the committed tt table.

| State | Length (reference cycles) |
|---|---|
| POWER_UP (en_bias, en_ldo) | 3500, six time constants of the filtered vref_ldo at ss |
| RC_TRIM | 16 to discharge, the timer's count, 2 to synchronise and 8 to pick the code (92 at tt) |
| BAND_SEARCH | 7 windows of 64 to settle and 1024 to count, and 34 for the neighbour's products (7650; 6530 when it ends in band 7) |
| GAIN_TRIM, vctrl at vc_mid | at most 34 |
| CLOSE, vc_mid held while C2 charges | 256 |
| LOCKING, loop closed and clk_out gated | 1026 to 1229 |
| LOCKED, clk_out open | |
| RETUNE, then RELOCK | at least 16, then up to 4096 before a fall back to LOCKING |
| CAL_ERROR, vctrl at vc_mid and clk_out gated | until a new FREQ or recalibrate |

en_clk falls a reference cycle before any forced control voltage reaches the pump and rises two cycles after the force is released, once lock is set. A retune inside the band keeps clk_out open while the loop relocks, since the tile keeps its clock through a 200 MHz step. Yosys synthesises the logic to 8586 cells, 977 of them flip-flops (`make synth-logic` at commit 992e89b). Gain trim forms its three products with one shift-and-add multiplier that takes four bits a cycle.

The MASH is pipelined so that no div_clk path crosses more than one of its 16-bit adders. Each accumulator adds the sum that the stage before it registered a cycle earlier, and the carries and n_int are delayed to line up before the error cancellation and the registered p. A word therefore reaches p three div_clk cycles later than in a MASH 1-1-1 without pipeline registers, whose sequence p carries exactly. p is 16 while the MASH is held in reset and n_int for the first three cycles after it. The stock ASAP7 flow's synthesis of the logic at commit 992e89b (slow-corner RVT cells, 9505 cells and 1202 µm²), timed in OpenSTA with div_clk at 1.6 ns, ref_clk at 4.0 ns, ideal clocks and 5% derate, leaves 572 ps of setup slack on div_clk, on the adder of the second accumulator.

A FREQ write inside the band reaches the divider through RETUNE and the crossing into div_clk. The register takes the word on the ref_clk edge that ends the write's access phase, and the sequencer enters RETUNE on the next edge. RETUNE lasts 16 cycles, or until the cycle after gain trim gives its code if that comes later. Gain trim takes a cycle more for each step of the code, and RETUNE lasts at most 34 cycles. The word and a toggle for div_clk are loaded on the edge after RETUNE. In lock a div_clk edge falls close to that ref_clk edge, so the synchroniser's first flop takes the toggle on it or on the next, and the word is taken on the third div_clk edge. The MASH's three pipeline stages and its p register take four more edges, the divider loads p on the next modout edge, and that word sets the division after the one the edge starts. This is 8 or 9 div_clk cycles, and div_clk runs at fref in lock at every ratio from 8.0 to 16.0. The first division at the new word therefore starts 26 or 27 reference cycles after the write when RETUNE lasts 16 cycles, and at most 45 after it. The pump takes the new trim as soon as gain trim gives it, at least 9 reference cycles before that division.

### Layout of the logic

The logic is placed and routed by the kit's stock OpenROAD flow with the default RVT cells (`make flow`, the sign-off bench `flow`). ref_clk runs at 4.0 ns and div_clk at 1.6 ns with derates of 1.05 and 0.95, and each crossing between them is held to one div_clk period with no hold check. Each corner is timed in its own session on the routed database with its parasitics. The figures are the flow bench's in the CI run of 1d2de8c.

| Figure | Slow (WC) | Fast (BC) |
|---|---|---|
| Setup slack (ns) | +0.501 | +0.788 |
| Hold slack (ns) | +0.045 | +0.021 |

Detailed routing ends with 0 DRC errors and 0 antenna nets. The block holds 11,402 cells, 614 taps and 984 ties among them, in 1316.8 µm² on a die about 57.3 µm square (flow bench in the CI run of 1d2de8c, 1293 s of wall time and 1560 CPU s at four threads, and the same in the CI run of 16bf955 in 683 s and 1848 CPU s; the CI run of 0b48fea gave 11,106 cells in 1294.5 µm² with the filter code's earlier RC_TARGET, 6288). The picture is the flow's routing picture of that run, scaled by `make flow-picture`.

![Routed logic](img/logic_layout.png)

## Rows at every corner

Every row of the specification and of the project's configuration, with its figure at each corner of the sign-off run named in the table's first line and the least margin (the distance inside the limit, negative when missed). A row judged at one corner says so. The figures are on the schematic netlists, and the model rows come from the phase-domain model on tables that the same run measured on transistors.

<!-- BEGIN rows -->
<!-- generated by python3 -m pumice.rows_table from CI run of e080b58 (spec/values.csv), written at 2361034; edit the generator, not these lines -->

| Row | Limit | tt | ss | ff | Least margin | State |
|---|---|---|---|---|---|---|
| range_low | ≤ 2 GHz | 1.639 | 1.438 | 1.368 | 0.361 | met |
| range_high | ≥ 4 GHz | 5.966 | 5.073 | 6.178 | 1.073 | met |
| band_overlap | ≥ 25 % | 68.83 | 51.32 | 86.38 | 26.32 | met |
| bandwidth_low | ≥ 3.5 MHz | 4.714 | 3.612 | 4.769 | 0.112 | met |
| bandwidth_high | ≤ 6.5 MHz | 5.465 | 5.357 | 5.968 | 0.532 | met |
| phase_margin | ≥ 50 deg | 59.64 | 56.95 | 60.3 | 6.95 | met |
| settling | ≤ 1 us | 0.996 | 0.992 | 0.904 | 0.004 | met |
| jitter | ≤ 15 ps | not judged | 39.3 | not judged | −24.3 | missed, pending |
| jitter_stretch | ≤ 10 ps | no figure | no figure | no figure |  | stretch, gates nothing |
| spur | ≤ −35 dBc | −25.01 | −42.02 | −10.7 | −24.3 | missed, pending |
| spur_stretch | ≤ −45 dBc | −25.01 | −42.02 | −10.7 | −34.3 | stretch, gates nothing |
| supply_ripple | ≤ 0.5 % | no figure | no figure | no figure |  | not measured, pending |
| lock_typical | ≥ 1 | 1 | not judged | not judged | 0 | met |
| lock_corners | ≥ 1 | 1 | 1 | 0 | −1 | missed, pending |
| static_phase_error | ≤ 25 ps | 2.85 | 3.993 | 2.221 | 21.01 | met |
| power | ≤ 32 mW | 0.9194 | not judged | not judged | 31.08 | met |
| model_agreement | ≤ 20 % | 6.365 | 11.18 | 15.21 | 4.79 | met |
| logic_bench | ≤ 0 | 0 | not judged | not judged | 0 | met |
| logic_reset | ≤ 0 | 0 | not judged | not judged | 0 | met |
| flow_violations | ≤ 0 | 0 | not judged | not judged | 0 | met |
| setup_slack | ≥ 0 ns | 0.5008 | not judged | not judged | 0.5008 | met |
| hold_slack | ≥ 0 ns | 0.02053 | not judged | not judged | 0.02053 | met |
| flow_ref_clk_period | ≥ 4 and ≤ 4 ns | 4 | not judged | not judged | 0 | met |
| flow_div_clk_period | ≥ 1.6 and ≤ 1.6 ns | 1.6 | not judged | not judged | 0 | met |
| filter_rc_after_trim | ≥ 0.9 and ≤ 1.1 | 1.02 | 1.037 | 0.9408 | 0.0408 | met |
| ring_sideband_fref_d50 | ≤ −60 dBc | −53.27 | −68.07 | −41.67 | −18.33 | stretch, gates nothing |
| ring_sideband_fref_d45 | ≤ −60 dBc | −25.01 | −42.05 | −10.7 | −49.3 | stretch, gates nothing |
| ring_sideband_2fref_d50 | ≤ −60 dBc | −37.17 | −54.85 | −21.55 | −38.45 | stretch, gates nothing |
| ring_sideband_2fref_d45 | ≤ −60 dBc | −37.62 | −55.23 | −22.13 | −37.87 | stretch, gates nothing |
| mmd_count_errors | ≤ 0 | 0 | 0 | 0 | 0 | met |
| mmd_count_coverage | ≤ 0 | 0 | 0 | 0 | 0 | met |
| bias_off_cp | ≤ 100 nA | 0.6009 | 16.76 | 0.01025 | 83.24 | met |
| bias_off_ldo | ≤ 100 nA | 0.6009 | 16.76 | 0.01025 | 83.24 | met |
| bias_off_vco | ≤ 100 nA | 0.6009 | 16.76 | 0.01024 | 83.24 | met |
| vco_current_noise_300k | ≤ 30 pA/rtHz | 19.7 | 28.53 | 16.52 | 1.47 | met |
| vco_current_noise_1m | ≤ 30 pA/rtHz | 17.36 | 25.68 | 13.39 | 4.32 | met |
| vco_current_noise_3m | ≤ 30 pA/rtHz | 16.86 | 24.91 | 12.94 | 5.09 | met |
| vco_current_noise_10m | ≤ 30 pA/rtHz | 16.7 | 24.63 | 12.83 | 5.37 | met |
| vco_current_ripple | ≤ 0.3 % | 0.0273 | 0.1058 | 0.01056 | 0.1942 | met |
| vco_current_gate_40ns | ≥ −0.1 and ≤ 0.1 mV | −0.0001181 | −0.0004965 | −0.0002139 | 0.0995 | met |
| vco_current_gate_140ns | ≥ −0.1 and ≤ 0.1 mV | −0.0001408 | −0.0005544 | −0.0002248 | 0.09945 | met |
| vco_current_gain_spread | ≤ 7 % | 0.4353 | 1.144 | 0.1542 | 5.856 | met |
| vco_current_share_spread | ≤ 10 % | 2.139 | 7.131 | 2.62 | 2.869 | met |
| vco_current_vtoi_pole | ≥ 100 MHz | 225.8 | 108.3 | 520.8 | 8.3 | met |
| vco_current_supply | ≤ 1.5 mA | 0.2941 | 0.2459 | 0.3681 | 1.132 | met |
| vco_current_headroom | ≥ 60 mV | 87.9 | not judged | not judged | 27.9 | met |
| vco_current_gain_spread_cold | ≤ 7 % | 0.2514 | not judged | not judged | 6.749 | met |
| range_low_fast_hot | ≤ 2 GHz | 1.849 | not judged | not judged | 0.151 | met |
| range_high_fast_hot | ≥ 4 GHz | 6.803 | not judged | not judged | 2.803 | met |
| bandwidth_low_slow_cold | ≥ 3.5 MHz | 4.612 | not judged | not judged | 1.112 | met |
| bandwidth_high_slow_cold | ≤ 6.5 MHz | 5.665 | not judged | not judged | 0.835 | met |
| phase_margin_slow_cold | ≥ 50 deg | 56.87 | not judged | not judged | 6.87 | met |
<!-- END rows -->

The settling row is timed from the first division at the new word, with the new trim in place, so a tile that times from its FREQ write adds the 26 to 45 reference cycles that the logic takes to reach that division (Control logic). The model_agreement row compares the model with the settling form, whose oscillator and divider are behavioural and fitted to the oscillator table that the model reads, so it covers the pump, PFD and filter only and leaves out the oscillator's own response to a reference step. No comparison with the oscillator on transistors has been run.

## Oscillator current

The ring's tail current is generated in a leaf cell of its own, vco_current, which the ring takes in the next change of the oscillator; the present ring still runs from its switched-capacitor reference and 1:10 mirror. The cell gives two gates for a tail split into a fixed group (10 × 18 fins, l = 84 nm) and a tuning group (4 × 24 fins, l = 84 nm), both with their drains at the ring's tail drain, which the ring is to hold near V0 = 0.125 V.

- The fixed group's gate is a copy of a 50 µA DAC current from iref in a reference of 24 + 5·code fins at the tail's density, whose drain a flipped follower holds at V0. The copy reaches the gate through 2 MΩ with 40 pF to vss (2 kHz), bypassed while hold is high. Nothing in the cell is clocked.
- The V-to-I forces xa to vtune with a folded cascode that has both a PMOS and an NMOS input pair, so it works at both ends of the control range at every corner and at -40 °C. The current (vtune − V0)/RT flows into a sink of 48 + 10·code fins whose drain a second folded cascode holds at V0, and the tuning group copies the sink at 96/(48 + 10·code), 2 at code 0 and 0.81 at code 7.
- Both references are width-trimmed by the filter's RC code rc[2:0] in the ratio 0.72 + 0.15·code, the filter capacitor's own trim law. The tail then follows C and not R, and the tuning share does not depend on the code.

| Port | Direction | Function |
|---|---|---|
| vtune | in | control voltage, 0.15 to 0.45 V, gate load only |
| rc0, rc1, rc2 | in | the RC trim code that the logic takes from the replica timer's count |
| hold | in | high closes the fixed gate's bypass: while the ring is held and on a code change |
| ibias | in | 10 µA from the bias block's ib_vco |
| gfix, gtune | out | gates of the ring's fixed and tuning groups |
| vdd, vss | supply | 0.7 V and ground |

The figures below come from `signoff sim signoff/pumice-tile.toml vco_current` at tt, ss and ff and `vco_current_cold` at commit e35e1d9, whose netlists 41db6ed keeps (schematic, the bias block feeding ibias, the tail copy's drains at 0.125 V). The tail current is 393, 467 and 341 µA at vtune 0.30 V. The CI run of 16bf955 gave the same figures to the last printed digit at tt, ss and ff and at the slow and cold crossing, in 337, 325 and 331 CPU s of the bench at tt, ss and ff and 1 s of vco_current_cold.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| tail current noise at 0.3 / 1 / 3 / 10 MHz (pA/√Hz) | ≤ 30 | 19.7 / 17.4 / 16.9 / 16.7 | 28.5 / 25.7 / 24.9 / 24.6 | 16.5 / 13.4 / 12.9 / 12.8 |
| tail current ripple for 20 mV at 50 MHz on vdd, fitted tone, worse of vtune 0.30 and 0.45 V (%) | ≤ 0.3 | 0.027 | 0.106 | 0.011 |
| fixed gate against the DAC copy's mean, 40 / 140 ns after release (µV) | within ±100 | −0.12 / −0.14 | −0.50 / −0.55 | −0.21 / −0.22 |
| V-to-I local gain over 0.15 to 0.45 V in 50 mV steps, largest departure from the average (%) | ≤ 7 | 0.44 | 1.14 | 0.15 |
| tuning share at 0.45 V over rspread and cspread 0.8 to 1.2, largest departure (%) | ≤ 10 | 2.14 | 7.13 | 2.62 |
| V-to-I pole, slowest of 10 mV steps at 0.15, 0.30 and 0.44 V (MHz) | ≥ 100 | 225.8 | 108.3 | 520.8 |
| supply current of the cell at vtune 0.45 V (mA) | ≤ 1.5 | 0.294 | 0.246 | 0.368 |

At the slow and cold crossing (ss models, 0.665 V, -40 °C, spreads 1.2) the V-to-I's least room under vdd at vtune 0.45 V is 87.9 mV against 60, on the NMOS pair's folding nodes, and its local gain spread is 0.25%. The tuning share is 3.85% at 0.15 V and 61.7% at 0.45 V at tt, so the tail's current rises by 1.56 over the control range.

The bench also prints a forecast, which is not a row: with this cell's tail noise in place of today's tail, on today's ring sensitivities (7.44 GHz/mA at 0.311 mA) and loop, the model gives 8.68 ps of jitter at ss against 15 (5.81 ps from the tail, 6.45 ps from the other sources as `make noise-budget` gave them at 8dcc53d), and the supply figure becomes 0.036, 0.091 and 0.030% at tt, ss and ff against 0.5, with the regulator's and bias block's own paths added. These are forecasts on the ring as it stands, to be replaced by the rows of the rebuilt ring.

## Noise

The jitter row is judged at ss, where the model bench makes its noise estimate in CI. The ring's tail current, through the 1:10 tail mirror, carries almost all of it at every corner, and the other sources add about 7 ps in power at tt and ss and 9 ps at ff. At ff the tail gain and the ring's vtune gain are highest, and the estimate reads 54.8 ps. The table comes from `make noise-budget`, which runs the model bench's noise section alone at each corner on its own oscillator table and block runs. CI makes the estimate at ss alone, since the noise runs would take the model bench at ff, CI's last bench, past 80 minutes (failure note "Noise estimate at tt and ff voided the model bench", which also gives the repair of the three decks that failed at tt and ff). At ss the table's 37.55 ps and the CI run's figure come from the same code. The CI run of 1326eae read 37.49 ps with the sensitivity run's 6 ps step, now 5 ps. With doubled wire loads the estimate reads 40.57 ps at tt and 36.09 ps at ss (`make wireload`, see below).

<!-- BEGIN noise -->
<!-- generated by make noise-budget (python3 -m pumice.noise_table) from the noise bench on the model's loop (python3 -m pumice.noise_bench CORNER model, the jitter section of the model bench run alone) at commit 8dcc53d on 2026-12-23; edit the generator, not these lines -->

Integrated random jitter from 10 kHz to 100 MHz on the fractional 3.3 GHz channel, by source, from the noise bench on the model's loop (python3 -m pumice.noise_bench CORNER model, the jitter section of the model bench run alone) at commit 8dcc53d on 2026-12-23. Each figure is a model estimate from schematic sensitivities and device noise through the model's loop gain at that corner.

| Source | tt | ss | ff |
|---|---|---|---|
| ring devices, jitter (ps) | 4.43 | 4.67 | 6.91 |
| ring tail, V-to-I and reference, jitter (ps) | 36.91 | 36.98 | 54.08 |
| pump, jitter (ps) | 0.54 | 0.58 | 0.66 |
| filter R2, R3, jitter (ps) | 1.68 | 1.82 | 2.51 |
| MASH 1-1-1, jitter (ps) | 4.76 | 4.01 | 4.74 |
| regulator, jitter (ps) | 0.17 | 0.28 | 0.21 |
| bias block, jitter (ps) | 0.75 | 0.83 | 1.01 |
| **sum in power, jitter (ps)** | **37.53** | **37.55** | **54.80** |
| ring frequency in the noise runs, channel 3.300 GHz (GHz) | 3.377 | 3.387 | 3.410 |
| ring tail current (mA) | 0.367 | 0.311 | 0.267 |
| tail gain (GHz/mA) | 6.60 | 7.44 | 10.07 |
| vtune gain (GHz/V) | 3.49 | 3.01 | 6.83 |
| ring devices alone, loop open, at 1 MHz (dBc/Hz) | −79.8 | −79.5 | −75.6 |
| pump current (µA) | 17.53 | 17.47 | 11.77 |
| pump trim code | 7 | 9 | 2 |
| PFD reset pulse (ps) | 59.7 | 78.9 | 46.8 |
| filter code | 1 | 0 | 5 |
<!-- END noise -->

## Ring sidebands at every channel

The ring's own sidebands grow with the band at every corner, by 4 to 6 dB from N = 8 to N = 16, and the fref tone with ref_clk at 45% duty is the highest of the four at every channel. The worst channel is N = 16 at tt and N = 15 at ss and ff, so the model bench's spur channel moves from the N = 16 of earlier runs at ss and ff.

At ff the runs of N = 12 (band 3 at 0.2825 V) found no operating point, ngspice stopping on the oscillator's bias input ibias, though band 3 converged at 0.280 and 0.290 V. Every sideband run that has no operating point is therefore run once more with 10 GΩ from every node to ground (70 pA at vdd), and N = 12 at ff is the only one in the table that took it.

<!-- BEGIN ring_sidebands -->
<!-- generated by make ring-sidebands (python3 -m pumice.ring_sidebands) at commit a8fbc09 on 2026-12-26; edit the generator, not these lines -->

The ring's own FM sidebands at fref (250 MHz) and 2 fref (500 MHz) at every integer channel, N = 8 to 16, from `make ring-sidebands` at commit a8fbc09 on 2026-12-26 (16959 CPU s of ngspice runs in 4063 s of wall time). At each corner the start-up calibration runs on that corner's oscillator table, bias taps and RC timer count and picks each channel's band, and the ring is then held at the channel's locked vtune in that band with ref_clk at 50% and 45% duty. The figures come from the schematic (transistor oscillator, bias, regulator and output buffer netlists), with vreg held at 0.50 V by the decks' source. A level is 20 log(β/2) of the fitted modulation index β. Each corner's worst channel, the one whose highest level is highest, is in bold, and the model bench runs its ring sideband and pump mismatch runs there.

At tt the worst channel is N = 15 in band 5, at −25.0 dBc (fref, 45% duty).

| N | Band | vtune (V) | fref, 50% duty (dBc) | fref, 45% duty (dBc) | 2 fref, 50% duty (dBc) | 2 fref, 45% duty (dBc) |
|---|---|---|---|---|---|---|
| 8 | 0 | 0.280 | −59.7 | −30.8 | −43.1 | −43.3 |
| 9 | 1 | 0.269 | −57.8 | −29.6 | −41.8 | −42.3 |
| 10 | 1 | 0.354 | −58.6 | −30.1 | −42.2 | −42.7 |
| 11 | 2 | 0.322 | −57.0 | −28.8 | −41.0 | −41.5 |
| 12 | 3 | 0.285 | −55.8 | −27.5 | −39.6 | −40.1 |
| 13 | 3 | 0.351 | −56.1 | −27.9 | −40.0 | −40.4 |
| 14 | 4 | 0.300 | −55.0 | −26.4 | −38.5 | −39.0 |
| **15 (worst)** | **5** | **0.249** | **−53.3** | **−25.0** | **−37.2** | **−37.6** |
| 16 | 5 | 0.299 | −54.0 | −25.3 | −37.4 | −37.9 |

At ss the worst channel is N = 15 in band 6, at −42.1 dBc (fref, 45% duty).

| N | Band | vtune (V) | fref, 50% duty (dBc) | fref, 45% duty (dBc) | 2 fref, 50% duty (dBc) | 2 fref, 45% duty (dBc) |
|---|---|---|---|---|---|---|
| 8 | 1 | 0.331 | −75.4 | −48.5 | −61.4 | −61.6 |
| 9 | 2 | 0.305 | −73.4 | −47.0 | −59.8 | −60.3 |
| 10 | 3 | 0.266 | −72.0 | −45.6 | −58.4 | −58.8 |
| 11 | 3 | 0.370 | −72.7 | −46.3 | −58.9 | −59.3 |
| 12 | 4 | 0.303 | −70.7 | −44.6 | −57.4 | −57.7 |
| 13 | 5 | 0.235 | −69.1 | −43.0 | −55.9 | −56.2 |
| 14 | 5 | 0.312 | −69.9 | −43.5 | −56.2 | −56.6 |
| **15 (worst)** | **6** | **0.245** | **−68.1** | **−42.1** | **−54.9** | **−55.2** |
| 16 | 6 | 0.312 | −68.8 | −42.5 | −55.2 | −55.6 |

At ff the worst channel is N = 15 in band 5, at −10.7 dBc (fref, 45% duty).

| N | Band | vtune (V) | fref, 50% duty (dBc) | fref, 45% duty (dBc) | 2 fref, 50% duty (dBc) | 2 fref, 45% duty (dBc) |
|---|---|---|---|---|---|---|
| 8 | 0 | 0.278 | −46.8 | −15.7 | −26.6 | −27.3 |
| 9 | 1 | 0.276 | −45.8 | −14.7 | −25.6 | −26.2 |
| 10 | 1 | 0.324 | −46.0 | −15.0 | −25.9 | −26.4 |
| 11 | 2 | 0.310 | −44.6 | −13.9 | −24.7 | −25.3 |
| 12 | 3 | 0.293 | −43.9 | −12.8 | −23.6 | −24.2 |
| 13 | 4 | 0.275 | −42.5 | −11.6 | −22.5 | −23.1 |
| 14 | 4 | 0.309 | −43.0 | −11.9 | −22.7 | −23.3 |
| **15 (worst)** | **5** | **0.286** | **−41.7** | **−10.7** | **−21.5** | **−22.1** |
| 16 | 5 | 0.317 | −42.1 | −10.9 | −21.7 | −22.3 |
<!-- END ring_sidebands -->

## Wire loads doubled

Every stated wire load (0.15 fF on a local net, 1 fF on an inter-block net) is doubled by the corner parameter wireload = 2, since nothing analog is drawn on this kit. `make wireload` runs every bench of the sign-off configuration at every corner that way and writes the table below, which also gives every row at every corner with its margin at normal loads. The figures below come from its runs A to C (schematic).

These runs predate the growth of the capacitor bank's steps 1 to 5 (d1410bc), which moved bands 0 to 4, and `make wireload` has not been run on that bank.

- Of the rows that have a figure at both loads, every row met with normal loads stays met with doubled loads except lock at tt. There the transistor check run's first two divisions, from the divider's operating-point state and the modulator's reset word, run 9.8 and 7.9 ns, the run opens with UP pulses of 7.7 ns, and no DN pulse comes after the reference is held back. The settling run locks at −15.6 ps. This is the check run's failure at ff with normal loads, and it stays with the lock_corners row.
- The top of the range falls most, by 5 to 6% (band 7 at 0.45 V reads 5.594 GHz at tt, 4.793 GHz at ss and 5.755 GHz at ff), because the ring's outputs and the cell's local nets carry twice the load. range_high keeps 0.79 GHz of margin at ss. The bottom of the range moves by under 1%.
- Bandwidth and phase margin move by under 1%, settling at ss becomes faster (0.968 µs against 0.988), and the static phase error rises to 8.4 ps at ff, against 25.
- The power run at tt gives no figure with doubled loads. It kept PFD pulses of 311 to 383 ps in its averaging window, over the bench's 200 ps bound. The model bench at ff was at first voided by its jitter estimate's filter noise deck, which found no operating point. Run D made it again at ff with the noise estimate at ss alone, as in CI, and every model row has its figure there. The supply bench gains a figure at ff (2.997%), since its control run reads 0.0386%, inside its bound. Failure note "Doubled wire loads: runs that gave no figure".

<!-- BEGIN wireload -->
<!-- generated by make wireload (python3 -m pumice.wireload) from the runs named below; edit the generator, not these lines -->

Wireload 1 is the CI run of 1326eae on 2026-12-23, whose model bench at tt and ff was voided by its noise decks, with the model rows at tt and ff from `signoff sim` of the model bench at e6a991f on the same day. Wireload 2 comes from the runs A, the run of `make wireload` at a45b2ae on 2026-12-23 (tt, ss, ff); B, the run of `make wireload` at 2a29594 on 2026-12-23 (ss); C, the run of `make wireload` at 2a29594 on 2026-12-23 (tt); D, the run of `make wireload` at 8dcc53d on 2026-12-23 (ff), where a later run stands over an earlier one for the benches and corners it reran. Every figure is on the schematic. A margin is the distance inside the limit in the row's unit, negative when the row misses, and the move is the margin at 2 less the margin at 1.

| Row | Corner | Limit | Wireload 1 | Wireload 2 | Margin at 1 | Margin at 2 | Move | At 2 | Run |
|---|---|---|---|---|---|---|---|---|---|
| range_low | tt | ≤ 2 GHz | 1.762 | 1.755 | 0.238 | 0.245 | 0.007 | met | A |
| range_low | ss | ≤ 2 GHz | 1.547 | 1.54 | 0.453 | 0.46 | 0.007 | met | B |
| range_low | ff | ≤ 2 GHz | 1.496 | 1.489 | 0.504 | 0.511 | 0.007 | met | D |
| range_high | tt | ≥ 4 GHz | 5.908 | 5.594 | 1.908 | 1.594 | −0.314 | met | A |
| range_high | ss | ≥ 4 GHz | 5.047 | 4.793 | 1.047 | 0.793 | −0.254 | met | B |
| range_high | ff | ≥ 4 GHz | 6.093 | 5.755 | 2.093 | 1.755 | −0.338 | met | D |
| band_overlap | tt | ≥ 25 % | 69.03 | 70.45 | 44.03 | 45.45 | 1.42 | met | A |
| band_overlap | ss | ≥ 25 % | 50.15 | 54.15 | 25.15 | 29.15 | 4 | met | B |
| band_overlap | ff | ≥ 25 % | 85.96 | 86.06 | 60.96 | 61.06 | 0.1 | met | D |
| bandwidth_low | tt | ≥ 3.5 MHz | 4.777 | 4.85 | 1.277 | 1.35 | 0.073 | met | A |
| bandwidth_low | ss | ≥ 3.5 MHz | 4.03 | 4.023 | 0.53 | 0.523 | −0.007 | met | B |
| bandwidth_low | ff | ≥ 3.5 MHz | 4.77 | 4.7 | 1.27 | 1.2 | −0.07 | met | D |
| bandwidth_high | tt | ≤ 6.5 MHz | 5.533 | 5.485 | 0.967 | 1.015 | 0.048 | met | A |
| bandwidth_high | ss | ≤ 6.5 MHz | 5.223 | 5.179 | 1.277 | 1.321 | 0.044 | met | B |
| bandwidth_high | ff | ≤ 6.5 MHz | 5.771 | 5.82 | 0.729 | 0.68 | −0.049 | met | D |
| phase_margin | tt | ≥ 50 deg | 60.21 | 60.31 | 10.21 | 10.31 | 0.1 | met | A |
| phase_margin | ss | ≥ 50 deg | 59.67 | 59.73 | 9.67 | 9.73 | 0.06 | met | B |
| phase_margin | ff | ≥ 50 deg | 60.65 | 60.6 | 10.65 | 10.6 | −0.05 | met | D |
| settling | tt | ≤ 1 us | 0.844 | 0.84 | 0.156 | 0.16 | 0.004 | met | A |
| settling | ss | ≤ 1 us | 0.988 | 0.968 | 0.012 | 0.032 | 0.02 | met | B |
| settling | ff | ≤ 1 us | 0.928 | 0.928 | 0.072 | 0.072 | 0 | met | D |
| jitter | ss | ≤ 15 ps | 37.49 | 36.09 | −22.49 | −21.09 | 1.399 | missed | B |
| jitter_stretch (stretch) | tt | ≤ 10 ps | no figure | 40.57 |  | −30.57 |  | missed | A |
| jitter_stretch (stretch) | ss | ≤ 10 ps | 37.49 | 36.09 | −27.49 | −26.09 | 1.399 | missed | B |
| jitter_stretch (stretch) | ff | ≤ 10 ps | no figure | no figure |  |  |  | no figure | |
| spur | tt | ≤ −35 dBc | −25.2 | −25.53 | −9.8 | −9.47 | 0.33 | missed | A |
| spur | ss | ≤ −35 dBc | −41.81 | −42.2 | 6.81 | 7.2 | 0.39 | met | B |
| spur | ff | ≤ −35 dBc | −10.94 | −10.39 | −24.06 | −24.61 | −0.55 | missed | D |
| spur_stretch (stretch) | tt | ≤ −45 dBc | −25.2 | −25.53 | −19.8 | −19.47 | 0.33 | missed | A |
| spur_stretch (stretch) | ss | ≤ −45 dBc | −41.81 | −42.2 | −3.19 | −2.8 | 0.39 | missed | B |
| spur_stretch (stretch) | ff | ≤ −45 dBc | −10.94 | −10.39 | −34.06 | −34.61 | −0.55 | missed | D |
| supply_ripple | tt | ≤ 0.5 % | 2.104 | 2.221 | −1.604 | −1.721 | −0.117 | missed | A |
| supply_ripple | ss | ≤ 0.5 % | 1.485 | 1.44 | −0.985 | −0.94 | 0.045 | missed | A |
| supply_ripple | ff | ≤ 0.5 % | no figure | 2.997 |  | −2.497 |  | missed | A |
| lock_typical | tt | ≥ 1 | 1 | 0 | 0 | −1 | −1 | missed | C |
| lock_corners | tt | ≥ 1 | 1 | 0 | 0 | −1 | −1 | missed | C |
| lock_corners | ss | ≥ 1 | 1 | 1 | 0 | 0 | 0 | met | B |
| lock_corners | ff | ≥ 1 | 0 | 0 | −1 | −1 | 0 | missed | A |
| static_phase_error | tt | ≤ 25 ps | 1.532 | 2.933 | 23.47 | 22.07 | −1.401 | met | A |
| static_phase_error | ss | ≤ 25 ps | 2.789 | 3.19 | 22.21 | 21.81 | −0.401 | met | A |
| static_phase_error | ff | ≤ 25 ps | 1.069 | 8.381 | 23.93 | 16.62 | −7.312 | met | A |
| power | tt | ≤ 32 mW | 0.8813 | no figure | 31.12 |  |  | no figure | |
| model_agreement | tt | ≤ 20 % | 4.004 | 11.1 | 16 | 8.9 | −7.096 | met | C |
| model_agreement | ss | ≤ 20 % | 10.92 | 14.46 | 9.08 | 5.54 | −3.54 | met | B |
| model_agreement | ff | ≤ 20 % | 17.17 | 11.84 | 2.83 | 8.16 | 5.33 | met | A |
| logic_bench | tt | ≤ 0 | 0 | 0 | 0 | 0 | 0 | met | A |
| logic_reset | tt | ≤ 0 | 0 | 0 | 0 | 0 | 0 | met | A |
| flow_violations | tt | ≤ 0 | | | | | | no bench yet | |
| setup_slack | tt | ≥ 0 ns | | | | | | no bench yet | |
| hold_slack | tt | ≥ 0 ns | | | | | | no bench yet | |
| ring_sideband_fref_d50 (stretch) | tt | ≤ −60 dBc | −53.9 | −52.07 | −6.1 | −7.93 | −1.83 | missed | A |
| ring_sideband_fref_d50 (stretch) | ss | ≤ −60 dBc | −67.47 | −65.76 | 7.47 | 5.76 | −1.71 | met | B |
| ring_sideband_fref_d50 (stretch) | ff | ≤ −60 dBc | −42.08 | −39.84 | −17.92 | −20.16 | −2.24 | missed | D |
| ring_sideband_fref_d45 (stretch) | tt | ≤ −60 dBc | −25.2 | −25.54 | −34.8 | −34.46 | 0.34 | missed | A |
| ring_sideband_fref_d45 (stretch) | ss | ≤ −60 dBc | −41.84 | −42.26 | −18.16 | −17.74 | 0.42 | missed | B |
| ring_sideband_fref_d45 (stretch) | ff | ≤ −60 dBc | −10.94 | −10.39 | −49.06 | −49.61 | −0.55 | missed | D |
| ring_sideband_2fref_d50 (stretch) | tt | ≤ −60 dBc | −35.7 | −36.01 | −24.3 | −23.99 | 0.31 | missed | A |
| ring_sideband_2fref_d50 (stretch) | ss | ≤ −60 dBc | −50 | −50.32 | −10 | −9.68 | 0.32 | missed | B |
| ring_sideband_2fref_d50 (stretch) | ff | ≤ −60 dBc | −21.28 | −20.8 | −38.72 | −39.2 | −0.48 | missed | D |
| ring_sideband_2fref_d45 (stretch) | tt | ≤ −60 dBc | −36.19 | −36.47 | −23.81 | −23.53 | 0.28 | missed | A |
| ring_sideband_2fref_d45 (stretch) | ss | ≤ −60 dBc | −50.42 | −50.67 | −9.58 | −9.33 | 0.25 | missed | B |
| ring_sideband_2fref_d45 (stretch) | ff | ≤ −60 dBc | −21.88 | −21.38 | −38.12 | −38.62 | −0.5 | missed | D |
| mmd_count_errors | tt | ≤ 0 | 0 | 0 | 0 | 0 | 0 | met | A |
| mmd_count_errors | ss | ≤ 0 | 0 | 0 | 0 | 0 | 0 | met | A |
| mmd_count_errors | ff | ≤ 0 | 0 | 0 | 0 | 0 | 0 | met | A |
| mmd_count_coverage | tt | ≤ 0 | 0 | 0 | 0 | 0 | 0 | met | A |
| mmd_count_coverage | ss | ≤ 0 | 0 | 0 | 0 | 0 | 0 | met | A |
| mmd_count_coverage | ff | ≤ 0 | 0 | 0 | 0 | 0 | 0 | met | A |
| bias_off_cp | tt | ≤ 100 nA | 0.6009 | 0.6009 | 99.4 | 99.4 | 0 | met | A |
| bias_off_cp | ss | ≤ 100 nA | 16.76 | 16.76 | 83.24 | 83.24 | 0 | met | A |
| bias_off_cp | ff | ≤ 100 nA | 0.01025 | 0.01025 | 99.99 | 99.99 | 0 | met | A |
| bias_off_ldo | tt | ≤ 100 nA | 0.6009 | 0.6009 | 99.4 | 99.4 | 0 | met | A |
| bias_off_ldo | ss | ≤ 100 nA | 16.76 | 16.76 | 83.24 | 83.24 | 0 | met | A |
| bias_off_ldo | ff | ≤ 100 nA | 0.01025 | 0.01025 | 99.99 | 99.99 | 0 | met | A |
| bias_off_vco | tt | ≤ 100 nA | 0.6009 | 0.6009 | 99.4 | 99.4 | 0 | met | A |
| bias_off_vco | ss | ≤ 100 nA | 16.76 | 16.76 | 83.24 | 83.24 | 0 | met | A |
| bias_off_vco | ff | ≤ 100 nA | 0.01024 | 0.01024 | 99.99 | 99.99 | 0 | met | A |
<!-- END wireload -->

## Crossings

We run the shortest bench of every block at the five crossings of the corners that the specification's ranges allow and no sign-off row gates: ss models at -40 °C (slow and cold), ff models at 110 °C with 0.665 V and with 0.735 V (fast and hot at low and at high supply), and tt with rspread and cspread pulled apart both ways. The table below is of the cells of a8fbc09, with the V-to-I's input buffers. Each crossing is a corner of the limits file with some values changed, wireload stays at 1, and a run that fails stays in the table with its cause. The bias, regulator, PFD, pump and filter runs are repeated at the nearer sign-off corners for comparison. The oscillator, output buffer and divider runs are not, since they take about 400 CPU s a corner, and their figures at tt, ss and ff are in the block table above.

- At the slow and cold crossing the oscillator start-up deck (both bands) and the output buffer deck still have no operating point of their own. ngspice stops on NaN at the oscillator's bias input ibias after gmin and source stepping, and the runner then runs each deck again with a 10 GΩ shunt on every node, which converges (failure note "vco and outbuf: no operating point at ss and -40 °C"). The figures in that column come from the shunted runs. The ring starts in both bands and spans 1.415 to 5.265 GHz there, and every other block works at this crossing.
- The ring runs fastest hot and at high supply. At ff, 0.735 V and 110 °C band 0 starts at 1.852 GHz at vtune 0.15 V, 148 MHz under the specification's 2.0 GHz, against 1.798 GHz at 0.665 V, so the supply alone moves it by 3%. Before the bank's steps 1 to 5 grew by 11% it started at 2.018 GHz there, and FREQ = 8.0 could not lock (failure note "vco: band 0 above 2.0 GHz fast and hot at high supply"). The crossing is now the bench vco_fast_hot and its rows range_low_fast_hot and range_high_fast_hot.
- With R at 1.2 and C at 0.8 the oscillator's range narrows from both ends (band 0 at 0.15 V rises to 1.697 GHz and band 7 at 0.45 V falls to 5.782 GHz, against 1.639 and 5.966 GHz at tt in the oscillator table of `make tables` on the same cells), which fits a tuning current (vtune − vc_mid)/RT that falls with 1/rspread. R at 0.8 and C at 1.2 widen it the other way. Both ends still cover the specification's 2.0 to 4.0 GHz.
- The regulator's phase margin follows temperature more than process. At 6 mA it is 62.7° at the slow and cold crossing against 92.1° at ss.
- The RC timer's code follows the R C product, so both spread crossings (a product of 0.96) take code 2, as tt does, and the filter's R C after trim lies between 0.941 and 1.037 of nominal at every crossing and sign-off corner. The divider divides by 16 to the end of its sweep near 9.7 GHz at every crossing.

<!-- BEGIN crossings -->
Generated by `make crossings` (python3 -m pumice.crossings) at commit b1a5019 on 2026-12-26, 2030 CPU s of ngspice runs in 1833 s of wall time.

| Block | Figure | ss, 0.665 V, −40 °C, R and C 1.2 | ff, 0.665 V, 110 °C, R and C 0.8 | ff, 0.735 V, 110 °C, R and C 0.8 | tt, R 1.2, C 0.8 | tt, R 0.8, C 1.2 | ss (sign-off) | ff (sign-off) | tt (sign-off) |
|---|---|---|---|---|---|---|---|---|---|
| bias | vref_ldo / vc_lo / vc_mid / vc_hi (mV) | 246.7 / 197.4 / 296.0 / 394.7 | 248.8 / 199.0 / 298.6 / 398.1 | 253.1 / 202.5 / 303.8 / 405.0 | 249.6 / 199.7 / 299.5 / 399.4 | 247.3 / 197.8 / 296.8 / 395.7 | 248.0 / 198.4 / 297.6 / 396.8 | 249.5 / 199.6 / 299.4 / 399.2 | 248.9 / 199.1 / 298.6 / 398.2 |
| bias | ib_cp / ib_ldo / ib_vco into diode loads (µA) | 8.23 / 8.23 / 8.23 | 12.55 / 12.55 / 12.55 | 12.72 / 12.72 / 12.72 | 8.34 / 8.34 / 8.34 | 12.39 / 12.39 / 12.39 | 8.33 / 8.33 / 8.33 | 12.49 / 12.49 / 12.49 | 9.98 / 9.98 / 9.98 |
| bias | replica RC timer (ns) and the cycles the logic counts | 400.9, 100 | 179.5, 44 | 185.6, 46 | 270.9, 67 | 265.4, 66 | 403.6, 100 | 179.6, 44 | 279.9, 69 |
| bias | ctrim from the count, and the filter's R C after trim (share of nominal) | 0, 1.037 | 5, 0.941 | 5, 0.941 | 2, 0.979 | 2, 0.979 | 0, 1.037 | 5, 0.941 | 2, 1.020 |
| ldo | vreg at 0.1 / 6 mA (V) | 0.5001 / 0.4937 | 0.5088 / 0.4937 | 0.5091 / 0.4950 | 0.5026 / 0.4943 | 0.5021 / 0.4943 | 0.5065 / 0.4890 | 0.5010 / 0.4960 | 0.5024 / 0.4943 |
| ldo | largest vreg error over 0.1 to 6 mA (%) | 1.26 | 1.75 | 1.82 | 1.15 | 1.14 | 2.20 | 0.80 | 1.14 |
| ldo | phase margin at 0.1 / 6 mA (deg), 20 mV below vdd | 64.2 / 62.7 | 93.0 / 75.8 | 93.1 / 74.3 | 81.3 / 71.8 | 82.0 / 70.1 | 95.2 / 92.1 | 63.1 / 58.6 | 82.6 / 71.9 |
| ldo | supply rejection at 50 MHz, worse load (dB), 20 mV below vdd | 22.4 | 26.4 | 33.3 | 29.7 | 29.9 | 22.9 | 33.3 | 29.9 |
| vco | band 0 at vtune 0.15 V, band 7 at 0.45 V (GHz) | 1.415, 5.265 | 1.798, 6.623 | 1.852, 6.804 | 1.697, 5.782 | 1.523, 6.074 | not run | not run | not run |
| vco | ph0 − phb0 at 16 to 20 ns from a bias ramp, band 0 / band 7 (mV) | 774 / 860 | 572 / 702 | 578 / 710 | 682 / 782 | 718 / 832 | not run | not run | not run |
| vco | start-up hold released, band 0 / band 7 (ns) | 6.82 / 6.82 | 6.64 / 6.64 | 6.62 / 6.62 | 6.65 / 6.65 | 6.71 / 6.70 | not run | not run | not run |
| vco | reference settled, later of the two runs (ns) | 44.0 | 34.5 | 35.0 | 33.0 | 35.0 | not run | not run | not run |
| outbuf | clk_out frequency (GHz) and duty (%), band 7 at vtune 0.40 V | 5.05, 55.4 | 6.25, 51.6 | 6.42, 50.8 | 5.51, 52.9 | 5.78, 54.4 | not run | not run | not run |
| outbuf | clk_out rise / fall 20-80% at 30 fF (ps) | 35.3 / 37.9 | 27.0 / 28.6 | 24.6 / 26.7 | 29.7 / 31.6 | 29.7 / 31.5 | not run | not run | not run |
| outbuf | runt / narrow pulses of the enable toggles | 0 / 0 of 31 | 0 / 0 of 38 | 0 / 0 of 39 | 0 / 0 of 33 | 0 / 0 of 36 | not run | not run | not run |
| mmd | highest input frequency at modulus 16 (GHz) | ≥ 9.72 (end of the sweep) | ≥ 9.74 (end of the sweep) | ≥ 9.74 (end of the sweep) | ≥ 9.68 (end of the sweep) | ≥ 9.68 (end of the sweep) | not run | not run | not run |
| pfd | reset pulse at zero phase error (ps) | 67.8 | 59.2 | 54.3 | 59.7 | 59.7 | 78.9 | 46.8 | 59.7 |
| pfd | UP against DN delay (ps) | -0.05 | -0.11 | -0.12 | -0.08 | -0.08 | -0.07 | -0.10 | -0.08 |
| cp | I_up / I_dn at vctrl 0.30 V, code 8 (µA) | 15.27 / 15.61 | 24.11 / 23.92 | 25.21 / 24.96 | 16.13 / 16.14 | 23.42 / 23.65 | 15.85 / 15.67 | 24.05 / 23.87 | 19.11 / 19.29 |
| cp | UP switching delay, UP current edge 10-90% (ps) | 9.0, 1.6 | 6.7, 2.4 | 5.8, 2.2 | 7.0, 1.5 | 7.1, 2.0 | 9.7, 3.3 | 5.2, 1.7 | 7.0, 1.7 |
| loop_filter | ctrim from the RC timer, and the model's transimpedance against the AC run, worst of 0.2, 10 and 50 MHz (%) | 0, 0.446 | 5, 0.103 | 5, 0.103 | 2, 0.330 | 2, 0.220 | 0, 0.446 | 5, 0.103 | 2, 0.268 |
| all | CPU of the block runs (s) | 368 | 397 | 369 | 383 | 396 | 40 | 37 | 39 |
<!-- END crossings -->

## Mismatch

Every FinFET of the PFD and of the divider carries its own threshold offset, drawn with σ = 15 mV from the seed's number, at the corner's models, temperature, supply and spreads. The divider's netlist is flattened first, because its 2/3 cells and flip-flops are instances of a few subcircuits and would otherwise share their offsets.

Each offset is keyed by the seed, the subcircuit and the device's name, so it does not move when another cell changes. Under mismatch the UP against DN delay has a mean of −0.24 to −0.38 ps and a σ of 1.6 to 3.1 ps, against −0.07 to −0.10 ps without it, and its worst is 5.18 ps at ss (seed 7). The reset pulse moves little (σ of 0.8 to 1.5 ps) and stays within 57 to 61 ps at tt, 75 to 80 ps at ss and 45 to 48 ps at ff. Every PFD run finishes. Two sweep points had once aborted on a last time step of 2.5e-24 s at the stop, which lay on the 2 ps step grid, and now stop half a picosecond off it, and the deck carries rshunt since one seed had no operating point at ff (failure notes "PFD sweep point stopped on its last time step" and "PFD deck found no operating point at ff with seed 2").

The divider deck registers its word on div_clk's rising edge, as the MASH does, holds the flops reset until its 1 ns supply ramp ends, and refuses a word with a bit between 20% and 80% of the rails at its loading edge (failure note "Divider count deck held a half-switched word"). Every seed at every corner counted each checked division right, 25 to 27 divisions a run. The runs stop early to keep the 48 runs near 6000 CPU s (6590 s in this run), and each checks the word changes 4→16, 4→31, 7→8, 7→15, 8→7, 15→4, 15→16, 16→15 and 31→4, and 23 of the 24 also 10→7.

<!-- BEGIN mismatch -->
Generated by `make mismatch` (python3 -m pumice.mismatch_tables) at commit b135787 on 2026-12-26.

| Corner | Figure | seed 1 | seed 2 | seed 3 | seed 4 | seed 5 | seed 6 | seed 7 | seed 8 | mean | σ | worst |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | UP against DN delay (ps) | −0.28 | −0.06 | 0.51 | −0.92 | −2.85 | 0.88 | 3.67 | −3.37 | −0.30 | 2.21 | 3.67 (seed 7) |
| tt | reset pulse (ps) | 59.5 | 60.0 | 60.2 | 58.7 | 58.8 | 60.3 | 57.0 | 58.9 | 59.2 | 1.1 | 60.3 (seed 6) |
| ss | UP against DN delay (ps) | −0.48 | 0.09 | 0.79 | −1.23 | −4.07 | 1.35 | 5.18 | −4.68 | −0.38 | 3.12 | 5.18 (seed 7) |
| ss | reset pulse (ps) | 78.7 | 79.4 | 79.5 | 77.6 | 77.6 | 79.5 | 75.0 | 77.8 | 78.1 | 1.5 | 79.5 (seed 6) |
| ff | UP against DN delay (ps) | −0.09 | −0.15 | 0.28 | −0.70 | −2.04 | 0.56 | 2.63 | −2.41 | −0.24 | 1.58 | 2.63 (seed 7) |
| ff | reset pulse (ps) | 46.8 | 46.9 | 47.3 | 46.1 | 46.2 | 47.3 | 45.0 | 46.3 | 46.5 | 0.8 | 47.3 (seed 3) |

The worst UP against DN delay is the one of largest magnitude, the worst reset pulse the longest. σ is the sample standard deviation over the seeds.

The divider runs stop after 400 clock periods at 4 GHz (100 ns) of the deck's 560.

| Corner | Figure | seed 1 | seed 2 | seed 3 | seed 4 | seed 5 | seed 6 | seed 7 | seed 8 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | division cycles checked | 26 | 26 | 25 | 26 | 25 | 26 | 26 | 26 |
| tt | count errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| ss | division cycles checked | 26 | 26 | 26 | 26 | 26 | 26 | 26 | 26 |
| ss | count errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| ff | division cycles checked | 25 | 27 | 27 | 27 | 26 | 27 | 25 | 25 |
| ff | count errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

| Corner | Seeds | Word changes checked | Required changes not checked |
| --- | --- | --- | --- |
| tt | every seed | 4→16, 4→31, 7→8, 7→15, 8→7, 10→7, 15→4, 15→16, 16→15, 31→4 | none |
| ss | every seed | 4→16, 4→31, 7→8, 7→15, 8→7, 10→7, 15→4, 15→16, 16→15, 31→4 | none |
| ff | 1, 2, 3, 4, 6, 7, 8 | 4→16, 4→31, 7→8, 7→15, 8→7, 10→7, 15→4, 15→16, 16→15, 31→4 | none |
| ff | 5 | 4→16, 4→31, 7→8, 7→15, 8→7, 15→4, 15→16, 16→15, 31→4 | none |
<!-- END mismatch -->

## Supply power

Locked at 4.0 GHz at tt, the analog blocks (regulator included) draw 1.26 mA from 0.70 V, 0.881 mW, averaged over the last eight reference cycles of a transistor run whose PFD pulses stayed within 127 ps over that window (schematic, integer bench in the CI runs of f6be50c and 639fbbb, which agree). With the power run at a 4 ps step the CI run of d7df4a5 reads 0.882 mW, its window's pulses within 118 ps.

<!-- BEGIN power -->
Generated by `make power-blocks` (python3 -m pumice.power_blocks) at commit ba22c33 on 2026-12-23, from one transistor run (schematic) of the integer bench's power run, locked at 4.0 GHz at tt, with each block's vdd pin on a 0 V source of its own and each vreg pin but the regulator's on one from vreg. Currents are averaged over 25.489 to 57.489 ns, the power row's window of the last eight reference cycles.

| Block | vdd pin (µA) | vreg pin (µA) | Power (µW) | Share (%) |
|---|---|---|---|---|
| bias | 49.87 |  | 34.91 | 4.0 |
| ldo | 810.61 | -346.84 (delivered) | 394.28 | 44.7 |
| vco | 194.54 | 342.22 | 307.02 | 34.8 |
| outbuf | 123.01 | 4.62 | 88.41 | 10.0 |
| mmd | 25.75 |  | 18.02 | 2.0 |
| pfd | 3.74 |  | 2.62 | 0.3 |
| cp | 42.11 |  | 29.48 | 3.3 |
| loop_filter | 0.02 |  | 0.02 | 0.0 |
| iref, the testbench's 10 µA reference from vdd (the rail's total less the blocks) | 10.00 | | 7.00 | 0.8 |
| **sum, split-pin run** | **1259.66** | | **881.76** | 100 |
| single-source run, the CI run of d7df4a5 | | | 881.80 | |

A block on vreg is charged its vreg current at the window's mean vreg of 0.4992 V, and the regulator keeps its own current and the dropout of what it delivers. The split-pin sum differs from the single-source run by -0.00% (bound 1%).
The loop held lock over the window, with every division counted right and PFD pulses within 118 ps.
<!-- END power -->

## Area

<!-- BEGIN area -->
Estimate from the schematic netlists at commit b1a5019 on 2026-12-26, by `make area` (python3 -m pumice.area). No analog block is drawn, so each area is its devices at the kit's pitches and densities below, and no layout has checked it.

| Block | Devices (transistors, capacitors, resistors) | Fin area (µm²) | Capacitor area (µm²) | Resistor area (µm²) | Estimate (µm²) |
|---|---|---|---|---|---|
| bias | 50 (35, 5, 10) | 1.0 | 4337.0 | 549.7 | 4889.7 |
| ldo | 16 (11, 2, 3) | 5.9 | 41847.9 | 0.8 | 41866.5 |
| vco | 340 (251, 78, 11) | 14.1 | 1077.7 | 829.5 | 1949.6 |
| outbuf | 34 (34, 0, 0) | 0.6 | 0.0 | 0.0 | 1.8 |
| mmd | 407 (407, 0, 0) | 2.7 | 0.0 | 0.0 | 8.1 |
| pfd | 88 (88, 0, 0) | 0.7 | 0.0 | 0.0 | 2.1 |
| cp | 95 (91, 3, 1) | 1.4 | 451.8 | 12.8 | 468.6 |
| loop_filter | 41 (27, 12, 2) | 1.9 | 7356.7 | 10.9 | 7373.3 |
| logic, from the flow bench, the CI run of 1d2de8c | | | | | 1317 |
| **analog blocks** | | | | | **56560** |
| **sum** | | | | | **57877** |

The estimate rests on these figures of the kit and assumptions.

- Fin pitch 27 nm and gate pitch 54 nm (ASAP7 PDK design rule manual, FIN.S.1 and GATE.S.1). A channel of k times 21 nm is k gates in series, since the drawn gate length is fixed (GATE.W.1).
- Each transistor is charged 2 more gate pitches for a diffusion break, because diffusions on different nets must be 92 nm apart (ACTIVE.S.2A).
- The fin area is multiplied by a routing factor of 3. A 7.5-track row of the kit's cells holds six fins in 270 nm (1.67), and analog devices add dummies, guard rings and wider wiring.
- The kit's layer tables include no capacitor or resistor layer (ASAP7 PDK design rule manual, section 2, layer information). Capacitors are taken as finger capacitors on M1 to M5 at 4.98 fF/µm². This is the lateral field between fingers at each layer's minimum width and space (18 nm on M1 to M3, 24 nm on M4 and M5), at an assumed aspect ratio of 2 and k of 3 (6.64 fF/µm²), less a quarter for ends, vias and wiring.
- The regulator's output capacitor (COUT), which holds vreg to vss, is a MOS capacitor of 46.9 aF a fin and gate (oxide and overlap terms of the kit's TT model card, fringe left out) on a fin pitch by a gate pitch, times the row factor, which gives 19.3 fF/µm².
- Resistors are minimum-width M1 meanders at 70.4 Ω/µm on a 36 nm pitch with a quarter more for turns and contacts (1.56 kΩ/µm²), from the M1 resistance that the OpenROAD flow scripts set for ASAP7.
- The 548 wire-load capacitors of the netlists stand for wiring and have no area of their own.
<!-- END area -->

## Plots

![Oscillator bands at tt](img/tuning_tt.png)

![Lock transient at tt](img/lock_tt.png)

![Phase noise by source at ss](img/phase_noise_ss.png)

The tuning curves at tt are drawn by `make plots` (pumice/plots.py) from the folder of the CI run of e080b58, and the lock transients (the settling runs at tt, ss and ff, img/lock_*.png) from that of the CI run of 1326eae, both on the schematic. The closed-loop phase noise by source at tt, ss and ff (img/phase_noise_*.png) is a model estimate drawn by `make noise-budget` at 8dcc53d. The model's settling after the worst 200 MHz step of each corner is in img/settle_model_*.png, and the routed logic is shown above under the control logic.

## Open items

Every row that is not met yet, and every part of the specification not built yet, stands in signoff/pending with its reason and best figure, and CI prints the list. The table below is that list as committed. Spur, jitter, supply ripple and lock at ff stall on the oscillator's current path, where a 1:10 tail mirror carries the switched-capacitor reference's noise, ripple and edge steps into the ring. Each has three recorded attempts, and each stays open until that current is rebuilt with a split tail off the reference clock.

<!-- BEGIN pending -->
<!-- generated by python3 -m pumice.rows_table from signoff/pending at 2361034; edit the generator or the list, not these lines -->

| Open item | Reason and best figure |
|---|---|
| pumice-tile:spec:jitter | missed at ss after three recorded attempts, best figure 17.37 ps against 15 (model estimate, noise bench at ss on a sizing of the buffered reference copy, withdrawn for its ff start); the committed cell reads 39.30 ps, 38.78 of it the ring's tail current (model bench in the CI run of e080b58, with the V-to-I's input buffers, whose slowest pole at ss is 70.8 MHz; 37.84 ps in the CI run of 0ca0cde, with bank steps 1 to 5 grown; 37.41 ps in the CI run of 75f7386 with all seven steps grown; 37.83 ps in the CI run of 1d2de8c, with the V-to-I's slowest pole of three steps, 121.3 MHz at ss, where the middle step alone had given 170.8; 37.55 ps in the CI run of 0828641; 37.49 ps in the CI run of 74f9fc2 with the sensitivity run's 6 ps step, now 5 ps; with the pump's share at the measured 78.9 ps reset pulse and the channel's code 9; 37.97 ps in the CI run of 639fbbb), 36.9 ps of it the ring's tail current (at tt and ff, outside CI, the same estimate reads 37.53 and 54.80 ps, 36.91 and 54.08 of it the tail: make noise-budget at 8dcc53d), 160 pA/rtHz at 10 MHz from the reference copy's filter resistors RF1 to RF3 and the V-to-I branches multiplied by the 1:10 tail mirror. Attempts in doc/failures: the reference filter at 1 to 5 kohm left the reference unsettled; the V-to-I branches at four times the current gave about 17 ps from the tail run alone; the buffered copy of NPR behind a 320 kHz filter to vdd gave 17.37 ps. Every attempt stalled on the same cause, the 1:10 mirror multiplying five branches of 25 to 32 pA/rtHz, so the change of design is at the tail itself: a split tail whose fixed group copies a static DAC current at equal density behind a filter to vss, and whose tuning group copies the V-to-I's sink at 1:2 or less |
| pumice-tile:spec:supply_ripple | missed after three recorded attempts, best figure 0.911% at tt against 0.5% (supply bench at fcf9af4, buffered copy of NPR behind a 320 kHz filter to vdd, withdrawn for its ff start); the committed cell reads 2.102% at tt and 1.483% at ss at the bench's 3 ps step (CI run of d7df4a5; 2.104% and 1.485% at 1 ps in the CI runs of 639fbbb and 74f9fc2), and at ff the runs, started from the behavioural oscillator's operating point, read 2.52% (band 0) and 2.93% (band 7) while the control run drifted to 0.0529% against its 0.05% bound, so the bench gives no figure there. The bias and regulator paths alone read 0.0005% and 0.018%; the rest enters through the oscillator's vdd pin, mainly through the reference copy NPF, whose gate follows the servo output g that keeps 12% of the vdd ripple. Attempts in doc/failures: filtered bias copies (kept, the bias path is met), cascoded vdd-side sources in the oscillator (2.089% at tt at ca6beb7, withdrawn since they slowed the ss reference past its check), the buffered copy of NPR (0.911%). The cause each time is the 1:10 tail mirror carrying the reference copy's ripple, so the change of design is the split tail of the oscillator's current, with the fixed group's gate filtered to vss |
| pumice-tile:spec:lock_corners | met at tt and ss; missed at ff after three recorded attempts, best figure a check run that counts all 8 divisions right with 8 UP pulses the right way but one DN pulse against the two needed (loop bench at ff at fdd18d6 and in the CI runs of 639fbbb, 74f9fc2 and d7df4a5, the last with the pipelined MASH and pulses of 7007 6061 2118 1552 1064 -1343 267 711 1322 532 ps; its settling run locked at 6.7 ps). Attempts in doc/failures: the whole deck's own operating point at ff (no DC solution with .nodeset, gmin, source stepping or rshunt; note Loop operating point at ff), a supply-ramp start (the bias block's filters hold it off for 0.1 to 1 us; note Supply-ramp start of the whole deck at ff), and a start from the settling form's operating point (note Check run's start-up kick at ff). Analysis: the check run's 2 ns hold-back also stretches the oscillator's switched-capacitor reference cycle, which cuts the ring's tail current from 270 to 138 uA for a few ns at ff, so the ring follows most of the step and the UP pulses return after one DN pulse. The cause is the oscillator answering reference edges through its current path, so the change of design is the oscillator's current rebuilt off the reference clock, not a fourth patch of the bench's start |
| pumice-tile:spec:spur | missed at tt and ff, met at ss: the spur figure now counts the ring's own FM at fref and 2 fref beside vtune's tone, and reads -25.01 dBc at tt, -42.02 at ss and -10.7 at ff against -35 (model bench in the CI run of e080b58, schematic blocks, at each corner's spur channel, the integer channel whose ring sidebands are worst in the committed table of make ring-sidebands at a8fbc09: N = 15 in band 5 at tt, in band 6 at ss and in band 5 at ff; -24.89, -41.34 and -10.72 dBc in the CI run of 0ca0cde, before the V-to-I's input buffers), all of it the ring's part at fref with ref_clk at 45% duty; vtune's tone alone reads -96.0, -90.8 and -98.5 dBc at the worst of eight mismatch seeds at the same channels, with each device's offset keyed by its seed, subcircuit and name. The -90.6 to -99.8 dBc of the CI run of 639fbbb counted vtune's tone alone and was untrue for the circuit, so this corrects a measurement and eases no limit. Cause: the oscillator's switched-capacitor reference delivers one charge packet a clock phase, which reaches the ring's tail through the 130 MHz ladder and the 1:10 mirror (doc/failures, vco: the switched-capacitor reference frequency-modulates the ring at fref and 2 fref); at 45% duty the packets fall unevenly and the fref tone rises about 30 dB (-53.9 dBc at 50% at tt). No attempt yet: the change of design is the oscillator's current rebuilt off the reference clock, a static DAC current for the fixed group behind a filter to vss |
| vco_span | span S 1.85 to 1.91 at ff and 1.41 to 1.43 at tt against 1.25 to 1.45: the fixed ring current follows cspread and the tuning current 1/rspread, and since the tail mirror now holds its ratio the whole spread reaches the ring |
| vco_gain | the ring's df/dvtune spreads 12.9, 14.2 and 15.8% about each band's average at tt, ss and ff against 7% (oscillator tables of make tables on the cells of a8fbc09; 9.8, 8.2 and 12.2% before the V-to-I's input buffers, whose level-shift sink adds 1.06 of gain at the bottom of the range against 1.02 at the top), and the tail drain reaches only 0.113 V at 0.45 V against 0.15 V; the V-to-I's current gain spreads 3.9, 6.3 and 1.8% (model bench in the CI run of e080b58). The next step is a cascode on the level-shift sink and its reference, both held at one drain voltage, so that the shift no longer follows vtune |
| vco_supply_path | vdd ripple reaches the ring through the reference copy NPF's gate (the servo output g keeps 12% of the ripple at 50 MHz); cascodes on the vdd-side sources alone moved the supply figure from 2.104 to 2.089% at tt and were withdrawn, since they slowed the reference past the ss table's settling check; the oscillator's own path is far above 0.1%; a buffered copy of NPR behind a 320 kHz filter took NPF's path out (0.911% at tt, supply bench at fcf9af4) and was withdrawn for its ff start-up; at DC the ring's tail in band 0 at vtune 0.15 V rises 3.6% from 0.665 to 0.735 V at ff and 110 C (the reference servo's output follows vdd, and the V-to-I's folding mirror and the tail mirror's drain servo add to it), and the capacitor bank now leaves band 0 4% of room under 2.0 GHz there for it (doc/failures, vco: band 0 above 2.0 GHz fast and hot at high supply) |
| supply_paths | the split-pin diagnostic (make supply-paths at 655fba2, schematic) puts the supply figure on the oscillator's own vdd pin at every corner: 2.102% at tt and 1.49% at ss with ripple on that pin alone, against its 0.1% share, while the regulator's pin reads 0.0117% and 0.0088% and the bias block's 0.0049% and 0.0100%; at ff the pins read 2.935% (oscillator), 0.0417% (regulator) and 0.0513% (bias), but the control run reads 0.0526%, so the regulator's and bias block's figures there lie under the fit's floor and are not resolved; the oscillator's path is the supply_ripple row's cause and goes with the oscillator's current rebuilt off the reference clock |
| supply_ff_op | no band of the supply deck has an operating point at ff; the runs now start from the operating point of the deck with the oscillator and output buffer behavioural, and pass their settling check, but vc_mid_vco and vreg then drift through their 1 us filters (0.33 and 0.57 mV over the run) and the control run reads 0.0526% against 0.05%; next, the oscillator's own operating point at that bias (doc/failures, Supply bench's bottom band has no operating point at ff) |
| vco_ring_wire_load | not built: the ring's inner nets ph1 to ph3 and phb1 to phb3 carry no wire load in the vco cell (ph0 and phb0 carry theirs at the top level), against the specification's load on every net; the 0.15 fF local loads move every oscillator table, band plan and trim figure, so they are added with the oscillator's current rebuilt off the reference clock, which rebuilds those tables |
| wireload_findings | with every wire load doubled (make wireload: run A at a45b2ae, reruns B at ss and C at tt at 2a29594, D at ff at 8dcc53d, schematic, all before the capacitor bank's steps 1 to 5 grew in d1410bc, which has not been run with doubled loads) lock_typical and lock_corners read 0 at tt, since the check run's first divisions from the divider's operating-point state run 9.8 and 7.9 ns and the loop is still pulling in when the reference is held back (9 UP pulses, no DN; the settling run locks at -15.6 ps), the same failure as lock_corners at ff with normal loads, whose cause goes with the oscillator's current rebuilt off the reference clock; the power run at tt gives no figure (PFD pulses of 311 to 383 ps in its window); every other row met with normal loads and measured at both stays met; the datasheet's wire-load table and doc/failures (Doubled wire loads: runs that gave no figure) give each cause |
| crossing_ss_cold_op | at the slow and cold crossing (ss models, 0.665 V, -40 C, spreads 1.2), and with the V-to-I's input buffers also at ff, the oscillator's decks find no operating point of their own, ngspice stopping on NaN at the oscillator's bias input ibias after gmin and source stepping; ShuntedRunner runs each such deck again with a 10 Gohm shunt on every node, which converges (make crossings at b1a5019: the ring starts in both bands and spans 1.415 to 5.265 GHz at that crossing), so the figures there come from shunted runs and a DC state that the solver finds unaided is still to be made (doc/failures, vco and outbuf: no operating point at ss and -40 C) |
| flow_lvs | tool: the flow's make lvs fails as installed: make -C $FLOW_HOME DESIGN_CONFIG=$PWD/flow/config.mk WORK_HOME=<the flow bench's run folder> NUM_CORES=1 lvs, on the routed block of b6e17b3, stopped in its CDL step with 'Error: cdl.tcl, 5 can't read "::env(CDL_FILE)": no such variable' (make exit 2), since the asap7 platform sets no CDL_FILE, and the platform names no KLayout LVS deck either, so the step after it only writes 'LVS not supported on this platform'; the logic's netlist is checked by the flow's own steps only (synthesis, placement legality, detailed routing's 0 DRC errors and 0 antenna nets) |
| flow_drc | tool: the flow's KLayout DRC (make drc) cannot run in CI as installed: its deck asks for 8 threads, and on a machine with 2 cores it had done 27 of 272 rules after 12 minutes at 6.7 GB, stuck on GATE.ACTIVE.S.4 (Notes on the tools and the kit, Flow and logic); on 8 cores, on the CI's routed block (6_final.gds of the CI run of 3ad10be), it was still on rule GATE.ACTIVE.S.4 (deck line 187, 223 operations logged) when stopped at 30 minutes, at 11.4 GB; the routed block's violations come from the detailed router in its place (flow.violations, 0 in the flow bench's run of b6e17b3) |
| loop_settling_margin | not built: when the loop is designed again on the rebuilt ring's tables, settling is to read at most 0.8 us at every corner with at least 53 degrees of phase margin at the least bandwidth, the filter's zero placed near 1.5 MHz for it (design review J5); today settling reads 0.996, 0.992 and 0.904 us at tt, ss and ff against the specification's 1.0 (CI run of e080b58, with the V-to-I's input buffers; 0.98, 0.992 and 0.92 us in the CI run of 0ca0cde), met there with 4 ns to spare at tt, and the least bandwidth at ss is 3.612 MHz against 3.5 (4.050 in the CI run of 0ca0cde), where the buffers' slower pole and the ring's larger gain spread took the margin |
<!-- END pending -->

Figures of the design known only from arithmetic or from runs whose decks were not kept:

- The pump's trim steps run from 30% at code 0 to 6% at code 15 over a 5.5:1 range. Gain trim rounds to the nearest code, so only ff's retunes to the bottom of a band use the coarse low codes (arithmetic on the trim law, not a simulation).
- The passives' effect on a band (−8.5% at rspread = cspread = 1.2 on the ring before its repair) comes from design runs whose decks were not recorded, and is to be measured again by a committed bench. The regulator's own current, once known only from such runs, is now in the power table above (about 464 µA, `make power-blocks`).
