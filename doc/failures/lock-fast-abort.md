# Lock run abort at fast

In the CI run of 2026-12-21 the whole-loop release run at fast stopped 31.9 ns after its start (18 ns after release) with 'Timestep too small', after six 'singular matrix: check node xcore.xpfd.qu' warnings, at the 2.5 ps maximum step. The held run before it and the typical and slow runs ended normally. The same deck, run again outside the bench, stopped at the same instant, so the abort is deterministic. With a 2 ps maximum step it passed 40 ns. The node qu is the PFD's UP flop output, which since the proportional pulse limit also drives the limiter's NAND3.

Not mended yet. The cause within the PFD is not found, and the lock bench has no value at fast for lock_corners and model_agreement, which stand in `signoff/pending`.
