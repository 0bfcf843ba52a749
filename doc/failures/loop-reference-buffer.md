# BUFx4 reference buffer slowed the loop

A kit BUFx4 as the reference buffer raised the Newton iterations of loop runs about tenfold. The cause was not found. The reference is buffered by a BUFx2.
