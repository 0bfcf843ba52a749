# Band range short of the corner spread

The ring frequency at VMID moves by about 2 to 1 between the slow and fast corners, not the ±15 % that the first bank assumed, so the bands did not cover 3.0 to 4.5 GHz at every corner. The bank was widened to 12, 24, 48 and 96 fF on every phase and the fixed load reduced. Binary capacitor steps are then uneven, and the band step grows from 5 % at band 0 to about 19 % at band 15 at typical. The rows hold with margin, and the spacing is listed as a target miss in the datasheet.
