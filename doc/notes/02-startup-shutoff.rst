Start-up injector stayed partly on
==================================

*Figures from the first cut's development simulations of the netlist as it then stood
(schematic, before trim); those runs were not kept.*

**Seen.** With a 500 kohm start-up resistor and a 40 um x 0.5 um shut-off
device, the injector gate SU settled at 0.68 V at tt, 27 C and the injector
still sank 39 nA from PG, 0.6 % of the loop current and rising steeply with
temperature.

**Cause.** The shut-off device sits on NIN, which is only one M1 gate voltage
(0.64 V, below threshold). It could not sink the 5 uA of the resistor, so SU
never fell far enough.

**Fix.** The resistor is 2 Mohm (1.2 uA at 3.3 V) and the shut-off device is
100 um x 0.5 um, so at NIN it sinks several times the resistor current. SU now
sits near 40 mV and the injector leaks under 1 pA at 27 C.

**Later.** The shut-off device was widened to 400 um x 0.5 um after the design
review found the injector still leaking 0.6 nA at -40 C and 5.5 V (design
review R-9).
