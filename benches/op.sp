* op: untrimmed output and supply current after a settled power-up
.include spice/iref_core.spice
.include spice/iref_macro.spice

* supply with its source resistance, 10 us ramp
vsupply vsup 0 pwl(0 0 10u {vdd})
rsupply vsup vdd 10

* untrimmed codes, TC 8 and MAG 32, each pin tied through 1 kohm
rtc3 tc3 vdd 1k
rtc2 tc2 0 1k
rtc1 tc1 0 1k
rtc0 tc0 0 1k
rmag5 mag5 vdd 1k
rmag4 mag4 0 1k
rmag3 mag3 0 1k
rmag2 mag2 0 1k
rmag1 mag1 0 1k
rmag0 mag0 0 1k

* output held at 1.5 V
vout iout 0 1.5

xdut vdd 0 iout tc3 tc2 tc1 tc0 mag5 mag4 mag3 mag2 mag1 mag0 iref_macro

.control
save vsupply#branch vout#branch
tran 100n 200u 0 100n
let iout = -vout#branch*1e6
let idd = -vsupply#branch*1e6
meas tran iout_ua avg iout from=180u to=200u
meas tran idd_ua avg idd from=180u to=200u
meas tran iout_early avg iout from=140u to=160u
let drift_pct = abs(iout_ua - iout_early)/iout_ua*100
echo "settling_pct = $&drift_pct"
.endc
.end
