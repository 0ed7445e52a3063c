* core_startup: the drawn core alone, from a forced off state at constant supply
.include spice/iref_loop.spice
.include spice/iref_startup.spice
.include spice/iref_subtract.spice
.include spice/iref_core.spice

* the subtraction node carries M7's diode inside the core; the trim arrays and the output are absent,
* and the power-down rails sit at their running levels
vsupply vsup 0 {vdd}
rsupply vsup vdd 10
xcore vdd 0 pg pc ngf ngt nd ngd ncas 0 vdd iref_core

* off state, applied through uic; every other node starts at 0 V
.ic v(vdd)={vdd} v(pg)={vdd} v(pc)={vdd}
.option method=gear

.control
set num_threads=1
save vsupply#branch v(ngf)
tran 20n 60u 0 20n uic
let idd = -vsupply#branch*1e6
meas tran idd_end avg idd from=55u to=60u
meas tran ngf_end avg v(ngf) from=55u to=60u
let band = abs(idd - idd_end) - 0.01*idd_end
meas tran t_settle when band=0 cross=last
let settle = t_settle*1e6
echo "final_ua = $&idd_end"
echo "ngf_v = $&ngf_end"
* a core that stayed off also settles, at once: its settling time is withheld,
* so that the start-up row cannot pass on a dead core
if ngf_end < 0.1
  echo "core_startup: NGF ends at $&ngf_end V, under 0.1 V: the loop did not start, no settling figure"
else
  echo "settle_us = $&settle"
end
.endc
.end
