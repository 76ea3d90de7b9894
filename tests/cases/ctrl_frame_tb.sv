module ctrl_frame_tb;

    logic       sclk = 1'b0;
    logic       sdata = 1'b0;
    logic       sload = 1'b0;
    logic       rst_n;
    logic       range_sel = 1'b0;
    logic [3:0] trim;
    logic [3:0] code_lp;
    logic [3:0] code_hl;

    int failures = 0;

    rxfe_ctrl dut (.*);

    task automatic send_bits(input logic [15:0] bits, input int count);
        for (int i = count - 1; i >= 0; i--) begin
            sdata = bits[i];
            #10 sclk = 1'b1;
            #10 sclk = 1'b0;
        end
    endtask

    task automatic pulse_load;
        #10 sload = 1'b1;
        #10 sload = 1'b0;
        #10;
    endtask

    task automatic expect_codes(input logic [3:0] lp, input logic [3:0] hl, input string step);
        if (code_lp !== lp || code_hl !== hl) begin
            $display("%s: codes %b and %b, expected %0d and %0d", step, code_lp, code_hl, lp, hl);
            failures++;
        end
    endtask

    initial begin
        #1 rst_n = 1'b0;
        #10 rst_n = 1'b1;

        // empty sload over the cleared shift register
        pulse_load();
        expect_codes(4'd6, 4'd6, "sload after reset");

        send_bits({11'd0, 5'b0_1011}, 5);
        pulse_load();
        expect_codes(4'd11, 4'd6, "five bits");

        // the same frame twice with an empty sload between
        pulse_load();
        expect_codes(4'd11, 4'd6, "second sload");
        send_bits({11'd0, 5'b1_0011}, 5);
        pulse_load();
        expect_codes(4'd11, 4'd3, "five bits after an empty sload");

        send_bits({12'd0, 4'b0101}, 4);
        pulse_load();
        expect_codes(4'd11, 4'd3, "four bits");

        send_bits({10'd0, 6'b10_0101}, 6);
        pulse_load();
        expect_codes(4'd11, 4'd3, "six bits");

        // a count that wraps at eight would take thirteen bits
        send_bits({3'd0, 13'b11111111_1_0101}, 13);
        pulse_load();
        expect_codes(4'd11, 4'd3, "thirteen bits");

        send_bits({11'd0, 5'b1_1110}, 5);
        pulse_load();
        expect_codes(4'd11, 4'd14, "five bits after rejected frames");

        // reset in the middle of a frame restarts the count
        send_bits({13'd0, 3'b101}, 3);
        rst_n = 1'b0;
        #10;
        expect_codes(4'd6, 4'd6, "reset");
        rst_n = 1'b1;
        #10;
        send_bits({11'd0, 5'b0_0001}, 5);
        pulse_load();
        expect_codes(4'd1, 4'd6, "five bits after a reset inside a frame");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
