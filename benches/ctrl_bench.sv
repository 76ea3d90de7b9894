module ctrl_bench;

    localparam real TargetLp = 3.0;
    localparam real TargetHl = 8.0;
    localparam real Tolerance = 1.0e-9;
    localparam logic [3:0] ResetCode = 4'd6;

    logic       sclk = 1'b0;
    logic       sdata = 1'b0;
    logic       sload = 1'b0;
    logic       rst_n;
    logic       range_sel = 1'b0;
    logic [3:0] trim;
    logic [3:0] code_lp;
    logic [3:0] code_hl;

    real rf_dbm = -40.0;
    real i_lna_ma, i_total_ma, gain_db, iip3_dbm, nf_db, if_amp_v;

    // the reference model takes the expected code straight from the bench
    logic       expected_range = 1'b0;
    logic [3:0] expected_trim = '0;
    real expected_i_lna_ma, expected_i_total_ma, expected_gain_db;
    real expected_iip3_dbm, expected_nf_db, expected_if_amp_v;

    real current [2][16];
    real reference_error [2][16];
    logic [3:0] kept [2];
    logic [3:0] spare;

    int failures = 0;
    int checks = 0;

    rxfe_ctrl dut (.*);

    rxfe_model model (
        .range_sel, .trim, .rf_dbm, .i_lna_ma, .i_total_ma, .gain_db, .iip3_dbm, .nf_db,
        .if_amp_v);

    rxfe_model reference (
        .range_sel(expected_range), .trim(expected_trim), .rf_dbm,
        .i_lna_ma(expected_i_lna_ma), .i_total_ma(expected_i_total_ma),
        .gain_db(expected_gain_db), .iip3_dbm(expected_iip3_dbm), .nf_db(expected_nf_db),
        .if_amp_v(expected_if_amp_v));

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    task automatic check(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            $display("fail: %s", what);
        end
    endtask

    // serial port, 20 ns sclk period
    task automatic send_bits(input logic [15:0] bits, input int count);
        for (int i = count - 1; i >= 0; i--) begin
            sdata = bits[i];
            #10 sclk = 1'b1;
            #10 sclk = 1'b0;
        end
    endtask

    // sclk stays low while sload rises
    task automatic pulse_load;
        #10 sload = 1'b1;
        #10 sload = 1'b0;
        #10;
    endtask

    task automatic write_code(input logic address, input logic [3:0] code);
        send_bits({11'd0, address, code}, 5);
        pulse_load();
    endtask

    // trim and the model current against the expected code
    task automatic check_trim(input logic select, input logic [3:0] code, input string step);
        range_sel = select;
        expected_range = select;
        expected_trim = code;
        #1;
        check(!$isunknown(trim) && trim == code,
              $sformatf("%s: trim %b with range %b, expected %0d", step, trim, select, code));
        check(magnitude(i_lna_ma - expected_i_lna_ma) <= Tolerance,
              $sformatf("%s: i_lna %.4f mA with range %b, expected %.4f mA for code %0d",
                        step, i_lna_ma, select, expected_i_lna_ma, code));
    endtask

    // production trim of one range through the serial port
    task automatic trim_range(input logic select, input real target);
        real best_error, kept_error;

        for (int code = 0; code < 16; code++) begin
            write_code(select, code[3:0]);
            check_trim(select, code[3:0], $sformatf("sweep range %b", select));
            current[select][code] = i_lna_ma;
            reference_error[select][code] = magnitude(expected_i_lna_ma - target);
        end

        kept[select] = 4'd0;
        for (int code = 1; code < 16; code++)
            if (magnitude(current[select][code] - target)
                    < magnitude(current[select][kept[select]] - target))
                kept[select] = code[3:0];

        write_code(select, kept[select]);
        check_trim(select, kept[select], $sformatf("kept code of range %b", select));

        best_error = reference_error[select][0];
        for (int code = 1; code < 16; code++)
            if (reference_error[select][code] < best_error)
                best_error = reference_error[select][code];
        kept_error = magnitude(i_lna_ma - target);
        check(kept_error <= best_error + Tolerance,
              $sformatf("kept code %0d of range %b is %.4f mA from target, best code %.4f mA",
                        kept[select], select, kept_error, best_error));
    endtask

    task automatic check_held(input logic [3:0] lp, input logic [3:0] hl, input string step);
        check_trim(1'b0, lp, step);
        check_trim(1'b1, hl, step);
    endtask

    initial begin
        // reset falls from x after time zero, so the asynchronous reset sees an edge
        #1 rst_n = 1'b0;
        #10 rst_n = 1'b1;
        #10;

        trim_range(1'b0, TargetLp);
        trim_range(1'b1, TargetHl);
        check_held(kept[0], kept[1], "both ranges written");

        // a code that neither range holds, so a wrongly accepted frame shows
        spare = 4'd0;
        while (spare == kept[0] || spare == kept[1] || spare == ResetCode)
            spare++;

        // frames of the wrong length
        send_bits({12'd0, spare}, 4);
        pulse_load();
        check_held(kept[0], kept[1], "4-bit frame");

        send_bits({10'd0, 2'b10, spare}, 6);
        pulse_load();
        check_held(kept[0], kept[1], "6-bit frame to lp");

        send_bits({10'd0, 2'b01, spare}, 6);
        pulse_load();
        check_held(kept[0], kept[1], "6-bit frame to hl");

        // thirteen bits would pass a bit count that wraps at eight
        send_bits({3'd0, 8'hff, 1'b0, spare}, 13);
        pulse_load();
        check_held(kept[0], kept[1], "13-bit frame");

        // reset, then an sload with no new bits over the cleared shift register
        rst_n = 1'b0;
        #10;
        check_held(ResetCode, ResetCode, "reset");
        rst_n = 1'b1;
        #10;
        pulse_load();
        check_held(ResetCode, ResetCode, "sload with no new bits");

        // a valid frame after the rejected sload is still taken
        write_code(1'b1, spare);
        check_held(ResetCode, spare, "frame after an empty sload");

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $display("code_lp = %0d", kept[0]);
        $display("i_lp_ma = %.4f", current[0][kept[0]]);
        $display("code_hl = %0d", kept[1]);
        $display("i_hl_ma = %.4f", current[1][kept[1]]);
        $finish;
    end

endmodule
