// PRBS7 error checker for the receiver test mode.
//
// The checker seeds a copy of the x^7 + x^6 + 1 generator from seven received
// bits and locks after 16 predictions in a row have matched, after which the
// copy runs free and every line error is counted once in a saturating 8-bit
// counter. Eight or more errors in one 32-bit block mean a slip rather than
// line errors, so lock is dropped and the checker seeds again without clearing
// the count. Each bit is registered as it enters, compared on the next clock
// and decided on the one after, which puts the outputs two clocks behind a
// checker that decides each bit as it arrives.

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

    // Input flops
    // take comes out of reset clear, so the first bit that the checker takes
    // is one received after the release. hold must come from the clk domain.
    logic data_in;
    logic take;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            data_in <= 1'b0;
            take    <= 1'b0;
        end else begin
            data_in <= data;
            take    <= !hold;
        end
    end

    logic [5:0] lfsr;
    logic       next_bit;
    logic       nonzero;
    logic       taken;
    logic       held;
    logic       hit;
    logic       miss;
    logic       lfsr_error;

    logic       seeded;
    logic       predicting;
    logic [5:0] fill;
    logic       error_pending;
    logic [4:0] position;
    logic       block_end;
    logic [2:0] block_errors;
    logic       block_seven;
    logic       slip;

    logic       count;
    logic       errors_full;
    logic       error_next;
    logic       full_next;

    // Compare stage
    // lfsr holds the last six bits taken, bit 0 the newest, next_bit
    // predicts the bit in data_in, and nonzero is set when the last seven bits
    // taken are not all zero. Bit 0 takes each bit as received. A locked
    // bit's error is known a clock later, when the bit is decided, and is
    // removed then, in bit 0 or on the way to bit 1, so the copy runs free of
    // the line.
    assign lfsr_error = locked && miss;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            lfsr     <= 6'd0;
            next_bit <= 1'b0;
            nonzero  <= 1'b0;
            taken    <= 1'b0;
            hit      <= 1'b0;
            miss     <= 1'b0;
        end else begin
            taken <= take;
            hit   <= take && data_in == next_bit;
            miss  <= take && data_in != next_bit;

            if (take) begin
                lfsr     <= {lfsr[4:1], lfsr[0] ^ lfsr_error, data_in};
                next_bit <= lfsr[5] ^ lfsr[4];
                nonzero  <= lfsr != 6'd0 || data_in;
            end else begin
                lfsr[0]  <= lfsr[0] ^ lfsr_error;
            end
        end
    end

    // held is taken inverted, kept in a flop of its own so that the two
    // share the load of the decision stage. It has no reset and follows take
    // through reset, where take is held clear.
    always_ff @(posedge clk)
        held <= !take;

    // Seeding and prediction before lock
    // seeded is set while a seed is in use, predicting or locked. fill[n] is
    // set once n + 1 bits of the seed are in. While locked it drains to zero,
    // long before the eight errors of a slip.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            fill       <= 6'd0;
            seeded     <= 1'b0;
            predicting <= 1'b0;
        end else if (taken) begin
            if (predicting && miss)
                fill <= 6'd1;
            else
                fill <= {fill[4:0], !locked};

            if (!seeded) begin
                seeded     <= fill[5] && nonzero;
                predicting <= fill[5] && nonzero;
            end else if (predicting) begin
                seeded     <= hit;
                predicting <= hit && !block_end;
            end else begin
                seeded     <= !slip;
            end
        end
    end

    // Lock and blocks
    // position counts the decisions since the seed was complete. Its first
    // block end falls on the 16th prediction, so lock is taken there and the
    // 32-bit blocks follow from it. block_seven is set when the block holds
    // seven errors and the next decision is not its last bit.
    assign slip = error_pending && block_seven;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            locked        <= 1'b0;
            error_pending <= 1'b0;
            position      <= 5'd0;
            block_end     <= 1'b0;
            block_errors  <= 3'd0;
            block_seven   <= 1'b0;
        end else if (!held) begin
            error_pending <= locked && miss;

            if (predicting)
                locked <= hit && block_end;
            else if (locked)
                locked <= !slip;

            position  <= seeded ? position + 5'd1 : 5'd0;
            block_end <= position == 5'd14;

            // An error on the last bit of a block opens the next block, so it
            // is not also the eighth of the old one.
            if (block_end)
                block_errors <= {2'b00, error_pending};
            else if (error_pending)
                block_errors <= block_errors + 3'd1;

            block_seven <= !block_end && position != 5'd14
                           && block_errors == (error_pending ? 3'd6 : 3'd7);
        end
    end

    // Counter
    // count is set on a clock where the counter takes the pending error. It
    // is worked out a clock ahead from the next values of error_pending and
    // errors_full, so the counter needs no other gate and stops at 255.
    assign error_next = held ? error_pending : locked && miss;
    assign full_next  = errors_full || count && errors[7:1] == 7'h7f;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            count       <= 1'b0;
            errors      <= 8'd0;
            errors_full <= 1'b0;
        end else begin
            count       <= take && error_next && !full_next;
            errors_full <= full_next;

            if (count)
                errors <= errors + 8'd1;
        end
    end

endmodule
