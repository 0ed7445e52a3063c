Cascode drains on NCAS set by unequal densities
===============================================

*Figures from operating points of the untrimmed macro (schematic, before trim,
settled by a transient and then solved at each corner's own temperature and
supply); those decks were not kept.*

**Seen.** Before the resize, every NCAS cascode (msc, m7c, the TC leg
cascodes, the output's lower pair and the NCAS diode mnn) was a W 40 um,
L 1 um device, whatever its current. NCAS itself sat at 1.27 to 1.36 V over
the five corners in these runs, not higher. The fault was below it: with M7 in
weak inversion ND fell to 0.64 V at ff, 125 C, which left msc with 0.12 V of
drain against a saturation voltage of 0.07 V, and the protected drains moved
apart by up to 20 mV because each cascode ran at its own density.

**Cause.** A cascode's source sits at NCAS less its own V_GS, so equal drains
need equal current densities. The NCAS resistor had been sized for the first
cut's unit current.

**Fix.** Every NCAS cascode and the diode mnn now run at the output cascodes'
density at magnitude code 32, 8 um of width per uA at L = 1 um (msc 10.86 um,
m7c 12.8 um, mnn 12.16 um, the TC leg cascodes 0.42 to 0.75 um). The NCAS
resistor is 727 squares, so the protected drains sit at the resistor drop,
which rises with temperature as M7's saturation voltage does. NCAS is 1.24
to 1.33 V. At magnitude code 32 and TC code 8, M7's bottom drain and NSUM
agree within 1 mV at every corner. The fixed subtrahend's drain and the TC3
leg's drain agree within 12 mV of each other and within 26 mV of M7's bottom
drain.

.. list-table::
   :header-rows: 1

   * - Corner, own temperature and supply
     - NSUM (V)
     - M7 V_DS less V_DSAT (V)
     - msc V_DS (V)
   * - ss, -40 C, 3.0 V
     - 0.302
     - 0.088
     - 0.86
   * - ff_highres, -40 C, 5.5 V
     - 0.294
     - 0.087
     - 0.79
   * - tt, 27 C, 3.3 V
     - 0.361
     - 0.090
     - 0.75
   * - ss_lowres, 125 C, 3.0 V
     - 0.468
     - 0.095
     - 0.69
   * - ff, 125 C, 5.5 V
     - 0.446
     - 0.085
     - 0.62

NSUM reaches 0.47 V at ss_lowres, 125 C, a little above the 0.45 V that the
output stage was sized for. Lowering it would take M7's units out of
saturation at 125 C.
