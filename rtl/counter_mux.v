// A 4-bit counter with asynchronous active-low reset, multiplexed with a shifted copy of an input word.
module counter_mux (
    input  wire       clk,
    input  wire       reset_n,
    input  wire       select,
    input  wire [3:0] word,
    output wire [3:0] out
);

    reg [3:0] count;

    always @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            count <= 4'd0;
        else
            count <= count + 4'd1;
    end

    assign out = select ? {word[2:0], 1'b0} : count;

endmodule
