# Decimator: first word after reset held the input register's reset value

The input register of the decimator resets to 0, and the first integrator took its +-1 sample from that register at the first edge after rst_n was released, before any bit of the stream had been sampled. Every start therefore added one d = -1 to the first three words, 32 131 LSB less in the first word of a run of ones (0.19% of 2^24, the word of a constant d = 1). The testbench's reference reproduced the same sample, so no check saw it.

Fix: a register that is cleared by reset and set at the first edge makes the first sample zero, and the reference takes a zero there. A cocotb test drives runs of ones and zeros after reset, once from power-up and twice mid-stream, and compares each word with sums of the sinc3 kernel computed apart from the reference. On the previous RTL it fails 9 of its 24 checks. The first three words still carry the filter's start-up and are discarded.
