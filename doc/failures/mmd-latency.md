# One cycle of ratio latency in the divider

Taking FB from the modulus output of the first 2/3 cell puts every read of P at the end of the cycle, so a new ratio took effect one cycle late and the DTC code would have been one cycle out of step. FB is now decoded from the restart state, one clock period before the cells restart, and leaves on a clock edge whatever the ratio. The earliest read of P is then 5 clock periods after FB.
