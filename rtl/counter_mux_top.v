// The counter and multiplexer with the row cells that synthesis does not choose by itself.
module counter_mux_top (
    input  wire       clk,
    input  wire       reset_n,
    input  wire       select,
    input  wire [3:0] word,
    output wire [3:0] out,
    output wire       tie_high,
    output wire       tie_low
);

    wire [3:0] core_out;

    counter_mux core (
        .clk(clk),
        .reset_n(reset_n),
        .select(select),
        .word(word),
        .out(core_out)
    );

    // OUTPUT DRIVERS
    (* keep *) wolt_buf_2 drive_0 (.A(core_out[0]), .X(out[0]));
    (* keep *) wolt_buf_2 drive_1 (.A(core_out[1]), .X(out[1]));
    (* keep *) wolt_buf_2 drive_2 (.A(core_out[2]), .X(out[2]));
    (* keep *) wolt_buf_2 drive_3 (.A(core_out[3]), .X(out[3]));

    // CONSTANT OUTPUTS
    (* keep *) wolt_tiehi tie_1 (.L_HI(tie_high));
    (* keep *) wolt_tielo tie_0 (.L_LO(tie_low));

endmodule
