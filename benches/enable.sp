* enable: EN toggled low, high, low, high on a settled part; standby current and each wake-up
.include spice/iref_core.spice
.include spice/iref_macro.spice

* EN edges: low, high, low, high, 80 us apart after an 80 us settled start
.param t_low1=80u t_high1=160u t_low2=240u t_high2=320u t_stop=400u
.csparam low1 = {t_low1}
.csparam high1 = {t_high1}
.csparam low2 = {t_low2}
.csparam high2 = {t_high2}
.csparam stop = {t_stop}

* supply with its source resistance, 10 us ramp
vsupply vsup 0 pwl(0 0 10u {vdd})
rsupply vsup vdd 10

* EN from a driver on the same supply, 100 ns edges, through 1 kohm
ven endrive 0 pwl(0 0 10u {vdd} {t_low1} {vdd} {t_low1 + 100n} 0 {t_high1} 0 {t_high1 + 100n} {vdd}
+ {t_low2} {vdd} {t_low2 + 100n} 0 {t_high2} 0 {t_high2 + 100n} {vdd} {t_stop} {vdd})
ren endrive en 1k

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

xdut vdd 0 iout en tc3 tc2 tc1 tc0 mag5 mag4 mag3 mag2 mag1 mag0 iref_macro

* Gear integration: the trapezoidal rule leaves the held IOUT current ringing after each edge
.option method=gear

.control
set num_threads=1
save vsupply#branch vout#branch
tran 50n $&stop 0 50n
let iout_ua = -vout#branch*1e6
let idd_ua = -vsupply#branch*1e6
set wr_singlescale
set wr_vecnames
wrdata enable.txt iout_ua idd_ua
echo "en_edges_s $&low1 $&high1 $&low2 $&high2" > enable_times.txt
.endc
.end
