# Divider bench aborted with the XSPICE bridge

With the ring in the deck, a dac_bridge driving the kit buffers on P stopped the run with 'timestep too small', and so did a native XSPICE flip-flop through the same bridge. The divider bench drives P from PWL sources placed from a first run's FB edge, through 300 Ω and kit BUFx2 cells, and checks each step against the real FB edge. The extracted kit buffers also needed `.options klu`, which cut the Newton iterations a step from about 20 to 3.
