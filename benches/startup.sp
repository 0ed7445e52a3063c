* startup: untrimmed output after a supply ramp, and from a forced off state
.include spice/iref_core.spice
.include spice/iref_macro.spice

.param ramp_us=1
.csparam ramp_end = {ramp_us*1e-6}

* ramped copy: supply from 0 to vdd in ramp_us through its source resistance
vsupply vsup 0 pwl(0 0 {ramp_us*1e-6} {vdd})
rsupply vsup vdd 10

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

vout iout 0 1.5

xdut vdd 0 iout en tc3 tc2 tc1 tc0 mag5 mag4 mag3 mag2 mag1 mag0 iref_macro

* forced copy: supply at vdd from the start, loop and start-up nodes held off
* A supply ramp can start the loop by displacement current alone, so this copy
* shows that the start-up works from the zero-current state by itself.
vforced fsup 0 {vdd}
rforced fsup fvdd 10

rfen fen fvdd 1k
rftc3 ftc3 fvdd 1k
rftc2 ftc2 0 1k
rftc1 ftc1 0 1k
rftc0 ftc0 0 1k
rfmag5 fmag5 fvdd 1k
rfmag4 fmag4 0 1k
rfmag3 fmag3 0 1k
rfmag2 fmag2 0 1k
rfmag1 fmag1 0 1k
rfmag0 fmag0 0 1k

vfout fiout 0 1.5

xforced fvdd 0 fiout fen ftc3 ftc2 ftc1 ftc0 fmag5 fmag4 fmag3 fmag2 fmag1 fmag0 iref_macro

* off state of the forced copy, applied through uic
* the ramped copy starts at 0 V everywhere, as its supply does. Nodes inside the core
* (NIN, the start-up's SU) are not named: an extracted core renames them, and under uic
* every node not listed starts at 0 V.
.ic v(fvdd)={vdd} v(fen)={vdd} v(ftc3)={vdd} v(fmag5)={vdd}
+ v(xforced.pd)=0 v(xforced.run)={vdd}
+ v(xforced.pg)={vdd} v(xforced.pc)={vdd}
+ v(xforced.ngf)=0 v(xforced.ngt)=0 v(xforced.nd)=0
+ v(xforced.ngd)=0 v(xforced.ncas)=0 v(xforced.nsum)=0
.ic v(iout)=1.5 v(fiout)=1.5

* Gear integration, because trapezoidal integration leaves the current of the
* held IOUT node ringing by 5% from step to step after the uic start
.option method=gear

.control
set num_threads=1
save vout#branch vfout#branch
let stop = ramp_end + 80e-6
tran 50n $&stop 0 50n uic
let iout_ramped = -vout#branch*1e6
let iout_forced = -vfout#branch*1e6

set wr_singlescale
set wr_vecnames
wrdata startup.txt iout_ramped iout_forced
echo "ramp_end_s $&ramp_end" > startup_times.txt
.endc
.end
