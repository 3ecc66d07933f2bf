# Preset instance of the logic testbench read an undeclared fit

The second analog model in benches/logic/tb_logic.sv, the one around the preset instance, was first connected with .fit (TT). Icarus did not resolve the imported package constant in that port connection, made TT an implicit one-bit wire and padded it to the 32-bit port, with only a warning. The case passed, but the model's fit was not the one named. The connection now names ring_fit::TT, and the compile is clean.
