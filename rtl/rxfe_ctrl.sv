module rxfe_ctrl (
    input  logic       sclk,
    input  logic       sdata,
    input  logic       sload,
    input  logic       rst_n,
    input  logic       range_sel,
    output logic [3:0] trim,
    output logic [3:0] code_lp,
    output logic [3:0] code_hl
);

    localparam logic [3:0] ResetCode = 4'd6;
    localparam logic [2:0] FrameBits = 3'd5;

    logic [4:0] shift;
    logic [2:0] bit_count;
    logic       frame_ack;
    logic       frame_toggle;
    logic       load;

    // serial shift register and saturating bit count
    // a toggle from sload that frame_ack has not followed marks the first bit of a new frame
    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            shift <= '0;
            bit_count <= '0;
            frame_ack <= 1'b0;
        end else begin
            shift <= {shift[3:0], sdata};
            frame_ack <= frame_toggle;
            if (frame_ack != frame_toggle)
                bit_count <= 3'd1;
            else if (bit_count != 3'd7)
                bit_count <= bit_count + 3'd1;
        end
    end

    // frame check
    assign load = (frame_ack == frame_toggle) && (bit_count == FrameBits);

    // sload clocks the toggle and the code registers, so sclk must be idle while sload rises
    // an sload with no bits since the last one leaves the toggle pending, so a stale count
    // of five is never loaded again
    always_ff @(posedge sload or negedge rst_n) begin
        if (!rst_n)
            frame_toggle <= 1'b0;
        else if (frame_ack == frame_toggle)
            frame_toggle <= ~frame_toggle;
    end

    always_ff @(posedge sload or negedge rst_n) begin
        if (!rst_n)
            code_lp <= ResetCode;
        else if (load && !shift[4])
            code_lp <= shift[3:0];
    end

    always_ff @(posedge sload or negedge rst_n) begin
        if (!rst_n)
            code_hl <= ResetCode;
        else if (load && shift[4])
            code_hl <= shift[3:0];
    end

    assign trim = range_sel ? code_hl : code_lp;

endmodule
