# Loop d_cosim top reported unknown controls at time 0

The first ss_hot and ff_cold runs of the loop bench with the whole logic stopped after the run before the first pulse, on "held control differs at 0 ps: bias xx div_m x pd x park x out_en x" and a mode of x. The top's record read the logic's state on the falling clock edge, and the Icarus shim drives every input from unknown to 0 at time 0, so clk's first falling edge came in the same instant as the reset and was served before it reached the flops. The record now reads the state 1 ps after each rising edge. A testbench that drives clk and rst_n to 0 in the same instant, clk first, gave the same lines before the change and a reset mode 2 after it.
