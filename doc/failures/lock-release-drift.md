# Ring still settling when the loop was released

At slow the step fit held the release frequency error at −85.6 ppm, while the held run had measured +55.9 ppm and its VINT correction should have left about zero. At fast the held run's ring ran −86 ppm over its first 4.5 ns and −295, −317 and −324 ppm over the next three 4 ns windows, so the whole-run figure of −251 ppm that set the VINT correction was neither the frequency at release nor the mean that the release run measured before release.

The cause was VPROP. Loop decks set it with `.ic` at half supply, while the idle proportional path holds it at the bias block's VPM (0.3679 V at fast against 0.3675 V). After the start VPROP dipped by 1.7 mV and then settled onto VPM through Rp·Cp, which moved the ring by about 300 ppm over the first 10 ns of every held and release run.

VPROP now starts at the bias block's own VPM from the corner's fits, and the ring fit and the model's manual start use the same level. The frequency error at release is read over the last 6 ns before release, both in the release run and in the held run moved by its VINT correction. The step fit holds the release run's figure only where the two agree within 20 ppm. Otherwise the fit frees the frequency error and the bench prints a note saying so.
