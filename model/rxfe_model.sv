// real-number model of the front end for each range and trim code
// Parameters come from the model bench's block runs at one corner (model/params_*.txt).
module rxfe_model #(parameter string PARAMS = "") (
    input  logic       range_sel,
    input  logic [3:0] trim,
    input  real        rf_dbm,
    output real        i_lna_ma,
    output real        i_total_ma,
    output real        gain_db,
    output real        iip3_dbm,
    output real        nf_db,
    output real        if_amp_v
);

    localparam real SourceOhm = 50.0;
    localparam real LoadOhm = 1000.0;
    localparam int Ranges = 2;
    localparam int Codes = 16;
    localparam int Scalars = 12;

    // per range: reference code figures and their slopes against the code's current
    typedef enum int {
        IOther, IOtherSlope, LnaGain, LnaGainSlope, LnaIip3, LnaIip3Slope, Nf, NfSlope,
        MixerGain, MixerGainSlope, MixerVip3, MixerVip3Slope
    } scalar_t;

    real i_code [Ranges][Codes];
    real scalar [Ranges][Scalars];
    int code_ref;
    bit ready = 0;

    // parameter file
    function automatic int range_index(string name);
        if (name == "lp") return 0;
        if (name == "hl") return 1;
        return -1;
    endfunction

    function automatic string scalar_name(int index);
        string names [Scalars] = '{"i_other_ma", "i_other_slope", "lna_gain_db", "lna_gain_slope",
                                   "lna_iip3_dbm", "lna_iip3_slope", "nf_db", "nf_slope", "mixer_gain_db",
                                   "mixer_gain_slope", "mixer_vip3_v", "mixer_vip3_slope"};
        return names[index];
    endfunction

    function automatic int scalar_index(string name);
        for (int index = 0; index < Scalars; index++)
            if (name == scalar_name(index))
                return index;
        return -1;
    endfunction

    function automatic bit finite(real value);
        return value == value && value < 1.0e30 && value > -1.0e30;
    endfunction

    initial begin : read_parameters
        string path, line, key, name, rest, extra;
        real value;
        int fd, fields, index, code, number, lineno;
        bit seen_code [Ranges][Codes];
        bit seen_scalar [Ranges][Scalars];
        bit seen_ref;

        path = PARAMS;
        void'($value$plusargs("model_params=%s", path));
        if (path == "")
            $fatal(1, "rxfe_model: no parameter file given");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "rxfe_model: cannot open %s", path);

        foreach (seen_code[r, c]) seen_code[r][c] = 0;
        foreach (seen_scalar[r, s]) seen_scalar[r][s] = 0;
        seen_ref = 0;
        lineno = 0;

        while ($fgets(line, fd)) begin
            lineno++;
            // a key and a number with nothing after either
            fields = $sscanf(line, "%s %s %s", key, rest, extra);
            if (fields < 1 || key.substr(0, 0) == "#")
                continue;
            if (fields != 2 || $sscanf(rest, "%f%s", value, extra) != 1 || !finite(value))
                $fatal(1, "rxfe_model: %s line %0d is garbled: %s", path, lineno, line);

            // keys are code_ref, i_lna_RANGE_CODE and RANGE_FIGURE
            if (key == "code_ref") begin
                code_ref = int'(value);
                if (code_ref < 0 || code_ref >= Codes || code_ref != value)
                    $fatal(1, "rxfe_model: code_ref %g is no code", value);
                seen_ref = 1;
            end else if (key.len() == 11 && key.substr(0, 5) == "i_lna_" && key.substr(8, 8) == "_") begin
                index = range_index(key.substr(6, 7));
                number = $sscanf(key.substr(9, 10), "%d%s", code, extra);
                if (index < 0 || number != 1 || code < 0 || code >= Codes || value <= 0)
                    $fatal(1, "rxfe_model: %s line %0d: bad trim current %s", path, lineno, line);
                i_code[index][code] = value;
                seen_code[index][code] = 1;
            end else begin
                index = -1;
                name = "";
                if (key.len() > 3) begin
                    index = range_index(key.substr(0, 1));
                    name = key.substr(3, key.len() - 1);
                end
                if (index < 0 || key.substr(2, 2) != "_" || scalar_index(name) < 0)
                    $fatal(1, "rxfe_model: %s line %0d: unknown key %s", path, lineno, key);
                scalar[index][scalar_index(name)] = value;
                seen_scalar[index][scalar_index(name)] = 1;
            end
        end
        $fclose(fd);

        if (!seen_ref)
            $fatal(1, "rxfe_model: %s has no code_ref", path);
        foreach (seen_code[r, c])
            if (!seen_code[r][c])
                $fatal(1, "rxfe_model: %s has no trim current for range %0d code %0d", path, r, c);
        foreach (seen_scalar[r, s])
            if (!seen_scalar[r][s])
                $fatal(1, "rxfe_model: %s has no %s_%s", path, r ? "hl" : "lp", scalar_name(s));
        ready = 1;
    end

    // a smooth limiter with the third-order term of a cubic of intercept x_ip3
    function automatic real compress(real x, real x_ip3);
        return x / $sqrt(1.0 + 2.0 * (x / x_ip3) ** 2);
    endfunction

    function automatic real db(real ratio);
        return 20.0 * $log10(ratio);
    endfunction

    function automatic real undb(real level);
        return 10.0 ** (level / 20.0);
    endfunction

    always @* begin : equations
        int r;
        real i_ref, current_db, lna_gain, mixer_gain, mixer_vip3, v_in, v_in_ip3, v_lna, v_mix;

        if (ready && !$isunknown(range_sel) && !$isunknown(trim)) begin
            r = range_sel;

            // trim dac: the swept vcclna current of the code
            i_lna_ma = i_code[r][trim];
            i_ref = i_code[r][code_ref];

            // the mixer's and bias cell's currents follow vb, and so the code
            i_total_ma = i_lna_ma + scalar[r][IOther] + scalar[r][IOtherSlope] * (i_lna_ma - i_ref);

            // both stages follow the code's current from their figures at the reference code
            current_db = db(i_lna_ma / i_ref);
            lna_gain = scalar[r][LnaGain] + scalar[r][LnaGainSlope] * current_db;
            iip3_dbm = scalar[r][LnaIip3] + scalar[r][LnaIip3Slope] * current_db;
            nf_db = scalar[r][Nf] + scalar[r][NfSlope] * current_db;
            mixer_gain = scalar[r][MixerGain] + scalar[r][MixerGainSlope] * current_db;
            mixer_vip3 = scalar[r][MixerVip3] * undb(scalar[r][MixerVip3Slope] * current_db);

            // lna open-circuit gain from the available input voltage, mixer gain from that
            // open-circuit voltage to the differential if, so the power gain carries the ratio
            // of source to load
            gain_db = lna_gain + mixer_gain + 10.0 * $log10(SourceOhm / LoadOhm);

            // large signal: each stage limits smoothly at its own intercept
            v_in = $sqrt(2.0 * SourceOhm * 1.0e-3 * 10.0 ** (rf_dbm / 10.0));
            v_in_ip3 = $sqrt(2.0 * SourceOhm * 1.0e-3 * 10.0 ** (iip3_dbm / 10.0));
            v_lna = undb(lna_gain) * compress(v_in, v_in_ip3);
            v_mix = compress(v_lna, mixer_vip3);
            if_amp_v = undb(mixer_gain) * v_mix;
        end else begin
            i_lna_ma = 0.0 / 0.0;
            i_total_ma = 0.0 / 0.0;
            gain_db = 0.0 / 0.0;
            iip3_dbm = 0.0 / 0.0;
            nf_db = 0.0 / 0.0;
            if_amp_v = 0.0 / 0.0;
        end
    end

endmodule
