* known answers for tests/test_smallsignal.py
* The tests run it in a folder of their own, where it writes psrr.raw, zout.raw, noise.raw,
* short.raw and the two sine records.

* the output sinks 10 uA plus VDD / 33 Mohm, with a 1 kHz zero from the capacitor
vsupply vdd 0 dc 3.3 ac 1 sin(3.3 0 10k 0)
vout x 0 dc 1.5
ibias x 0 dc 10u
gfeed x 0 vdd 0 30.3030303n
cfeed vdd x 4.82287566p
rout x 0 100meg
hsense nsense 0 vout 1

.control
set num_threads=1
option sparse
set filetype=ascii
ac dec 20 10 10meg
write psrr.raw v(vdd) i(vout)
ac dec 1 10 1k
write short.raw v(vdd) i(vout)
noise v(nsense) vsupply dec 20 0.1 10meg
setplot previous
write noise.raw onoise_spectrum
alter vsupply acmag = 0
alter vout acmag = 1
ac dec 20 10 10meg
write zout.raw i(vout)
alter @vsupply[sin] = [ 3.3 0.03 10k 0 ]
tran 1u 300u 0 1u
write sine_10khz.raw v(vdd) i(vout)
alter @vsupply[sin] = [ 3.3 0.03 1meg 0 ]
tran 10n 10u 0 10n
write sine_1mhz.raw v(vdd) i(vout)
.endc
.end
