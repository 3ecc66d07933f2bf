// ------------------------------------------------------------------------------
// free_run.sv    one shared call of the ring's frequency fit
// ------------------------------------------------------------------------------

`timescale 1ps / 1ps

// Verilated, every call of a function is expanded in place, and f_free
// carries the whole fit table nine times over. The benches therefore call it
// through this function, which is kept as one out-of-line copy, so that the
// model's C++ stays small enough to compile in seconds.

package free_run;

    function automatic real free_ghz(input int which, input int band, input real x,
                                     input real temp);
        /* verilator no_inline_task */
        return ring_fit::f_free(which, band, x, temp);
    endfunction

endpackage
