// clears the code only at a clock edge, which the check must refuse because the reset is asynchronous
module code_register (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       load,
    input  wire [2:0] data,
    output reg  [2:0] code
);

    always @(posedge clk) begin
        if (!rst_n)
            code <= 3'b000;
        else if (load)
            code <= data;
    end

endmodule
