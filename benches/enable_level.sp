* enable_level: output with EN at VDD - 0.5 V against EN at VDD
.include spice/iref_core.spice
.include spice/iref_macro.spice

* two parts, each on its own supply with its source resistance, 10 us ramp
vsupply vsup 0 pwl(0 0 10u {vdd})
rsupply vsup vdd 10
vlsupply lsup 0 pwl(0 0 10u {vdd})
rlsupply lsup lvdd 10

* EN at the rail, and 0.5 V under it, each through 1 kohm
ren en vdd 1k
vlen lendrive 0 pwl(0 0 10u {vdd - 0.5})
rlen lendrive len 1k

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
rltc3 ltc3 lvdd 1k
rltc2 ltc2 0 1k
rltc1 ltc1 0 1k
rltc0 ltc0 0 1k
rlmag5 lmag5 lvdd 1k
rlmag4 lmag4 0 1k
rlmag3 lmag3 0 1k
rlmag2 lmag2 0 1k
rlmag1 lmag1 0 1k
rlmag0 lmag0 0 1k

vout iout 0 1.5
vlout liout 0 1.5

xdut vdd 0 iout en tc3 tc2 tc1 tc0 mag5 mag4 mag3 mag2 mag1 mag0 iref_macro
xlow lvdd 0 liout len ltc3 ltc2 ltc1 ltc0 lmag5 lmag4 lmag3 lmag2 lmag1 lmag0 iref_macro

.option method=gear

.control
set num_threads=1
save vsupply#branch vlsupply#branch vout#branch vlout#branch
tran 100n 200u 0 100n
let iout = -vout#branch*1e6
let iout_low = -vlout#branch*1e6
let idd = -vsupply#branch*1e6
let idd_low = -vlsupply#branch*1e6
meas tran rail_ua avg iout from=180u to=200u
meas tran low_ua avg iout_low from=180u to=200u
meas tran rail_early_ua avg iout from=140u to=160u
meas tran low_early_ua avg iout_low from=140u to=160u
meas tran rail_idd_ua avg idd from=180u to=200u
meas tran low_idd_ua avg idd_low from=180u to=200u

* both parts must run and have settled, or there is no figure
if rail_ua < 1 | low_ua < 1
  echo "enable_level: a part did not start ($&rail_ua and $&low_ua uA), no figure"
else
  let drift_pct = 100*abs(rail_ua - rail_early_ua)/rail_ua
  let low_drift_pct = 100*abs(low_ua - low_early_ua)/low_ua
  if low_drift_pct > drift_pct
    let drift_pct = low_drift_pct
  end
  echo "settling_pct = $&drift_pct"
  if drift_pct > 0.01
    echo "enable_level: an output still moves by $&drift_pct %, no figure"
  else
    let level = 100*abs(low_ua - rail_ua)/rail_ua
    echo "iout_rail_ua = $&rail_ua"
    echo "iout_low_ua = $&low_ua"
    echo "idd_rail_ua = $&rail_idd_ua"
    echo "idd_low_ua = $&low_idd_ua"
    echo "level_pct = $&level"
  end
end
.endc
.end
