ldo ac: supply rejection at 50 MHz and loop phase margin at 0.1 and 6 mA
.include corner.spice
.include cells.spice

.param trough=0.02
.param iload_low=0.1m
.param iload_high=6m

* SUPPLIES AT THE RIPPLE TROUGH
* The AC supply feeds only the closed-loop copies, so the open-loop copies stay clean.
Vdd vdd 0 {vdd-trough} ac 1
Vddq vddq 0 {vdd-trough}

* REFERENCE, BIAS AND ENABLE
* Every copy has its own reference and enable feed, so no copy disturbs another.
Vref ref 0 0.25
Ibias_a vddq ibias_a {10u/rspread}
Ibias_b vddq ibias_b {10u/rspread}
Ibias_c vddq ibias_c {10u/rspread}
Ibias_d vddq ibias_d {10u/rspread}
Rref_a ref vref_a 10k
Cwref_a vref_a 0 {1f*wireload}
Ren_a vddq en_a 1k
Rref_b ref vref_b 10k
Cwref_b vref_b 0 {1f*wireload}
Ren_b vddq en_b 1k
Rref_c ref vref_c 10k
Cwref_c vref_c 0 {1f*wireload}
Ren_c vddq en_c 1k
Rref_d ref vref_d 10k
Cwref_d vref_d 0 {1f*wireload}
Ren_d vddq en_d 1k

* CLOSED LOOP, SUPPLY REJECTION
Xsr_low vref_a ibias_a en_a vreg_sr_low vdd 0 ldo
Xsr_high vref_b ibias_b en_b vreg_sr_high vdd 0 ldo
Isr_low vreg_sr_low 0 {iload_low}
Isr_high vreg_sr_high 0 {iload_high}
Cwsr_low vreg_sr_low 0 {1f*wireload}
Cwsr_high vreg_sr_high 0 {1f*wireload}

* LOOP OPENED BETWEEN DIVIDER AND OTA
Xlg_low vref_c ibias_c en_c sense_low fb_low vreg_lg_low vddq 0 ldo_core
Llg_low fb_low sense_low 1k
Clg_low sense_low inj_low 1
Vinj_low inj_low 0 dc 0 ac 1
Cwfb_low fb_low 0 {0.15f*wireload}
Ilg_low vreg_lg_low 0 {iload_low}
Cwlg_low vreg_lg_low 0 {1f*wireload}

Xlg_high vref_d ibias_d en_d sense_high fb_high vreg_lg_high vddq 0 ldo_core
Llg_high fb_high sense_high 1k
Clg_high sense_high inj_high 1
Vinj_high inj_high 0 dc 0 ac 1
Cwfb_high fb_high 0 {0.15f*wireload}
Ilg_high vreg_lg_high 0 {iload_high}
Cwlg_high vreg_lg_high 0 {1f*wireload}

.options method=trap
.control
op
let vreg_low_v = v(vreg_sr_low)
let vreg_high_v = v(vreg_sr_high)
echo "vreg_v_0m1 = $&vreg_low_v"
echo "vreg_v_6m = $&vreg_high_v"

ac dec 40 1k 10g

foreach load low high
  let t_$load = -v(fb_$load)/v(sense_$load)
  let tmag_$load = mag(t_$load)
  let tph_$load = 180/pi*cph(t_$load)
  let rej_$load = -db(v(vreg_sr_$load))
end

meas ac t0_low find tmag_low at=1e3
meas ac ugf_low when tmag_low=1 fall=last
meas ac phase_low find tph_low when tmag_low=1 fall=last
meas ac t0_high find tmag_high at=1e3
meas ac ugf_high when tmag_high=1 fall=last
meas ac phase_high find tph_high when tmag_high=1 fall=last
meas ac psrr_low find rej_low at=50e6
meas ac psrr_high find rej_high at=50e6

let pm_low = 180 + phase_low
let pm_high = 180 + phase_high
let dc_gain_db_low = db(t0_low)
let dc_gain_db_high = db(t0_high)
let ugf_mhz_low = ugf_low/1e6
let ugf_mhz_high = ugf_high/1e6
echo "loop_gain_db_0m1 = $&dc_gain_db_low"
echo "loop_gain_db_6m = $&dc_gain_db_high"
echo "ugf_mhz_0m1 = $&ugf_mhz_low"
echo "ugf_mhz_6m = $&ugf_mhz_high"
echo "pm_deg_0m1 = $&pm_low"
echo "pm_deg_6m = $&pm_high"
echo "psrr50_db_0m1 = $&psrr_low"
echo "psrr50_db_6m = $&psrr_high"
let pm_deg = min(pm_low, pm_high)
let psrr50_db = min(psrr_low, psrr_high)
echo "pm_deg = $&pm_deg"
echo "psrr50_db = $&psrr50_db"
.endc
.end
