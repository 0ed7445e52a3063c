* enable_input: the EN inverters alone, EN swept from VSS to VDD
.include spice/iref_macro.spice

.csparam supply = {vdd}

vsupply vdd 0 {vdd}
ven en 0 0

* loads: the switch gates that PD and RUN drive in the macro, as their wire estimate
cpd pd 0 40f
crun run 0 60f
xenable vdd 0 en pd run iref_enable

.control
set num_threads=1
dc ven 0 $&supply 0.005
let idd_ua = -i(vsupply)*1e6
let vhalf = supply/2
meas dc threshold_v when v(run)=vhalf
meas dc idd_peak_ua max idd_ua
meas dc idd_mid_ua find idd_ua at=vhalf
let low_level = 0.3
let high_level = supply - 0.5
meas dc idd_low_ua find idd_ua at=low_level
meas dc idd_high_ua find idd_ua at=high_level
meas dc run_at_low_v find v(run) at=low_level
meas dc pd_at_high_v find v(pd) at=high_level
meas dc run_at_high_v find v(run) at=high_level
.endc
.end
