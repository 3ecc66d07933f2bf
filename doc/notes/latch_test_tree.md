# Latch test failed for a missing d_cosim top

After the loop testbench's d_cosim top moved from rtl/ to benches/loop/loop_logic.sv, the test that plants a latch in a copy of rtl/ and scripts/ (rtl-3.1) failed. scripts/build_rtl.tcl compiles that top before it synthesises the logic, and the copy had no benches/loop, so the script stopped on the missing file and never reached the latch count. The copy now takes benches/loop/loop_logic.sv as well.
