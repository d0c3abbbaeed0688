`timescale 1ns / 1ps

module code_register_tb;

    reg        clk = 1'b0;
    reg        rst_n = 1'b1;
    reg        load = 1'b0;
    reg  [2:0] data = 3'b000;
    wire [2:0] code;

    code_register dut (
        .clk(clk),
        .rst_n(rst_n),
        .load(load),
        .data(data),
        .code(code)
    );

    string  path;
    string  line;
    string  fields [0:3];
    integer fd;
    integer number;
    integer cycles;
    integer passed;
    integer failed;
    reg     reset;
    reg     [2:0] expected;
    reg     [2:0] held;
    reg     [2:0] loaded;
    reg     [2:0] previous;

    // splits a line into at most four fields; returns the count, or 5 for more
    function automatic integer split(input string text);
        integer i;
        integer start;
        integer count;
        integer stop;
        count = 0;
        start = -1;
        stop = text.len();
        for (i = 0; i < text.len(); i = i + 1)
            if (text[i] == "#" && stop == text.len()) stop = i;
        for (i = 0; i <= stop; i = i + 1) begin
            if (i == stop || text[i] == " " || text[i] == "\t" || text[i] == "\n" || text[i] == "\r") begin
                if (start >= 0) begin
                    if (count < 4) fields[count] = text.substr(start, i - 1);
                    count = count + 1;
                end
                start = -1;
            end else if (start < 0) begin
                start = i;
            end
        end
        split = count > 4 ? 5 : count;
    endfunction

    function automatic bit is_bits(input string text, input integer width);
        integer i;
        is_bits = text.len() == width;
        for (i = 0; i < text.len(); i = i + 1)
            if (text[i] != "0" && text[i] != "1") is_bits = 0;
    endfunction

    function automatic [2:0] to_bits(input string text);
        integer i;
        to_bits = 3'b000;
        for (i = 0; i < text.len(); i = i + 1)
            to_bits = {to_bits[1:0], text[i] == "1"};
    endfunction

    task automatic garbled(input string why);
        $display("%s:%0d: %s", path, number, why);
        $fatal(1, "garbled vector file");
    endtask

    initial begin
        if (!$value$plusargs("vectors=%s", path)) begin
            $display("no vector file given (+vectors=FILE)");
            $fatal(1, "no vector file");
        end
        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("%s: cannot be read", path);
            $fatal(1, "missing vector file");
        end

        number = 0;
        cycles = 0;
        passed = 0;
        failed = 0;
        while ($fgets(line, fd)) begin
            number = number + 1;
            case (split(line))
                0: continue;
                4: ;
                default: garbled("a cycle has four fields: reset load data expected");
            endcase
            if (!is_bits(fields[0], 1)) garbled({"reset is not 0 or 1: ", fields[0]});
            if (!is_bits(fields[1], 1)) garbled({"load is not 0 or 1: ", fields[1]});
            if (!is_bits(fields[2], 3)) garbled({"data is not three bits: ", fields[2]});
            if (!is_bits(fields[3], 3)) garbled({"expected is not three bits: ", fields[3]});
            reset = fields[0] == "1";
            if (cycles == 0 && !reset)
                garbled("the first cycle must reset the register, whose state is unknown before it");

            // inputs at 0, code read at 25 ns, rising edge at 50 ns, code read at 75 ns, falling edge at 90 ns
            rst_n = !reset;
            load = fields[1] == "1";
            data = to_bits(fields[2]);
            expected = to_bits(fields[3]);
            #25 held = code;
            #25 clk = 1'b1;
            #25 loaded = code;
            $display("cycle %0d line %0d before %b after %b expected %b", cycles, number, held, loaded, expected);
            #15 clk = 1'b0;
            #10;

            // an asserted reset clears the code before the edge, and otherwise it holds the last code
            if (loaded !== expected || (reset && held !== 3'b000) || (!reset && held !== previous)) begin
                failed = failed + 1;
                $display("%s:%0d: code %b before the edge and %b after it, expected %b", path, number, held, loaded, expected);
            end else begin
                passed = passed + 1;
            end
            previous = expected;
            cycles = cycles + 1;
        end
        $fclose(fd);

        if (cycles == 0) begin
            $display("%s: no cycles", path);
            $fatal(1, "empty vector file");
        end
        $display("%0d passed, %0d failed", passed, failed);
        if (failed > 0) $fatal(1, "code mismatch");
        $finish;
    end

endmodule
