line driver break-before-make, skew and energy
.param vdd=1.8

vdd vdd 0 {vdd}
vin source 0 pulse(0 {vdd} 20n 1n 1n 99n 200n)
rin source in 1k
xdut vdd 0 in out out_b line_driver
cout out 0 50f
cout_b out_b 0 50f

.control
set num_threads=1
save v(in) v(out) v(out_b) v(vdd) i(vdd)
tran 10p 420n

meas tran supply avg v(vdd) from=200n to=220n
let half = supply / 2
meas tran in_rise when v(in)=$&half rise=2
meas tran in_fall when v(in)=$&half fall=2
meas tran out_rise when v(out)=$&half rise=2
meas tran out_fall when v(out)=$&half fall=2
meas tran out_b_rise when v(out_b)=$&half rise=2
meas tran out_b_fall when v(out_b)=$&half fall=2
meas tran charge integ i(vdd) from=210n to=410n
meas tran idle avg i(vdd) from=380n to=415n
meas tran idle_high avg i(vdd) from=280n to=315n
meas tran out_high min v(out) from=280n to=315n
meas tran out_b_low max v(out_b) from=280n to=315n
meas tran out_low max v(out) from=380n to=415n
meas tran out_b_high min v(out_b) from=380n to=415n

let closing = (out_rise - in_rise) * 1e9
let opening = (out_fall - in_fall) * 1e9
let bbm = closing - opening
let skew = max(abs(out_rise - out_b_fall), abs(out_fall - out_b_rise)) * 1e12
let energy = -charge * supply * 1e15
let leakage_low = -idle * 1e9
let leakage_high = -idle_high * 1e9
let leakage = max(leakage_low, leakage_high)
let rail = max(max(supply - out_high, out_b_low), max(out_low, supply - out_b_high)) * 1e3
echo "closing_ns = $&closing"
echo "opening_ns = $&opening"
echo "bbm_ns = $&bbm"
echo "skew_ps = $&skew"
echo "energy_fj = $&energy"
echo "leakage_low_na = $&leakage_low"
echo "leakage_high_na = $&leakage_high"
echo "leakage_na = $&leakage"
echo "rail_mv = $&rail"
.endc
.end
