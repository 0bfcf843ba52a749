# PFD clock paths of unequal load

One clock buffer drove both the REF_D flip-flop and the sampler, so the REF_D path carried more load than the FB path and DN came 2.5 ps early at zero phase error. The sampler and its latch have their own clock buffer, and FB has a matching one.
