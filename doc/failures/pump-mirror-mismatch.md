# Pump mirrors lost to threshold mismatch

With 10 mV of threshold mismatch on every device, the pump mirrors moved far beyond their trims. They ran in weak inversion at 1.25 µA a fin without degeneration, and the proportional current passed five mirrors from IBN. Over the 20 named seeds of the pump mismatch bench at the typical corner, the integral UP/DN ratio had a sigma of 54 % against BAL's 0.78 to 1.20, and Ip·Rp a sigma of 44 % against TRIM's 0.70 to 1.38. BAL reached 0.22 sigma and TRIM 0.66 sigma.

Every mirror is now built from units of 1 fin at 1.25 µA, each over its own source resistor, with several units on either side of a mirror. The degeneration is 50 mV on the PMOS side, 60 mV inside the proportional chain and 40 mV on the sinks, where VINT = 0.15 V leaves no more. The bias servo drives IBP itself, so the pumps copy the eight units that carry Iref. The integral pump takes its UP source and the feed of its local sink diode from IBP, so the bias no longer enters the UP/DN ratio, and BAL spans 0.50 to 1.46 of code 8. The proportional chain is three mirrors long, with bits 1 and 0 as legs of the first stage and bits 2 and 3 as ratios of the next two.

The same bench then gives an UP/DN ratio sigma of 6.6 % and a BAL reach of 5.0 sigma, and an Ip·Rp sigma of 8.1 % with a TRIM reach of 3.3 sigma, short of 3.5. The redesign costs compliance at the top of the VINT range (UP falls 3.4 % at VDD − 0.2 V, against 1.6 % before) and adds about 240 devices to the three cells.
