# Output gate clock at the ring phase swing

The output gate is clocked by the ring phase PH4, which swings from about 0 V to only 0.42-0.58 V because the ring runs below VDD from its PMOS headers. The first clock inverter was a balanced 2-fin LVT pair. At the slow corner a 0.42 V high left its pull-up nearly as strong as its pull-down, and at 4.5 GHz the gate passed 27 runts and no full pulse.

That inverter is now skewed, with a 3-fin SLVT NMOS against a 1-fin RVT PMOS, so it trips well below VDD/2. PH4 still sees 4 fins, and the charge it delivers over a 0.42 V swing fell by about 5 % (0.265 to 0.252 fF at typical). The pull-up conducts a little while PH4 is high, and the gate power at 4.5 GHz went from 0.054 to 0.055 mW at typical (0.064 mW at fast, unchanged). The pump bench now gives 27 full pulses and no runt at 4.5 GHz at every corner, and 33 pulses with no glitch in the enable toggle test. A 0.36 V high at slow and a 0.58 V high at fast also pass.
