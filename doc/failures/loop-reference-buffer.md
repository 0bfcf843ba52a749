# BUFx4 reference buffer slowed the loop

A kit BUFx4 as the reference buffer raised the Newton iterations of loop runs about tenfold, and a BUFx2 still cost about 15 iterations a time point. The kit's buffer cells are extracted netlists with milliohm resistors. The reference now reaches the DTC through `driver`, two inverters of kit devices.
