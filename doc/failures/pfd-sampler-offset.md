# Sign sampler decided late

The StrongARM decides about 7 ps after its clock edge, so the sign flipped at about +6 ps of phase error. Its inputs are taken four and five inverters after FB instead of two and three, which moved the flip to about -3 ps. That is 1.3 ps from the PFD's own null and within the range of BAL.
