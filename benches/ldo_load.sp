ldo load: regulated output at 0.1, 1, 3 and 6 mA
.include corner.spice
.include cells.spice

Vdd vdd 0 {vdd}

* REFERENCE, BIAS AND ENABLE
Vref ref 0 0.25
Ren vdd en 1k
Rref_a ref vref_a 10k
Rref_b ref vref_b 10k
Rref_c ref vref_c 10k
Rref_d ref vref_d 10k
Ibias_a vdd ibias_a {10u/rspread}
Ibias_b vdd ibias_b {10u/rspread}
Ibias_c vdd ibias_c {10u/rspread}
Ibias_d vdd ibias_d {10u/rspread}

* ONE REGULATOR PER LOAD
Xa vref_a ibias_a en vreg_a vdd 0 ldo
Xb vref_b ibias_b en vreg_b vdd 0 ldo
Xc vref_c ibias_c en vreg_c vdd 0 ldo
Xd vref_d ibias_d en vreg_d vdd 0 ldo
Ia vreg_a 0 0.1m
Ib vreg_b 0 1m
Ic vreg_c 0 3m
Id vreg_d 0 6m
Cwa vreg_a 0 {1f*wireload}
Cwb vreg_b 0 {1f*wireload}
Cwc vreg_c 0 {1f*wireload}
Cwd vreg_d 0 {1f*wireload}

.options method=trap

.control
op
let vreg_v_0m1 = v(vreg_a)
let vreg_v_1m = v(vreg_b)
let vreg_v_3m = v(vreg_c)
let vreg_v_6m = v(vreg_d)
echo "vreg_v_0m1 = $&vreg_v_0m1"
echo "vreg_v_1m = $&vreg_v_1m"
echo "vreg_v_3m = $&vreg_v_3m"
echo "vreg_v_6m = $&vreg_v_6m"
let errors = 100*abs(vector(4)*0 + 1)
let errors[0] = 100*abs(vreg_v_0m1/0.5 - 1)
let errors[1] = 100*abs(vreg_v_1m/0.5 - 1)
let errors[2] = 100*abs(vreg_v_3m/0.5 - 1)
let errors[3] = 100*abs(vreg_v_6m/0.5 - 1)
let vreg_err_pct = vecmax(errors)
echo "vreg_err_pct = $&vreg_err_pct"
.endc
.end
