# Lock bench still past 30 CPU minutes a corner

The lock bench now takes its fits from the model bench's `lock_parameters`, which measures only the band chosen for the channel on the VINT grid, and runs 40 reference cycles after release instead of 42. It prints the CPU of each part. Run on a shared machine (about six busy cores of eight), it still took 64 to 70 CPU minutes a corner.

| Part | typical (s) | fast (s) |
|---|---|---|
| fits (`fit_cpu_s`) | 473 | 741 |
| ring run and bias point (`preset_cpu_s`) | 114 | 108 |
| held run, 17.5 ns (`hold_cpu_s`) | 303 | 319 |
| release run, 178 ns (`release_cpu_s`) | 2944 | 3008 |
| model step and fits (`model_cpu_s`) | 0.7 | 0.8 |
| whole bench (`cpu_s`) | 3836 | 4177 |

The release run is three quarters of the bench. It simulates 13.8 ns held before release and 40 cycles after it at 16.6 to 16.9 CPU s a simulated ns, where the quieter CI machine gave 13 to 14. The fits are the next part, and most of them are the DTC's delays at all 128 codes. At fast every DTC run went to the default solver after one stopped under KLU. The lock bench itself uses only the DTC's end codes (gain and LSB) and a quadratic through the delays, and the model takes the table.

Not mended. Outside the release run, a DTC fit reduced to what the lock bench and the model's step need is the largest saving left.
