# TRIM short of its reach under mismatch

Over the 20 named seeds of the pump mismatch bench at the typical corner, Ip·Rp had a sigma of 8.1 %, and TRIM, at 0.69 to 1.38 of code 8, reached 3.32 sigma on its short side against the 3.5 of the project row pump_trim_reach. Most of the spread came from the stages that the UP source and the DN sink shared. Bit 2 was a mirror of its own with a PMOS diode behind it, both halves of Ip passed it, and the DN sink then copied the UP source's diode through two more stages. The two halves shared five stages of units, and the DN half passed seven.

Bit 2 is now a leg of four units on the first stage, beside the legs of bits 0 and 1, and the three bits step the current by 1/18 of code 0 within 1.4 % of a geometric trim. The DN sink mirrors the first NMOS diode directly, with bit 3 as a leg of four units on nine, and the UP source passes one NMOS mirror and a PMOS diode before its own bit 3 leg. The two halves now share three stages (the bias units, the first stage and its diode), and the DN half adds only its own output units. The first stage has 18 units of one fin instead of 10 of two, because the bench draws the same threshold sigma for every device whatever its fin count, so only more units average the error down. The range stays at 0.69 to 1.38 of code 8, and the cell has 213 devices instead of 223.

The same bench now gives an Ip·Rp sigma of 3.9 % and a TRIM reach of 7.31 sigma, with BAL's reach unchanged at 4.96 sigma. Ip·Rp at code 8 rose 3 % to 0.209 V at typical, and the trim steps run from 4.0 to 5.5 %. The shorter DN path costs compliance at the bottom of the VPROP range, where the DN current at 0.15 V is 5.6 % below its value at VPM (2.4 % before), while the UP current at 0.6 V is 0.2 % below (1.6 % before).
