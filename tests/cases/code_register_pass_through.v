// shows data on the code while load is high, ahead of the edge, which the check must refuse
module code_register (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       load,
    input  wire [2:0] data,
    output wire [2:0] code
);

    reg [2:0] stored;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            stored <= 3'b000;
        else if (load)
            stored <= data;
    end

    assign code = rst_n && load ? data : stored;

endmodule
