# Divider net shorted to its clock port

An internal clock net was named `ck`, which ngspice takes as the same net as the port `CK` because names are not case sensitive. The input buffer fought the clock driver and the divider never toggled. The net was renamed `clk`. The pumps met the same fault with internal nets `up` and `dn`, which ran them at 140 to 330 µA until they were renamed.
