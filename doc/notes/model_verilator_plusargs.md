# Verilator logic hung on a plusarg

The model's logic top first read its search direction from a plusarg (+search_top), as the Icarus tops do. Built as a Verilator library for d_cosim, the run hung at time 0 with no output: the shim does not hand its arguments to Verilator, so $value$plusargs ended in a fatal error whose handler then waited on a mutex that the evaluation already held. The search direction now enters as a pin of the input vector, driven by a constant source, and the top reads no plusargs.
