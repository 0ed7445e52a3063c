* op: untrimmed output and supply current after a settled power-up
.include spice/iref_core.spice
.include spice/iref_macro.spice

* supply with its source resistance, 10 us ramp
vsupply vsup 0 pwl(0 0 10u {vdd})
rsupply vsup vdd 10

* enabled, untrimmed codes TC 8 and MAG 32, each pin tied through 1 kohm
ren en vdd 1k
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

xdut vdd 0 iout en tc3 tc2 tc1 tc0 mag5 mag4 mag3 mag2 mag1 mag0 iref_macro

* Gear integration: with the default trapezoidal rule the current of the ideal source
* holding IOUT rings from step to step by a few percent, which reads as a swing
.option method=gear

.control
save vsupply#branch vout#branch
tran 100n 200u 0 100n
let iout = -vout#branch*1e6
let idd = -vsupply#branch*1e6
meas tran iout_late avg iout from=180u to=200u
meas tran idd_late avg idd from=180u to=200u
meas tran iout_early avg iout from=140u to=160u
meas tran iout_pp pp iout from=180u to=200u

* the figures are printed only for a running loop whose output has stopped
* moving and does not ring, so that a dead, still-settling or ringing macro
* leaves the rows without a value
if iout_late < 1
  echo "op: IOUT averages $&iout_late uA over 180 to 200 us, under 1 uA: the loop did not start, no figure"
else
  let drift_pct = abs(iout_late - iout_early)/iout_late*100
  let ripple_pct = iout_pp/iout_late*100
  echo "settling_pct = $&drift_pct"
  echo "ripple_pct = $&ripple_pct"
  if drift_pct > 0.01
    echo "op: IOUT still moves by $&drift_pct % between 150 us and 190 us, no figure"
  else
  if ripple_pct > 0.1
    echo "op: IOUT swings by $&ripple_pct % peak to peak over 180 to 200 us, no figure"
  else
    echo "iout_ua = $&iout_late"
    echo "idd_ua = $&idd_late"
  end
  end
end
.endc
.end
