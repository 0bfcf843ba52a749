* mmd stand-in: empty shell, the counter runs in the deck's d_cosim with the logic, on CK and P, and drives FB
.subckt mmd VDD VSS CK P0 P1 P2 P3 P4 REF_D SYNC FB
.ends mmd
