# $isunknown in Icarus 13

$isunknown gives a wrong answer on vectors wider than 32 bits in Icarus 13. The testbenches test for unknown bits with a reduction XOR compared by case equality.
