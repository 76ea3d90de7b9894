// the model's figures of both ranges at one code and input level
module model_eval;

    logic       range_sel;
    logic [3:0] trim;
    real        rf_dbm;
    real        i_lna_ma, i_total_ma, gain_db, iip3_dbm, nf_db, if_amp_v;
    int         code [2];
    int         code_lp, code_hl;
    real        level;

    rxfe_model model (.*);

    function automatic real conversion_db(real amplitude, real dbm);
        return 10.0 * $log10(amplitude ** 2 / 2.0 / 1000.0 / 1.0e-3) - dbm;
    endfunction

    initial begin
        if (!$value$plusargs("code_lp=%d", code_lp) || !$value$plusargs("code_hl=%d", code_hl)
                || !$value$plusargs("rf_dbm=%f", level))
            $fatal(1, "model_eval: give +code_lp=N, +code_hl=M and +rf_dbm=X");
        code = '{code_lp, code_hl};
        foreach (code[r])
            if (code[r] < 0 || code[r] > 15)
                $fatal(1, "model_eval: code %0d is no trim code", code[r]);
        rf_dbm = level;

        for (int r = 0; r < 2; r++) begin
            range_sel = r[0];
            trim = code[r][3:0];
            #1;
            if (gain_db != gain_db || if_amp_v != if_amp_v)
                $fatal(1, "model_eval: no figures in range %0d", r);
            $display("model_%s_gain_db = %.4f", r ? "hl" : "lp", conversion_db(if_amp_v, rf_dbm));
            $display("model_%s_small_gain_db = %.4f", r ? "hl" : "lp", gain_db);
            $display("model_%s_i_lna_ma = %.4f", r ? "hl" : "lp", i_lna_ma);
            $display("model_%s_i_total_ma = %.4f", r ? "hl" : "lp", i_total_ma);
            $display("model_%s_iip3_dbm = %.3f", r ? "hl" : "lp", iip3_dbm);
            $display("model_%s_nf_db = %.3f", r ? "hl" : "lp", nf_db);
        end
        $finish;
    end

endmodule
