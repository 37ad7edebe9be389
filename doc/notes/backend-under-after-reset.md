# UNDER on the first edge after reset

Seen: the cocotb bench (tests/cocotb) found code 0 with UNDER high for one cycle on the first rising edge after rst_n is released, whatever the input.

Cause: on that edge the output registers decode the comparator registers, which reset has cleared. All-zero fine bits give f = 31 and all-zero coarse bits give c = -1, so the value is -1, below the range, with t_0 = 0.

Fix: a register `primed`, cleared by reset and set on the next edge, gates UNDER and OVER, so the flags wait until the comparator registers hold a conversion. The code on that edge stays 0. The bench now checks that edge for code 0 and both flags low.
