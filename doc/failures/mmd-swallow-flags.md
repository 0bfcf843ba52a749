# Combinational swallow flags

Making the swallow flags a plain AND of the modulus signal and P saved devices but moved the reads of P1 and P2 onto the next cycle's restart edge, so a step of P within one clock period after FB corrupted the next interval. The registered flags were restored.
