// ------------------------------------------------------------------------------
// ring_fit.sv    free-running ring frequency by fit, band, code, temperature
// ------------------------------------------------------------------------------

`timescale 1ps / 1ps

// The figures are the ring's free-running frequencies from the model bench's
// block fits (schematic, codes at rail levels) at three codes, x = 112 C + F =
// 0, 2671 (C 23, F 95) and 5229, at -20, 45 and 110 C, for each corner's
// process and supply. The table is printed by scripts/ring_tables.tcl.
//
// 1/f is close to linear in x, so it is interpolated linearly between the
// three codes of a band. ln f is linear in temperature between the measured
// temperatures and extrapolated beyond them.

package ring_fit;

    // ==========================================================================
    // Fits
    // ==========================================================================

    localparam int TT = 0;
    localparam int SS = 1;
    localparam int FF = 2;

    localparam real X_MID = 2671.0;
    localparam real X_TOP = 5229.0;

    localparam real HOT  = 110.0;
    localparam real COLD = -20.0;
    localparam real WARM = 45.0;

    // ==========================================================================
    // Tables, GHz
    // ==========================================================================

    function automatic real pick(input int point, input real at_zero,
                                 input real at_mid, input real at_top);
        return (point == 0) ? at_zero : (point == 1) ? at_mid : at_top;
    endfunction

    // fit (TT, SS, FF), band, step (-20, 45, 110 C), point (x = 0, 2671, 5229)
    function automatic real table_ghz(input int fit, input int band, input int step,
                                      input int point);
        case (12 * fit + 3 * band + step)
            0:        return pick(point, 9.790, 5.736, 4.107);
            1:        return pick(point, 8.868, 5.073, 3.597);
            2:        return pick(point, 8.223, 4.597, 3.230);
            3:        return pick(point, 8.881, 4.989, 3.511);
            4:        return pick(point, 8.014, 4.395, 3.065);
            5:        return pick(point, 7.415, 3.989, 2.764);
            6:        return pick(point, 7.901, 4.255, 2.948);
            7:        return pick(point, 7.122, 3.758, 2.585);
            8:        return pick(point, 6.594, 3.441, 2.359);
            9:        return pick(point, 6.720, 3.455, 2.355);
            10:       return pick(point, 6.071, 3.088, 2.099);
            11:       return pick(point, 5.643, 2.864, 1.944);
            12:       return pick(point, 7.498, 4.831, 3.604);
            13:       return pick(point, 6.780, 4.261, 3.142);
            14:       return pick(point, 6.303, 3.864, 2.819);
            15:       return pick(point, 6.721, 4.185, 3.072);
            16:       return pick(point, 6.060, 3.675, 2.668);
            17:       return pick(point, 5.626, 3.339, 2.402);
            18:       return pick(point, 5.916, 3.558, 2.573);
            19:       return pick(point, 5.334, 3.131, 2.242);
            20:       return pick(point, 4.960, 2.868, 2.042);
            21:       return pick(point, 4.976, 2.877, 2.048);
            22:       return pick(point, 4.502, 2.560, 1.810);
            23:       return pick(point, 4.209, 2.377, 1.677);
            24:       return pick(point, 12.471, 6.469, 4.427);
            25:       return pick(point, 11.330, 5.753, 3.907);
            26:       return pick(point, 10.495, 5.218, 3.520);
            27:       return pick(point, 11.452, 5.637, 3.789);
            28:       return pick(point, 10.361, 4.998, 3.338);
            29:       return pick(point, 9.570, 4.543, 3.021);
            30:       return pick(point, 10.314, 4.821, 3.189);
            31:       return pick(point, 9.313, 4.289, 2.825);
            32:       return pick(point, 8.600, 3.931, 2.585);
            33:       return pick(point, 8.892, 3.932, 2.560);
            34:       return pick(point, 8.038, 3.540, 2.303);
            default:  return pick(point, 7.449, 3.283, 2.137);
        endcase
    endfunction

    // ==========================================================================
    // Interpolation
    // ==========================================================================

    // 1/f linear in x through three points
    function automatic real along_code(input real at_zero, input real at_mid,
                                       input real at_top, input real x);
        real period;
        if (x <= X_MID)
            period = 1.0 / at_zero + (1.0 / at_mid - 1.0 / at_zero) * x / X_MID;
        else
            period = 1.0 / at_mid + (1.0 / at_top - 1.0 / at_mid)
                     * (x - X_MID) / (X_TOP - X_MID);
        return 1.0 / period;
    endfunction

    // ln f linear in temperature between two points
    function automatic real along_temp(input real t_low, input real f_low,
                                       input real t_high, input real f_high,
                                       input real temp);
        return f_low * $exp((temp - t_low) / (t_high - t_low) * $ln(f_high / f_low));
    endfunction

    // three points, piecewise
    function automatic real along_temp3(input real f_cold, input real f_warm,
                                        input real f_hot, input real temp);
        if (temp <= WARM) return along_temp(COLD, f_cold, WARM, f_warm, temp);
        else              return along_temp(WARM, f_warm, HOT, f_hot, temp);
    endfunction

    // ==========================================================================
    // Free-running frequency, GHz
    // ==========================================================================

    function automatic real f_free(input int fit, input int band, input real x,
                                   input real temp);
        real ends [3];
        for (int step = 0; step < 3; step++)
            ends[step] = along_code(table_ghz(fit, band, step, 0), table_ghz(fit, band, step, 1),
                                    table_ghz(fit, band, step, 2), x);
        return along_temp3(ends[0], ends[1], ends[2], temp);
    endfunction

    // ==========================================================================
    // bb_pol flips
    // ==========================================================================
    // Phase at which bb_pol turns 1 (up) and 0 (down) at trim code 64, ring
    // cycles with the lock points at 0 and 1/2, and the distance each moves
    // later a code, ps. The model bench reads the up flip after lock point a,
    // which is the point at 1/2 here, and the down flip after b, so each
    // phase is the lock point plus the flip's ps over the sweep's period.

    // signoff sim model --corner tt, commit 7a51de7, schematic fits
    localparam real TT_POL_UP   = 0.5 - 43.851 / 166.88;
    localparam real TT_POL_DOWN = 1.0 - 43.901 / 166.88;
    localparam real TT_POL_MOVE = -0.0014;

    // signoff sim model --corner ss_hot, commit 7a51de7, schematic fits
    localparam real SS_POL_UP   = 0.5 - 42.226 / 166.21;
    localparam real SS_POL_DOWN = 1.0 - 42.053 / 166.21;
    localparam real SS_POL_MOVE = -0.0031;

    // signoff sim model --corner ff_cold, commit 7a51de7, schematic fits
    localparam real FF_POL_UP   = 0.5 - 43.064 / 166.56;
    localparam real FF_POL_DOWN = 1.0 - 43.111 / 166.56;
    localparam real FF_POL_MOVE = -0.0024;

    function automatic real pol_up_fit(input int fit);
        return (fit == SS) ? SS_POL_UP : (fit == FF) ? FF_POL_UP : TT_POL_UP;
    endfunction

    function automatic real pol_down_fit(input int fit);
        return (fit == SS) ? SS_POL_DOWN : (fit == FF) ? FF_POL_DOWN : TT_POL_DOWN;
    endfunction

    // both flips move alike at every fit
    function automatic real pol_up_move_fit(input int fit);
        return (fit == SS) ? SS_POL_MOVE : (fit == FF) ? FF_POL_MOVE : TT_POL_MOVE;
    endfunction

    function automatic real pol_down_move_fit(input int fit);
        return pol_up_move_fit(fit);
    endfunction

endpackage
