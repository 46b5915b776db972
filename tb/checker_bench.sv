// Self-checking testbench of prbs7_checker against a behavioural model.

`timescale 1ns / 1ps

module checker_model #(
    parameter int LATENCY = 0
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       hold,
    input  logic       data,
    output logic       locked,
    output logic [7:0] errors
);

    // Nothing fixes where the 32-bit blocks start, so the model takes the
    // RTL's phase. The first block ends 30 bits after lock.
    localparam int BLOCK_PHASE = 2;

    localparam int SYNC_EDGES = 2;

    typedef enum {SEEDING, PREDICTING, LOCKED} mode_t;

    mode_t mode;
    int    release_edges;
    bit    history[$];
    int    seed_bits;
    int    matched;
    int    compared;
    bit    pending;
    int    pending_block;
    int    block;
    int    block_errors;
    int    count;
    bit    line_delay[$];
    bit    hold_delay[$];

    assign locked = mode == LOCKED;
    assign errors = count[7:0];

    // Oldest first, so s(n) = s(n-7) ^ s(n-6)
    function automatic bit expected_bit();
        return history[0] ^ history[1];
    endfunction

    function automatic bit window_is_zero();
        foreach (history[i])
            if (history[i])
                return 0;
        return 1;
    endfunction

    task automatic shift_in(input bit value);
        history.push_back(value);
        if (history.size() > 7)
            void'(history.pop_front());
    endtask

    task automatic step(input bit line);
        bit was_locked;
        bit counted;
        int counted_block;
        bit expected;

        was_locked    = mode == LOCKED;
        counted       = pending;
        counted_block = pending_block;
        pending       = 0;

        case (mode)
            SEEDING: begin
                shift_in(line);
                if (seed_bits < 7)
                    seed_bits++;
                if (seed_bits == 7 && !window_is_zero())
                    mode = PREDICTING;
            end

            // A failed prediction starts the next seed with its own bit
            PREDICTING: begin
                expected = expected_bit();
                shift_in(line);
                if (line != expected) begin
                    mode      = SEEDING;
                    seed_bits = 1;
                    matched   = 0;
                end else if (++matched == 16) begin
                    mode         = LOCKED;
                    matched      = 0;
                    compared     = 0;
                    block        = 0;
                    block_errors = 0;
                end
            end

            LOCKED: begin
                expected = expected_bit();
                shift_in(expected);
                pending       = line != expected;
                pending_block = (compared + BLOCK_PHASE) / 32;
                compared++;
            end
        endcase

        // Count the previous bit's error
        if (counted) begin
            if (count < 255)
                count++;

            if (was_locked) begin
                if (counted_block != block) begin
                    block        = counted_block;
                    block_errors = 0;
                end
                block_errors++;

                if (block_errors == 8) begin
                    mode      = SEEDING;
                    seed_bits = 0;
                    matched   = 0;
                end
            end
        end
    endtask

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode          = SEEDING;
            release_edges = 0;
            history.delete();
            seed_bits     = 0;
            matched       = 0;
            compared      = 0;
            pending       = 0;
            pending_block = 0;
            block         = 0;
            block_errors  = 0;
            count         = 0;
            line_delay.delete();
            hold_delay.delete();
        end else begin
            // The checker's outputs trail this model's by LATENCY clocks.
            // Reset clears them at once, so the delay is on the inputs.
            line_delay.push_back(data);
            hold_delay.push_back(hold);
            if (line_delay.size() > LATENCY + 1) begin
                void'(line_delay.pop_front());
                void'(hold_delay.pop_front());
            end

            if (release_edges < SYNC_EDGES + LATENCY)
                release_edges++;
            else if (!hold_delay[0])
                step(line_delay[0]);
        end
    end

endmodule

module checker_bench;

    localparam int LOCK_LIMIT = 40;
    localparam int SYNC_EDGES = 2;
    localparam int LOCK_WAIT  = 100;
    localparam int LATENCY    = 2;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       hold  = 1'b0;
    logic       data  = 1'b0;
    logic       locked;
    logic [7:0] errors;
    logic       model_locked;
    logic [7:0] model_errors;

    prbs7_checker dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .hold   (hold),
        .data   (data),
        .locked (locked),
        .errors (errors)
    );

    checker_model #(.LATENCY(LATENCY)) model (
        .clk    (clk),
        .rst_n  (rst_n),
        .hold   (hold),
        .data   (data),
        .locked (model_locked),
        .errors (model_errors)
    );

    always #5 clk = ~clk;

    // Case bookkeeping
    // failures counts the cases that fail
    int    failures = 0;
    string case_name;
    string problem;
    string first_mismatch;
    int    mismatches;
    int    case_bits;

    // Line source
    logic [6:0]  source;
    int unsigned noise = 32'h1d2c3b4a;

    // Stimulus changes on the falling edge, where the outputs of the last
    // rising edge are compared with the model.
    task automatic send(input bit value);
        @(negedge clk);
        case_bits++;
        if (locked !== model_locked || errors !== model_errors) begin
            if (mismatches == 0)
                first_mismatch = $sformatf("at bit %0d locked %b errors %0d, model %b %0d",
                                           case_bits, locked, errors, model_locked, model_errors);
            mismatches++;
        end
        data = value;
    endtask

    task automatic send_prbs(input bit flip = 0);
        bit value;
        value  = source[6] ^ source[5];
        source = {source[5:0], value};
        send(value ^ flip);
    endtask

    task automatic skip_prbs();
        source = {source[5:0], source[6] ^ source[5]};
    endtask

    task automatic send_random();
        noise ^= noise << 13;
        noise ^= noise >> 17;
        noise ^= noise << 5;
        send(noise[0]);
    endtask

    task automatic check(input bit condition, input string what);
        if (!condition && problem == "")
            problem = what;
    endtask

    // The line keeps running through reset
    task automatic reset_checker();
        rst_n = 1'b0;
        repeat (3)
            send_prbs();
        rst_n = 1'b1;
    endtask

    task automatic start_case(input string name, input logic [6:0] seed);
        case_name  = name;
        problem    = "";
        mismatches = 0;
        case_bits  = 0;
        source     = seed;
        hold       = 1'b0;
        reset_checker();
    endtask

    task automatic end_case();
        if (problem == "" && mismatches == 0) begin
            $display("case %s: passed", case_name);
        end else begin
            failures++;
            if (problem == "")
                $display("case %s: failed, %0d clocks differ from the model, first %s",
                         case_name, mismatches, first_mismatch);
            else if (mismatches == 0)
                $display("case %s: failed, %s", case_name, problem);
            else
                $display("case %s: failed, %s, %0d clocks differ from the model, first %s",
                         case_name, problem, mismatches, first_mismatch);
        end
    endtask

    // Bits sent until lock is seen, or -1. The bit sent LATENCY bits before
    // the last one is the first that the locked checker compares.
    task automatic lock_on_prbs(output int bits);
        bits = -1;
        for (int sent = 1; sent <= LOCK_WAIT; sent++) begin
            send_prbs();
            if (locked === 1'b1) begin
                bits = sent;
                break;
            end
        end
    endtask

    function automatic bit spread_error(input int position);
        case (position)
            30, 35, 40, 45, 50, 55, 60, 62: return 1;
            default: return 0;
        endcase
    endfunction

    int         bits;
    logic [7:0] previous;
    bit         dropped;

    initial begin
        // Clean line
        start_case("clean_lock", 7'h5a);
        lock_on_prbs(bits);
        check(bits >= 0 && bits - SYNC_EDGES - LATENCY <= LOCK_LIMIT,
              $sformatf("no lock within %0d bits", LOCK_LIMIT));
        repeat (200) begin
            send_prbs();
            check(locked === 1'b1 && errors === 8'd0, "lock lost or errors counted");
        end
        end_case();

        // Single errors, each counted LATENCY + 1 bits after it arrives
        start_case("single_errors", 7'h13);
        lock_on_prbs(bits);
        check(bits >= 0, "no lock");
        for (int error = 0; error < 20; error++) begin
            repeat (40)
                send_prbs();
            previous = errors;
            send_prbs(1);
            repeat (LATENCY + 1) begin
                send_prbs();
                check(errors === previous, "error counted early");
            end
            send_prbs();
            check(errors === previous + 8'd1,
                  $sformatf("error not counted once, %0d bits later", LATENCY + 1));
            check(locked === 1'b1, "lock lost on a single error");
        end
        repeat (40)
            send_prbs();
        check(errors === 8'd20, $sformatf("errors read %0d after 20", errors));
        end_case();

        // Burst inside one block
        start_case("error_burst", 7'h2c);
        lock_on_prbs(bits);
        check(bits >= 0, "no lock");
        repeat (40)
            send_prbs();
        repeat (8)
            send_prbs(1);
        dropped = 0;
        for (int wait_bits = 0; wait_bits < 4 + LATENCY && !dropped; wait_bits++) begin
            send_prbs();
            dropped = locked === 1'b0;
        end
        check(dropped, "lock kept after 8 errors in a block");
        check(errors === 8'd8, $sformatf("errors read %0d after the burst", errors));
        lock_on_prbs(bits);
        check(bits >= 0 && bits <= LOCK_LIMIT, "no lock again after the burst");
        repeat (100) begin
            send_prbs();
            check(locked === 1'b1 && errors === 8'd8, "count changed after lock again");
        end
        end_case();

        // One bit dropped from the line
        start_case("one_bit_slip", 7'h61);
        lock_on_prbs(bits);
        check(bits >= 0, "no lock");
        repeat (40)
            send_prbs();
        skip_prbs();
        dropped = 0;
        for (int wait_bits = 0; wait_bits < 64 && !dropped; wait_bits++) begin
            send_prbs();
            dropped = locked === 1'b0;
        end
        check(dropped, "lock kept after a slip");
        lock_on_prbs(bits);
        check(bits >= 0 && bits <= LOCK_LIMIT, "no lock again after the slip");
        previous = errors;
        repeat (100) begin
            send_prbs();
            check(locked === 1'b1 && errors === previous, "errors counted after lock again");
        end
        end_case();

        // Dead lines
        start_case("dead_lines", 7'h7f);
        repeat (300) begin
            send(1'b0);
            check(locked === 1'b0 && errors === 8'd0, "locked on a constant 0");
        end
        reset_checker();
        repeat (300) begin
            send(1'b1);
            check(locked === 1'b0 && errors === 8'd0, "locked on a constant 1");
        end
        end_case();

        // Saturation, two errors a block to keep lock
        start_case("counter_saturation", 7'h44);
        lock_on_prbs(bits);
        check(bits >= 0, "no lock");
        for (int error = 0; error < 300; error++) begin
            repeat (15)
                send_prbs();
            send_prbs(1);
            check(locked === 1'b1, "lock lost at two errors a block");
        end
        repeat (4 + LATENCY)
            send_prbs();
        check(errors === 8'd255, $sformatf("errors read %0d after 300", errors));
        end_case();

        // Reset between clock edges in a locked run
        start_case("reset_mid_run", 7'h3b);
        lock_on_prbs(bits);
        check(bits >= 0, "no lock");
        for (int error = 0; error < 5; error++) begin
            repeat (20)
                send_prbs();
            send_prbs(1);
        end
        repeat (4 + LATENCY)
            send_prbs();
        check(locked === 1'b1 && errors === 8'd5, "no lock or count before the reset");
        @(posedge clk);
        #2 rst_n = 1'b0;
        #1 check(locked === 1'b0 && errors === 8'd0, "reset did not clear lock and count");
        repeat (3)
            send_prbs();
        rst_n = 1'b1;
        lock_on_prbs(bits);
        check(bits >= 0 && bits - SYNC_EDGES - LATENCY <= LOCK_LIMIT,
              "no lock again after the reset");
        repeat (100) begin
            send_prbs();
            check(locked === 1'b1 && errors === 8'd0, "lock lost or errors counted after the reset");
        end
        end_case();

        // Hold, then the pattern ends
        start_case("hold", 7'h55);
        lock_on_prbs(bits);
        check(bits >= 0, "no lock");
        repeat (30)
            send_prbs();
        hold = 1'b1;
        repeat (5) begin
            send_prbs();
            check(locked === 1'b1 && errors === 8'd0, "hold did not keep lock and count");
        end
        repeat (100) begin
            send(1'b0);
            check(locked === 1'b1 && errors === 8'd0, "hold did not keep lock and count");
        end
        repeat (100) begin
            send_random();
            check(locked === 1'b1 && errors === 8'd0, "hold did not keep lock and count");
        end
        hold = 1'b0;
        repeat (64)
            send_random();
        end_case();

        // Eight errors over 33 bits, at most 7 in any 32, must keep lock. The
        // last one opens a block (position 62 after lock).
        start_case("spread_errors", 7'h0f);
        lock_on_prbs(bits);
        check(bits >= 0, "no lock");
        for (int position = 1; position <= 160; position++) begin
            send_prbs(spread_error(position + LATENCY));
            check(locked === 1'b1, "lock lost with at most 7 errors in any 32 bits");
        end
        check(errors === 8'd8, $sformatf("errors read %0d after 8", errors));
        end_case();

        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
