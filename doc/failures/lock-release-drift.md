# Ring still settling when the loop was released

At slow the step fit held the release frequency error at −85.6 ppm, while the held run had measured +55.9 ppm and its VINT correction should have left about zero. At fast the held run's ring ran −86 ppm over its first 4.5 ns and −295, −317 and −324 ppm over the next three 4 ns windows. The whole-run figure of −251 ppm that set the VINT correction was therefore neither the frequency at release nor the mean that the release run measured before release.

VPROP caused both parts of the drift. Loop decks set it with `.ic` at half supply, while the idle proportional path holds it at the bias block's VPM (0.3679 V at fast against 0.3675 V), which put the ring about 300 ppm slow once VPROP had settled. The ring's own start also draws VPROP down by 1.7 mV within 0.2 ns, and VPROP then recovers through Rp·Cp over about 10 ns, so the ring runs fast early in every held and release run.

VPROP now starts at the bias block's own VPM from the corner's fits, and the ring fit and the model's manual start use the same level. At fast the held ring then ran +131 ppm over its first 4.5 ns and −26 to −41 ppm afterwards. The start transient remains, so the frequency error at release is read over the last 6 ns before release, both in the release run and in the held run moved by its VINT correction. The step fit holds the release run's figure only where the two agree within 20 ppm. Otherwise the fit frees the frequency error and the bench prints a note saying so.
