# Model pumps from DC currents

The model took both pumps' currents from DC runs with VINT at VMID and VPROP at VPM. Driven by the PFD at the lock point instead, the pumps deliver more charge for each picosecond of offset and null elsewhere. At typical, with FB 5 ps early and late, the integral pump moves VINT 1.10 µV per ps against the 1.00 of its DC currents, and its charge crosses zero at +2.9, +1.7 and +0.5 ps in bands 8, 11 and 12 (VINT 0.309, 0.315 and 0.321 V). The DC currents at the same VINT levels differ by 0.01 %, so the difference comes from the pulses themselves, and a table of DC currents against VINT does not show it. The proportional pump's incremental current is 20.2 µA against 18.5 µA DC in band 11, and it leaves about 120 aC net in each cycle at zero offset.

The model bench now runs both pumps from the PFD at each lock band's lock point, with VINT held there by a source and VPROP on the pump's own Rp and Cp, at 5 ps either side of zero. Each pump's table is scaled at every code by the ratio of the UP and DN currents that give those two charges, with the model's own reset delay, to its DC currents at the code in use.

The model uses one current a code for PFD pulses and for the forced pulses of the gain count, so its count sees the pulse currents. The circuit's count runs on long forced pulses, which carry the DC currents, so on transistors the counted K is about 9 % below the loop's own K in band 11 at typical.
