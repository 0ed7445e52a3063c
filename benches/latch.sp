* latch: untrimmed output from a forced high-current state, against a plain power-up
.include spice/iref_core.spice
.include spice/iref_macro.spice

* reference copy: supply ramped from 0 in 1 us
vsupply vsup 0 pwl(0 0 1u {vdd})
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

* high copy: supply at vdd from the start, loop forced into its high-current state
vhigh hsup 0 {vdd}
rhigh hsup hvdd 10

rhen hen hvdd 1k
rhtc3 htc3 hvdd 1k
rhtc2 htc2 0 1k
rhtc1 htc1 0 1k
rhtc0 htc0 0 1k
rhmag5 hmag5 hvdd 1k
rhmag4 hmag4 0 1k
rhmag3 hmag3 0 1k
rhmag2 hmag2 0 1k
rhmag1 hmag1 0 1k
rhmag0 hmag0 0 1k

vhout hiout 0 1.5

xhigh hvdd 0 hiout hen htc3 htc2 htc1 htc0 hmag5 hmag4 hmag3 hmag2 hmag1 hmag0 iref_macro

* Near the high-current state that the loop held without its NIN clamp at ff_highres, 5.5 V and
* 125 C: M1 in triode with NGF near 0, the whole resistor drop on NIN, PG 2 V under VDD and the
* PMOS cascode gate PC near 0. The core's inner nets are named as the extraction names them, so
* the deck runs on the drawn core only. Nodes not listed start at 0 V under uic.
.ic v(hvdd)={vdd} v(hen)={vdd} v(htc3)={vdd} v(hmag5)={vdd}
+ v(xhigh.pd)=0 v(xhigh.run)={vdd}
+ v(xhigh.xcore.nin)={vdd-0.87} v(xhigh.pg)={vdd-2.1} v(xhigh.pc)=0.25
+ v(xhigh.ngf)=0.02 v(xhigh.ngt)={0.25*(vdd-0.87)} v(xhigh.nd)={vdd-2}
+ v(xhigh.xcore.xloop_vb2)={0.7*vdd} v(xhigh.xcore.xloop_vb1)=1.04
+ v(xhigh.xcore.xloop_d2)=0.03 v(xhigh.xcore.xloop_c2)={0.7*vdd-1.6}
+ v(xhigh.xcore.xloop_p1)={vdd-1.85} v(xhigh.xcore.xloop_p2)={vdd-1.1}
+ v(xhigh.xcore.xloop_b1)=1.48 v(xhigh.xcore.xloop_b2)=0.24 v(xhigh.xcore.xloop_pb3)={vdd-2.9}
+ v(xhigh.xcore.xsubtract_ds)={vdd-2} v(xhigh.xcore.xsubtract_n7)={vdd-2.2}
+ v(xhigh.xcore.xsubtract_pn)={vdd-0.18} v(xhigh.xcore.xsubtract_rn)={vdd-1.8}
.ic v(iout)=1.5 v(hiout)=1.5

.option method=gear

.control
set num_threads=1
save vout#branch vhout#branch
tran 50n 81u 0 50n uic
let iout_ramped = -vout#branch*1e6
let iout_high = -vhout#branch*1e6

set wr_singlescale
set wr_vecnames
wrdata latch.txt iout_ramped iout_high
.endc
.end
