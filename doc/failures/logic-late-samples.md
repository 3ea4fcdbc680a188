# Late fb samples in the logic bench

In the first run of the logic bench, late_sample failed with "the late sample was flagged as lol" and count_on_edges failed with one lol rise, although pll_ctrl counts each late read back on the next cycle.

The late_sample failure came from the model. Its delayed fb edge kept the full 1 ns high time, so after a 1.3 ns delay the next rising edge arrived while fb was still high. The counter lost that edge, the slip count stayed at -1, and the lock detector flagged it as it should for a real lost edge. A delayed edge in the model now keeps its fall where it was, and never less than half a high time after the rise.

The count_on_edges failure came from the bench. It delayed a random quarter of all fb edges, and when two samples in a row that the clk125 domain reads were both late, the slip count stayed at -1 for two cycles. The lock detector flags that by design. The bench now delays only the edge that the next clk125 edge reads, never in two cycles in a row, and then delays two in a row on purpose to show that the delays reach the sample.
