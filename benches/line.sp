* line: untrimmed output over a 3.0 to 5.5 V supply staircase
.include spice/iref_core.spice
.include spice/iref_macro.spice

* supply with its source resistance
* power-up to 3.0 V in 10 us, then 0.25 V steps of 10 us every 40 us up to 5.5 V
* each level is held for 30 us and sampled over 10 us ending 1 us before the next step
vsupply vsup 0 pwl(0 0 10u 3.0 200u 3.0
+ 210u 3.25 240u 3.25 250u 3.5 280u 3.5 290u 3.75 320u 3.75 330u 4.0 360u 4.0
+ 370u 4.25 400u 4.25 410u 4.5 440u 4.5 450u 4.75 480u 4.75 490u 5.0 520u 5.0
+ 530u 5.25 560u 5.25 570u 5.5 600u 5.5)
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

.control
set num_threads=1
save vsupply#branch vout#branch
tran 100n 600u 0 100n
let iout = -vout#branch*1e6

* one sample per supply level, and the drift inside its hold
let levels = 11
let samples = vector(levels)
let drift = vector(levels)
let ramping = vector(levels)
let k = 0
while k < levels
  let late_to = 199e-6 + k*40e-6
  let late_from = late_to - 10e-6
  let early_from = late_to - 20e-6
  meas tran level_ua avg iout from=$&late_from to=$&late_to
  meas tran early_ua avg iout from=$&early_from to=$&late_from
  let samples[k] = level_ua
  let drift[k] = abs(level_ua - early_ua)
  if k > 0
    let ramp_from = late_to - 39e-6
    let ramp_to = late_to - 29e-6
    meas tran ramp_ua avg iout from=$&ramp_from to=$&ramp_to
    let ramping[k] = abs(ramp_ua - (samples[k] + samples[k - 1])/2)
  end
  let k = k + 1
end

* a dead loop gives a mean near zero, so fail it outright
let mean_ua = mean(samples)
if mean_ua < 1
  echo "IOUT stays near zero over the sweep, so the loop did not start"
  let line = 100
else
  let line = 100*(vecmax(samples) - vecmin(samples))/mean_ua
end
let dwell = 100*vecmax(drift)/mean_ua
let ramp_error = 100*vecmax(ramping)/mean_ua
let lowest = vecmin(samples)
let highest = vecmax(samples)
echo "iout_min_ua = $&lowest"
echo "iout_max_ua = $&highest"
echo "line_dwell_pct = $&dwell"
echo "line_ramp_pct = $&ramp_error"
echo "line_pct = $&line"
.endc
.end
