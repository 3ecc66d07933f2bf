// ------------------------------------------------------------------------------
// ring_fit.sv    free-running ring frequency by fit, band, code, temperature
// ------------------------------------------------------------------------------

`timescale 1ps / 1ps

// The figures are the first ring's free-running frequencies (schematic, codes
// at rail levels) at three codes, x = 112 C + F = 0, 2671 (C 23, F 95) and
// 5229. The model bench's own fits replace them once it exists.
//
// 1/f is close to linear in x, so it is interpolated linearly between the
// three codes of a band. ln f is linear in temperature between the measured
// temperatures and extrapolated beyond them. The typical process was measured
// over the code range in band 2 only; its other bands are band 2 scaled by
// their ratio to band 2 at C = 5, F = 111. Band 0 was not measured there, so
// it is band 1 scaled by 1.152, the mean band 0 to band 1 ratio of the slow
// and fast tables at the middle code.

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
    localparam real ROOM = 25.0;

    localparam real TT_BAND0_OVER_BAND1 = 1.152;

    // ==========================================================================
    // Tables, GHz
    // ==========================================================================

    function automatic real pick(input int point, input real at_zero,
                                 input real at_mid, input real at_top);
        return (point == 0) ? at_zero : (point == 1) ? at_mid : at_top;
    endfunction

    // slow process, -20 C (hot 0) and 110 C (hot 1)
    function automatic real slow_ghz(input int band, input int hot, input int point);
        case (2 * band + hot)
            0: return pick(point, 7.504, 4.832, 3.605);
            1: return pick(point, 6.313, 3.866, 2.820);
            2: return pick(point, 6.730, 4.186, 3.073);
            3: return pick(point, 5.637, 3.341, 2.403);
            4: return pick(point, 5.926, 3.560, 2.574);
            5: return pick(point, 4.971, 2.870, 2.043);
            6: return pick(point, 4.986, 2.879, 2.048);
            default: return pick(point, 4.216, 2.379, 1.678);
        endcase
    endfunction

    // fast process, -20 C (hot 0) and 110 C (hot 1)
    function automatic real fast_ghz(input int band, input int hot, input int point);
        case (2 * band + hot)
            0: return pick(point, 12.429, 6.461, 4.425);
            1: return pick(point, 10.482, 5.216, 3.520);
            2: return pick(point, 11.428, 5.633, 3.789);
            3: return pick(point,  9.566, 4.542, 3.021);
            4: return pick(point, 10.304, 4.820, 3.189);
            5: return pick(point,  8.603, 3.931, 2.585);
            6: return pick(point,  8.892, 3.932, 2.560);
            default: return pick(point, 7.451, 3.283, 2.137);
        endcase
    endfunction

    // typical process, band 2, -20, 25 and 110 C (step 0, 1, 2)
    function automatic real typical_band2_ghz(input int step, input int point);
        case (step)
            0: return pick(point, 7.907, 4.255, 2.948);
            1: return pick(point, 7.336, 3.888, 2.680);
            default: return pick(point, 6.604, 3.442, 2.359);
        endcase
    endfunction

    // typical process, C = 5, F = 111, bands 1 to 3, -20, 25 and 110 C
    function automatic real typical_c5f111_ghz(input int band, input int step);
        case (band)
            1: return pick(step, 7.424, 6.852, 6.103);
            2: return pick(step, 6.505, 6.000, 5.366);
            default: return pick(step, 5.436, 5.032, 4.544);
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
    function automatic real along_temp3(input real f_cold, input real f_room,
                                        input real f_hot, input real temp);
        if (temp <= ROOM) return along_temp(COLD, f_cold, ROOM, f_room, temp);
        else              return along_temp(ROOM, f_room, HOT, f_hot, temp);
    endfunction

    // ==========================================================================
    // Free-running frequency, GHz
    // ==========================================================================

    function automatic real typical_band_ratio(input int band, input real temp);
        real ratio [3];
        if (band == 2) return 1.0;
        for (int step = 0; step < 3; step++) begin
            if (band == 0)
                ratio[step] = typical_c5f111_ghz(1, step) / typical_c5f111_ghz(2, step)
                              * TT_BAND0_OVER_BAND1;
            else
                ratio[step] = typical_c5f111_ghz(band, step) / typical_c5f111_ghz(2, step);
        end
        return along_temp3(ratio[0], ratio[1], ratio[2], temp);
    endfunction

    function automatic real f_free(input int fit, input int band, input real x,
                                   input real temp);
        real ends [3];
        for (int step = 0; step < 3; step++) begin
            case (fit)
                TT: ends[step] = along_code(typical_band2_ghz(step, 0), typical_band2_ghz(step, 1),
                                            typical_band2_ghz(step, 2), x);
                SS: ends[step] = along_code(slow_ghz(band, step / 2, 0), slow_ghz(band, step / 2, 1),
                                            slow_ghz(band, step / 2, 2), x);
                default: ends[step] = along_code(fast_ghz(band, step / 2, 0), fast_ghz(band, step / 2, 1),
                                                 fast_ghz(band, step / 2, 2), x);
            endcase
        end
        if (fit == TT) return along_temp3(ends[0], ends[1], ends[2], temp) * typical_band_ratio(band, temp);
        return along_temp(COLD, ends[0], HOT, ends[2], temp);
    endfunction

endpackage
