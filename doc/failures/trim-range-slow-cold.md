# TRIM short of K at the slow process, 0 °C and 0.665 V

The bandwidth row applies at every corner of the specification's ranges, and the slow process at 0 °C and 0.665 V is one of them, although signoff's slow corner is at 105 °C. There the ring's gains are higher than at the slow corner, and TRIM's lowest code (×0.693) still leaves K at 0.168 to 0.185 against 0.157. The linear budget then gives 12.4 MHz against the 12 MHz limit (DR-50, a calculation of the design review, not a model or schematic run).

The fix is a fifth TRIM bit at the present 2^(1/15) step, codes 0 to 20 down to ×0.548 with reset code 13 (DR-65). It is not built, and the model bench has not been run at this corner (`signoff/pending`, bandwidth-slow_cold_low and case DR-50).
