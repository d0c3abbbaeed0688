// gain code register of the filpair gain cell
//
// The reset code is 000, the lowest gain, so that a following stage sees the
// smallest signal until a code is loaded. The code bits are in the cell's
// order: a 1 turns that bit's shunt switches off and raises the gain.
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
