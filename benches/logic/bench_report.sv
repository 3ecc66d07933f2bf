// ------------------------------------------------------------------------------
// bench_report.sv    case results and failure count of the logic bench
// ------------------------------------------------------------------------------

`timescale 1ps / 1ps

// Every case prints one line, "case NAME: PASS" or "case NAME: FAIL reason"
// with the first failed check as its reason. Each failed check counts once
// in failures. Other lines are "note: text" or "name = number".

package bench_report;

    int    cases    = 0;
    int    failures = 0;
    int    case_failures;
    string case_name;
    string first_reason;

    function automatic void open_case(input string name);
        case_name     = name;
        case_failures = 0;
        first_reason  = "";
        cases         = cases + 1;
    endfunction

    function automatic void check(input bit ok, input string reason);
        if (ok) return;
        failures      = failures + 1;
        case_failures = case_failures + 1;
        if (first_reason == "") first_reason = reason;
        $display("note: %s: %s", case_name, reason);
    endfunction

    function automatic void close_case();
        if (case_failures == 0)
            $display("case %s: PASS", case_name);
        else if (case_failures == 1)
            $display("case %s: FAIL %s", case_name, first_reason);
        else
            $display("case %s: FAIL %s (and %0d more)", case_name, first_reason,
                     case_failures - 1);
        $fflush();
    endfunction

    function automatic void figure(input string name, input real value);
        $display("%s = %0.3f", name, value);
    endfunction

    function automatic void summary();
        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
    endfunction

endpackage
