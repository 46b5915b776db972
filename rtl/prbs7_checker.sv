// PRBS7 error checker for the receiver test mode.
//
// The checker seeds a copy of the x^7 + x^6 + 1 generator from seven received
// bits, predicts each following bit, and locks after 16 predictions in a row
// have matched. Once locked the generator runs from its own output, so every
// line error is counted exactly once in a saturating 8-bit counter. Eight or
// more errors in one 32-bit block mean a slip rather than line errors, so lock
// is dropped and the checker seeds again without clearing the count.

module prbs7_checker (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       hold,
    input  logic       data,
    output logic       locked,
    output logic [7:0] errors
);

    // Reset synchroniser
    logic [1:0] reset_stage;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_stage <= 2'b00;
        else
            reset_stage <= {reset_stage[0], 1'b1};
    end

    assign reset_n = reset_stage[1];

    // Bit 0 holds the newest bit and bit 6 the oldest, so the next bit of the
    // sequence is lfsr[6] ^ lfsr[5].
    logic [6:0] lfsr;
    logic [2:0] fill;
    logic [3:0] match_count;
    logic       error_pending;
    logic [4:0] block_bits;
    logic [2:0] block_errors;

    logic prediction;
    logic seeded;
    logic mismatch;
    logic slip;

    assign prediction = lfsr[6] ^ lfsr[5];
    assign seeded     = (fill == 3'd7) && (lfsr != 7'd0);
    assign mismatch   = data ^ prediction;
    // An error on the last bit of a block opens the next block, so it must
    // not also count as the eighth of the old one.
    assign slip       = error_pending && (block_errors == 3'd7)
                        && (block_bits != 5'd31);

    // The compare result is registered in error_pending and counted one cycle
    // later, to keep the counter carry out of the compare path at 400 MHz.
    // Note that hold is used as a clock enable without a synchroniser, so it
    // must be driven from the clk domain.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            lfsr          <= 7'd0;
            fill          <= 3'd0;
            match_count   <= 4'd0;
            locked        <= 1'b0;
            error_pending <= 1'b0;
            block_bits    <= 5'd0;
            block_errors  <= 3'd0;
            errors        <= 8'd0;
        end else if (!hold) begin
            error_pending <= locked && mismatch;

            if (error_pending && errors != 8'hff)
                errors <= errors + 8'd1;

            if (locked) begin
                lfsr       <= {lfsr[5:0], prediction};
                block_bits <= block_bits + 5'd1;

                // An error that lands on the block boundary opens the next
                // block rather than being dropped.
                if (block_bits == 5'd31)
                    block_errors <= {2'b00, error_pending};
                else if (error_pending)
                    block_errors <= block_errors + 3'd1;

                // Slip
                if (slip) begin
                    locked       <= 1'b0;
                    fill         <= 3'd0;
                    match_count  <= 4'd0;
                    block_bits   <= 5'd0;
                    block_errors <= 3'd0;
                end
            end else begin
                lfsr <= {lfsr[5:0], data};

                // Seeding
                if (!seeded) begin
                    if (fill != 3'd7)
                        fill <= fill + 3'd1;

                // Prediction before lock
                end else if (mismatch) begin
                    fill        <= 3'd1;
                    match_count <= 4'd0;
                end else if (match_count == 4'd15) begin
                    locked      <= 1'b1;
                    match_count <= 4'd0;
                end else begin
                    match_count <= match_count + 4'd1;
                end
            end
        end
    end

endmodule
