// production trim over many samples of the model's trim dac
module model_trim;

    localparam int Codes = 16;
    localparam int ResetCode = 6;
    localparam real Scale = 1.0e6;

    logic       range_sel;
    logic [3:0] trim;
    real        rf_dbm = -60.0;
    real        i_lna_ma, i_total_ma, gain_db, iip3_dbm, nf_db, if_amp_v;

    rxfe_model model (.*);

    int  samples, seed;
    real nominal [Codes];
    real target [2] = '{3.0, 8.0};
    string names [2] = '{"lp", "hl"};

    function automatic real plusarg_real(string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "model_trim: give +%s", name);
        return value;
    endfunction

    function automatic real normal();
        return real'($dist_normal(seed, 0, int'(Scale))) / Scale;
    endfunction

    initial begin
        if (!$value$plusargs("samples=%d", samples) || !$value$plusargs("seed=%d", seed) || samples < 100)
            $fatal(1, "model_trim: give +samples=N (at least 100) and +seed=S");

        for (int r = 0; r < 2; r++) begin : ranges
            real gain, sigma_gain, offset, sigma_offset, correlation, residual;
            real worst, sum, sum_square, untrimmed_worst, current, error, best;
            int outside, held;

            gain = plusarg_real({names[r], "_gain"});
            sigma_gain = plusarg_real({names[r], "_sigma_gain"});
            offset = plusarg_real({names[r], "_offset"});
            sigma_offset = plusarg_real({names[r], "_sigma_offset"});
            correlation = plusarg_real({names[r], "_correlation"});
            residual = plusarg_real({names[r], "_residual"});

            // nominal dac from the model
            range_sel = r[0];
            for (int code = 0; code < Codes; code++) begin
                trim = code[3:0];
                #1 nominal[code] = i_lna_ma;
                if (nominal[code] != nominal[code])
                    $fatal(1, "model_trim: no current at code %0d", code);
            end

            worst = 0.0;
            sum = 0.0;
            sum_square = 0.0;
            untrimmed_worst = 0.0;
            outside = 0;
            for (int sample = 0; sample < samples; sample++) begin
                real draw_gain, draw_offset, first, second;
                real currents [Codes];

                // correlated gain and offset, then one residual for each code
                first = normal();
                second = normal();
                draw_gain = gain + sigma_gain * first;
                draw_offset = offset + sigma_offset * (correlation * first + $sqrt(1.0 - correlation ** 2) * second);
                for (int code = 0; code < Codes; code++)
                    currents[code] = draw_gain * nominal[code] + draw_offset + residual * normal();

                // the tester keeps the code nearest the target
                held = 0;
                best = 1.0e9;
                for (int code = 0; code < Codes; code++)
                    if ((currents[code] > target[r] ? currents[code] - target[r] : target[r] - currents[code]) < best) begin
                        best = currents[code] > target[r] ? currents[code] - target[r] : target[r] - currents[code];
                        held = code;
                    end
                error = 100.0 * best / target[r];
                worst = error > worst ? error : worst;
                sum += error;
                sum_square += error ** 2;
                if (error > 6.0)
                    outside++;
                current = 100.0 * (currents[ResetCode] - target[r]) / target[r];
                current = current < 0 ? -current : current;
                untrimmed_worst = current > untrimmed_worst ? current : untrimmed_worst;
            end

            $display("trim_%s_samples = %0d", names[r], samples);
            $display("trim_%s_worst_pct = %.3f", names[r], worst);
            $display("trim_%s_mean_pct = %.3f", names[r], sum / samples);
            $display("trim_%s_sigma_pct = %.3f", names[r], $sqrt(sum_square / samples - (sum / samples) ** 2));
            $display("trim_%s_outside_6pct = %0d", names[r], outside);
            $display("untrimmed_%s_worst_pct = %.3f", names[r], untrimmed_worst);
        end
        $finish;
    end

endmodule
