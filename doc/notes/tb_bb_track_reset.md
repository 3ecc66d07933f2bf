# Reset checks in the tracking testbench

The first run of tests/rtl/tb_bb_track.sv failed its reset checks for two reasons. rst_n was declared with an initial value of 0, which gives no falling edge, so the asynchronous resets never fired and every register stayed unknown until the first clock. The testbench now drives rst_n from unknown to 0 at time 0, as the Icarus shim of d_cosim does when it initialises the inputs. Icarus 13 also returned a wrong $isunknown for a concatenation of known vectors, so the testbench tests for unknown bits with a reduction XOR instead.
