# Model register strobe held during a timed write

The loop model writes its registers from a list of address, data and time. While it waited for the time of the next write, it left `reg_write` high, so the register block took the previous write again at every reference edge until then. The manual start's later ARM write was the only timed write, so no figure had moved.

The strobe now falls before any wait, and writes due at once still go one a reference cycle. The runner also takes timed writes after start (`writes` in a case), with a test that a refused write after lock is refused exactly once.
