# Reference buffers too slow for the preset

With Miller compensation and 1.25 µA tails, VMID undershot by 35 mV for 300 ns when it preset the 10 pF integral capacitor, and had not settled after 1.6 µs at slow. The Miller capacitors were removed so that the output decoupling capacitor is the dominant pole, and the tails were raised to 5 µA.
