Channel-length threshold offset moves with the process corner
==============================================================

*Figures from the first cut's development simulations of the netlist as it then stood
(schematic, before trim); those runs were not kept.*

**Seen.** The first subtrahend device differed from M1 only in channel length
(L = 4 um against M1's 0.5 um, both W = 20 um units). At tt and 27 C the slope
ratio was 2.0, but it fell to 1.4 at ss and rose to 2.6 at ff (ideal loop
closure, -40 to 125 C sweep at each process corner). With L = 0.5 um as the
flatter device the ratio went from 1.2 at tt to 0.8 at ss, so the difference
current would have gone negative at ss.

**Cause.** The kit applies its MOS corner as a threshold shift scaled by
(0.8/L + 0.9)(0.315/W + 0.955). An L = 0.5 um device moves about 2.5 times as
far as an L = 8 um one, so the threshold difference that sets the slope ratio
was -44 mV at tt, -10 mV at ss and -79 mV at ff (constant-current threshold,
27 C).

**Fix.** The subtrahend device is now W = 0.6 um, L = 0.8 um against M1's
W = 10 um, L = 0.5 um. Both geometries get the same corner shift to within
0.2 mV at 27 C, and the native threshold of the narrow device is still 31 mV
higher. The price is a large count of tiny devices, which leaves the
subtrahend's threshold mismatch as the open problem of the trim window.
