* compliance: untrimmed output as IOUT steps from 1.0 V to VDD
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

* output source through 100 ohm, held at 1.5 V for the reference, then
* 1.0 V and eight equal steps of 2 us up to VDD, one every 20 us
vout vo 0 pwl(0 1.5 100u 1.5 102u 1.0
+ 120u 1.0 122u {1.0 + 1*(vdd - 1.0)/8} 140u {1.0 + 1*(vdd - 1.0)/8}
+ 142u {1.0 + 2*(vdd - 1.0)/8} 160u {1.0 + 2*(vdd - 1.0)/8}
+ 162u {1.0 + 3*(vdd - 1.0)/8} 180u {1.0 + 3*(vdd - 1.0)/8}
+ 182u {1.0 + 4*(vdd - 1.0)/8} 200u {1.0 + 4*(vdd - 1.0)/8}
+ 202u {1.0 + 5*(vdd - 1.0)/8} 220u {1.0 + 5*(vdd - 1.0)/8}
+ 222u {1.0 + 6*(vdd - 1.0)/8} 240u {1.0 + 6*(vdd - 1.0)/8}
+ 242u {1.0 + 7*(vdd - 1.0)/8} 260u {1.0 + 7*(vdd - 1.0)/8}
+ 262u {vdd} 280u {vdd})
rout vo iout 100

xdut vdd 0 iout en tc3 tc2 tc1 tc0 mag5 mag4 mag3 mag2 mag1 mag0 iref_macro

* Gear integration: with the default trapezoidal rule the current of the ideal source
* holding IOUT rings from step to step by a few percent, which reads as a swing
.option method=gear

.control
set num_threads=1
save vout#branch v(iout) v(xdut.nsum) v(xdut.xout.om)
tran 100n 280u 0 100n
let isink = -vout#branch*1e6
let vds_lower = v(xdut.xout.om) - v(xdut.nsum)
let vds_upper = v(iout) - v(xdut.xout.om)

* reference at 1.5 V, and the same window 20 us earlier to show the loop has settled
meas tran ref_ua avg isink from=90u to=100u
meas tran early_ua avg isink from=70u to=80u
meas tran ref_pp pp isink from=90u to=100u

* one sample per level over the last 8 us of its hold, and the drift inside the hold
let levels = 9
let samples = vector(levels)
let drift = vector(levels)
let swing = vector(levels)
let lower_max = 0
let upper_max = 0
let k = 0
while k < levels
  let late_to = 120e-6 + k*20e-6
  let late_from = late_to - 8e-6
  let early_from = late_to - 16e-6
  meas tran level_ua avg isink from=$&late_from to=$&late_to
  meas tran level_early_ua avg isink from=$&early_from to=$&late_from
  meas tran level_pp pp isink from=$&late_from to=$&late_to
  meas tran lower_v avg vds_lower from=$&late_from to=$&late_to
  meas tran upper_v avg vds_upper from=$&late_from to=$&late_to
  let samples[k] = level_ua
  let drift[k] = abs(level_ua - level_early_ua)
  let swing[k] = level_pp
  if lower_v > lower_max
    let lower_max = lower_v
  end
  if upper_v > upper_max
    let upper_max = upper_v
  end
  let k = k + 1
end

* the figure is printed only for a running loop that had settled before the sweep
* and neither drifts nor rings at any level
if ref_ua < 1
  echo "compliance: IOUT averages $&ref_ua uA at 1.5 V, under 1 uA: the loop did not start, no figure"
else
  let settle_pct = 100*abs(ref_ua - early_ua)/ref_ua
  echo "compliance_settle_pct = $&settle_pct"
  if settle_pct > 0.01
    echo "compliance: IOUT still moves by $&settle_pct % before the sweep, no figure"
  else
    let change = 100*(samples - ref_ua)/ref_ua
    let worst = vecmax(abs(change))
    let at_low = change[0]
    let at_top = change[levels - 1]
    let dwell = 100*vecmax(drift)/ref_ua
    let ripple = 100*vecmax(swing)/ref_ua
    let ref_ripple = 100*ref_pp/ref_ua
    if ref_ripple > ripple
      let ripple = ref_ripple
    end
    echo "iout_ref_ua = $&ref_ua"
    echo "compliance_low_pct = $&at_low"
    echo "compliance_top_pct = $&at_top"
    echo "compliance_dwell_pct = $&dwell"
    echo "compliance_ripple_pct = $&ripple"
    echo "vds_lower_max_v = $&lower_max"
    echo "vds_upper_max_v = $&upper_max"
    if dwell > 0.01
      echo "compliance: IOUT still moves by $&dwell % inside a level, no figure"
    else
    if ripple > 0.1
      echo "compliance: IOUT swings by $&ripple % peak to peak in a window, no figure"
    else
      echo "compliance_pct = $&worst"
    end
    end
  end
end
.endc
.end
