# Step fit without the proportional filter

The step fit took each proportional kick as acting within its own reference cycle. With Rp·Cp at 3.0 ns against a 4 ns period, exp(−4/3) = 26 % of every kick is still to come at the next edge, and the fit took that share as integral action. It overstated the integral strength by 1.2 to 1.3 times on the transistor and the model responses alike (0.00567 a cycle fitted against 0.00448 from the model's own values).

The fit now carries the decaying part of each kick into the following cycles, with the spill exp(−T / (Rp·Cp)) from the filter time that the caller gives, so K keeps its meaning as Ip·Rp·κp. Its tests fit responses of a charge-pump loop stepped in time at 1 ps, with the pulses into Rp parallel Cp and into Ci. Over 40 cycles of such a response (K 0.157, 0.0045 a cycle, Rp·Cp 3 ns) the fit returns both within 0.2 %, and without the filter term it returns 1.21 times the integral strength.
