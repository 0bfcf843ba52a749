# Uneven integral gain across bands

The on-resistance of the band switches made the band capacitors act smaller at high frequency, so the integral gain was 2.3 /V in the middle bands against 1.5 /V at the top. The switches were made about 3.6 times larger (18 fins for each 12 fF) and the headers were resized, which made the gain nearly even across bands.
