* enable_ramp: EN raised before and during a 100 us supply ramp
.include spice/iref_core.spice
.include spice/iref_macro.spice

.param ramp=100u t_stop=180u
.csparam ramp_end = {ramp}
.csparam stop = {t_stop}

* before: EN at its high level from the start, while the supply ramps under it
vbsupply bsup 0 pwl(0 0 {ramp} {vdd})
rbsupply bsup bvdd 10
vben bendrive 0 {vdd}
rben bendrive ben 1k
rbtc3 btc3 bvdd 1k
rbtc2 btc2 0 1k
rbtc1 btc1 0 1k
rbtc0 btc0 0 1k
rbmag5 bmag5 bvdd 1k
rbmag4 bmag4 0 1k
rbmag3 bmag3 0 1k
rbmag2 bmag2 0 1k
rbmag1 bmag1 0 1k
rbmag0 bmag0 0 1k
vbout biout 0 1.5
xbefore bvdd 0 biout ben btc3 btc2 btc1 btc0 bmag5 bmag4 bmag3 bmag2 bmag1 bmag0 iref_macro

* during: EN low until half the ramp, then a 100 ns edge to the final supply level
vdsupply dsup 0 pwl(0 0 {ramp} {vdd})
rdsupply dsup dvdd 10
vden dendrive 0 pwl(0 0 {ramp/2} 0 {ramp/2 + 100n} {vdd})
rden dendrive den 1k
rdtc3 dtc3 dvdd 1k
rdtc2 dtc2 0 1k
rdtc1 dtc1 0 1k
rdtc0 dtc0 0 1k
rdmag5 dmag5 dvdd 1k
rdmag4 dmag4 0 1k
rdmag3 dmag3 0 1k
rdmag2 dmag2 0 1k
rdmag1 dmag1 0 1k
rdmag0 dmag0 0 1k
vdout diout 0 1.5
xduring dvdd 0 diout den dtc3 dtc2 dtc1 dtc0 dmag5 dmag4 dmag3 dmag2 dmag1 dmag0 iref_macro

.option method=gear

.control
set num_threads=1
save vbout#branch vdout#branch
tran 50n $&stop 0 50n
let iout_before = -vbout#branch*1e6
let iout_during = -vdout#branch*1e6
set wr_singlescale
set wr_vecnames
wrdata enable_ramp.txt iout_before iout_during
echo "ramp_end_s $&ramp_end" > enable_ramp_times.txt
.endc
.end
