# Stand-in nets shorted to ports

Digital nets inside the PFD stand-in had the names of its ports in another case, and ngspice does not tell case apart, so FB was shorted to a digital net and sat at 3.3 V. The nets were renamed. The ring stand-in's phase integrator also lacked a DC path, and was given 1 GΩ and an idle integrator at t = 0.
