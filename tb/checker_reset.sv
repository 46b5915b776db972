// Reset test of prbs7_checker, counting outputs still unknown after a reset from unknown inputs.

`timescale 1ns / 1ps

module checker_reset;

    localparam int SAMPLES = 100;

    logic       clk   = 1'b0;
    logic       rst_n = 1'bx;
    logic       hold  = 1'bx;
    logic       data  = 1'bx;
    logic       locked;
    logic [7:0] errors;
    logic [6:0] source = 7'h5a;
    logic [8:0] outputs;
    int         unknowns = 0;

    prbs7_checker dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .hold   (hold),
        .data   (data),
        .locked (locked),
        .errors (errors)
    );

    always #5 clk = ~clk;

    assign outputs = {locked, errors};

    initial begin
        // Unknown inputs and reset
        repeat (4)
            @(negedge clk);
        rst_n = 1'b0;
        repeat (4)
            @(negedge clk);
        rst_n = 1'b1;

        // Known inputs while the synchroniser still holds the core
        @(negedge clk);
        hold = 1'b0;

        for (int sample = 0; sample < SAMPLES; sample++) begin
            data   = source[6] ^ source[5];
            source = {source[5:0], data};
            @(negedge clk);
            for (int bit_index = 0; bit_index < 9; bit_index++)
                if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                    unknowns++;
        end

        $display("unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
