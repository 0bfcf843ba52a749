# VPM tap lifted by its precharge switches at slow

The VPM ladder tap now carries 10 pF, which settles in 0.6 to 1.2 µs through the ladder, so it is precharged for about 200 ns after EN from a low-impedance copy of the tap. At slow the precharge switches' leakage lifted the tap by about 3 mV once they were off, so VPM rose from 0.3318 to 0.3365 V and the pump currents by about 1 % (pump bench at slow, 2026-12-22, schematic).

Stacked or longer switches cut the leakage but upset the balance of the precharge across the corners, so single switches are kept and the shift is carried by the model bench's fit of VPM at each corner.
