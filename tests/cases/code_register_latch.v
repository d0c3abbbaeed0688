// holds the code in a latch while load is low, which the synthesis check must refuse
module code_register (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       load,
    input  wire [2:0] data,
    output reg  [2:0] code
);

    always @(*) begin
        if (!rst_n)
            code = 3'b000;
        else if (load && clk)
            code = data;
    end

endmodule
