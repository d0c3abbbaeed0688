module code_register (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       load,
    input  wire [2:0] data,
    output reg  [2:0] code
);

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            code <= 3'b000;
        else if (load)
            code <= data;
    end

endmodule
