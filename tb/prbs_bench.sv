// PRBS7 source, checker and run monitor, loaded into ngspice by d_cosim.
// d_cosim binds ports by position (inputs first, then outputs, vectors MSB
// first), so the deck must follow the order of the port list below.

`timescale 1ps / 1ps

module prbs_bench #(
    parameter int         LEAD         = 48,
    parameter int         COUNT        = 254,
    parameter int         LOCK_LIMIT   = 40,
    parameter int         LATENCY      = 1,
    parameter int         CHECK_DELAY  = 3,
    parameter int         RESET_CYCLES = 4,
    parameter logic [6:0] SEED         = 7'h7f
) (
    input  logic       tx_clk,
    input  logic       rx_clk,
    input  logic       rx_data,
    output logic       tx_bit,
    output logic       lock,
    output logic       done,
    output logic       locked_ok,
    output logic [7:0] errors,
    output logic [7:0] lead_errors,
    output logic [8:0] transitions
);

    // Source
    logic [6:0] tx_state = SEED;

    initial tx_bit = 1'b0;

    always @(posedge tx_clk) begin
        tx_bit   <= tx_state[6] ^ tx_state[5];
        tx_state <= {tx_state[5:0], tx_state[6] ^ tx_state[5]};
    end

    // Checker
    logic rst_n = 1'b0;
    logic hold  = 1'b0;

    prbs7_checker receiver_checker (
        .clk    (rx_clk),
        .rst_n  (rst_n),
        .hold   (hold),
        .data   (rx_data),
        .locked (lock),
        .errors (errors)
    );

    // Monitor
    // The received stream starts at the first rx_clk edge after reset is
    // released. Global edge n carries source bit n - LATENCY. The checker's
    // outputs follow the bit on rx_data at edge n from edge n + CHECK_DELAY.
    int         cycle = 0;
    int         stream_bit;
    logic [6:0] model_state = SEED;
    logic       expected;
    logic       previous_data = 1'b0;
    logic       first_lock_seen = 1'b0;
    logic       first_lock_late = 1'b0;
    logic       lock_dropped = 1'b0;

    assign stream_bit = cycle - RESET_CYCLES;
    assign expected   = model_state[6] ^ model_state[5];
    assign done       = hold;
    assign locked_ok  = hold && first_lock_seen && !first_lock_late
                        && !lock_dropped && lock;

    initial begin
        lead_errors = 8'd0;
        transitions = 9'd0;
    end

    always @(posedge rx_clk) begin
        if (!hold) begin
            cycle         <= cycle + 1;
            previous_data <= rx_data;

            if (cycle == RESET_CYCLES - 1)
                rst_n <= 1'b1;

            if (cycle >= LATENCY)
                model_state <= {model_state[5:0], expected};

            // A lock flag seen now was set by bit stream_bit - CHECK_DELAY
            if (stream_bit >= CHECK_DELAY && lock && !first_lock_seen) begin
                first_lock_seen <= 1'b1;
                first_lock_late <= stream_bit - CHECK_DELAY > LOCK_LIMIT;
            end

            // Lead-in
            if (stream_bit >= 0 && stream_bit < LEAD && cycle >= LATENCY
                    && rx_data != expected && lead_errors != 8'hff)
                lead_errors <= lead_errors + 8'd1;

            // Counted window
            if (stream_bit >= LEAD && stream_bit < LEAD + COUNT
                    && rx_data != previous_data)
                transitions <= transitions + 9'd1;

            // The flag seen now is the lock state under which the checker
            // compared bit stream_bit - CHECK_DELAY + 1
            if (stream_bit >= LEAD + CHECK_DELAY - 1 && !lock)
                lock_dropped <= 1'b1;

            // hold enters the checker through the same input flop as rx_data,
            // so hold raised on edge LEAD + COUNT stops it after the last
            // counted bit, and that bit's error still reaches the counter.
            if (stream_bit == LEAD + COUNT)
                hold <= 1'b1;
        end
    end

endmodule
