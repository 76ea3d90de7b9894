// input 1 dB compression and intercept of the model for every range and code
module model_compression;

    localparam int Codes = 16;
    localparam real StepDb = 0.05;
    localparam int Steps = 1600;

    logic       range_sel;
    logic [3:0] trim;
    real        rf_dbm;
    real        i_lna_ma, i_total_ma, gain_db, iip3_dbm, nf_db, if_amp_v;

    rxfe_model model (.*);

    function automatic real conversion_db(real amplitude, real dbm);
        return 10.0 * $log10(amplitude ** 2 / 2.0 / 1000.0 / 1.0e-3) - dbm;
    endfunction

    initial begin
        for (int r = 0; r < 2; r++) begin
            for (int code = 0; code < Codes; code++) begin
                real linear, p1db;
                bit found;

                range_sel = r[0];
                trim = code[3:0];
                rf_dbm = -70.0;
                #1 linear = conversion_db(if_amp_v, rf_dbm);

                // step the input up until the gain has fallen by 1 dB
                found = 0;
                for (int step = 1; step <= Steps && !found; step++) begin
                    rf_dbm = -70.0 + step * StepDb;
                    #1 if (linear - conversion_db(if_amp_v, rf_dbm) >= 1.0) begin
                        p1db = rf_dbm;
                        found = 1;
                    end
                end
                if (!found)
                    $fatal(1, "model_compression: no 1 dB point below %.1f dBm", rf_dbm);

                $display("%s code %2d: gain %6.2f dB, i_total %6.3f mA, iip3 %6.2f dBm, p1db %6.2f dBm",
                         r ? "hl" : "lp", code, gain_db, i_total_ma, iip3_dbm, p1db);
                if (code == 6)
                    $display("p1db_%s_code6_dbm = %.2f", r ? "hl" : "lp", p1db);
            end
        end
        $finish;
    end

endmodule
