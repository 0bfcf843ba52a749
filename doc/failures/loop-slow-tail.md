# Lock at slow still off after 200 ns

Released with REF_D 53.7 ps ahead of FB, the whole transistor loop at slow crossed zero about 35 ns later and then undershot to about −22 ps, where it was still recovering at the end of the 200 ns run. In the `signoff run` of `.ci/run` its phase error over the last 20 reference cycles was 16.9 ps (mean −16.6 ps), against 7.1 ps at typical and 3.1 ps at fast. Every division cycle counted right, and IBN and IBP at release equalled the bias block's own operating point.

The tail is the integral path's. During the first correction the integral pump gathers charge in proportion to the start error, and the proportional path then holds FB early until the integral pump has taken that charge back, with a time constant of about 1/(2π·fz), near 110 ns. At slow the proportional gain K = Ip·Rp·κp is lower than at typical (κp 0.65 /V against 0.90 /V at the same TRIM code), so the same charge holds a larger offset and the tail is both larger and slower. The fix is to preset TRIM at each corner from the pump bench's Ip·Rp and the ring fit's κp so that K lands at its target, and it is not built yet.
