# Logic outputs unknown from power-up

Icarus starts the input vector at 0 without a falling edge, so the outputs stay unknown until the first FB rise or a fall of RESET_N. Every deck holds RESET_N low across at least one FB edge.
