# Ring latched at power-up

With the cross-coupled keepers at half the size of the main inverters, the operating point was a latched common-mode state (PH0 equal to PH4) and the ring never started. The keepers were raised to 0.75 of the main inverters. The ring now starts alone in every band at every corner, and also escapes a forced common-mode state.
