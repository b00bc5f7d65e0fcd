// Allocation reset testbench

`timescale 1ns / 1ps

module allocation_reset_tb;

    localparam real PERIOD = 125.0;
    localparam int  CLOCKS = 12;
    localparam int  PROBE  = 7;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        freeze;
    logic        chop_en;
    logic        dwa_en;
    logic [2:0]  ptr_set;
    logic [14:0] therm;
    logic [7:0]  p;
    logic [7:0]  n;
    logic [7:0]  z;
    logic [3:0]  bin;
    logic [3:0]  code;
    logic [2:0]  ptr;
    logic        chop;
    int          unknowns = 0;
    int          mismatches = 0;
    int          checks = 0;
    int          seen [0:CLOCKS];
    int          seen_chop [0:CLOCKS];
    int          seen_minus [0:CLOCKS];

    allocation dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    task automatic check(input string when);
        checks++;
        // Reduce to one bit because an X or Z anywhere makes the XOR unknown
        if ((^{p, n, z, bin, code, ptr, chop}) === 1'bx) begin
            unknowns++;
            $display("UNKNOWN at %0t ns (%s): p=%b n=%b z=%b bin=%b code=%b ptr=%b chop=%b",
                     $time, when, p, n, z, bin, code, ptr, chop);
        end
    endtask

    task automatic expect_ptr(input int expected, input string when);
        checks++;
        if (ptr !== 3'(expected)) begin
            mismatches++;
            $display("MISMATCH at %0t ns (%s): ptr=%b, expected %0d", $time, when, ptr, expected);
        end
    endtask

    task automatic expect_chop(input int expected, input string when);
        checks++;
        if (chop !== 1'(expected)) begin
            mismatches++;
            $display("MISMATCH at %0t ns (%s): chop=%b, expected %0d", $time, when, chop, expected);
        end
    endtask

    // Pointer of clock n after release, clock 1 being the first rise after rst_n rises
    function automatic int release_ptr(input int clock, input bit frozen, input int position);
        if (clock <= 2)
            return 0;
        if (frozen)
            return position;
        return (clock - 2) % 8;
    endfunction

    // Element counts of each sign
    function automatic int plus_count(input int value);
        return value > 8 ? value - 8 : 0;
    endfunction

    function automatic int minus_count(input int value);
        return value < 8 ? 8 - value : 0;
    endfunction

    function automatic logic [14:0] therm_of(input int value);
        return 15'((1 << value) - 1);
    endfunction

    // Elements from start upwards, modulo 8
    function automatic logic [7:0] run_of(input int start, input int count);
        logic [7:0] word = 8'd0;
        for (int step = 0; step < count; step++)
            word[(start + step) % 8] = 1'b1;
        return word;
    endfunction

    // Element of a one-hot word, -1 for none and -2 for more than one
    function automatic int one_hot(input logic [7:0] word);
        int found = -1;
        for (int e = 0; e < 8; e++)
            if (word[e] === 1'b1)
                found = (found == -1) ? e : -2;
        return found;
    endfunction

    // Codes driven in the clocks of a release with dwa_en held through reset, from clock 0
    int release_codes [0:CLOCKS] = '{8, 5, 13, 2, 10, 0, 15, 6, 9, 1, 12, 3, 14};

    // Plus or minus pointer of a recorded clock after such a release, rebuilt from the codes
    // shift is 1 when the rise at the release counts as clock 1. Both pointers read 0 in
    // clocks 1 and 2, and each rise then adds the element count of the code of the clock
    // that it ends.
    function automatic int weighted_ptr(input int clock, input int shift, input bit minus_side);
        int position = 0;
        for (int rise = 3; rise <= clock + shift; rise++)
            position += minus_side ? minus_count(release_codes[rise - 1 - shift])
                                   : plus_count(release_codes[rise - 1 - shift]);
        return position % 8;
    endfunction

    // Expected pointer of a recorded clock after a release in any mode
    function automatic int expected_ptr(input int clock, input int shift, input bit frozen,
                                        input int position, input bit weighted, input bit minus_side);
        if (weighted)
            return weighted_ptr(clock, shift, minus_side);
        return release_ptr(clock + shift, frozen, position);
    endfunction

    task automatic expect_value(input string name, input int seen, input int expected,
                                input string when);
        checks++;
        if (seen != expected) begin
            mismatches++;
            $display("MISMATCH at %0t ns (%s): %s = %0d, expected %0d", $time, when, name, seen,
                     expected);
        end
    endtask

    // Read the minus pointer through the n word of a probe code, then set the clock's code
    // In data-weighted rotation code 7 sets exactly the element at the minus pointer to -1.
    task automatic probe_minus(input int value, input int clock);
        therm = therm_of(PROBE);
        #10 seen_minus[clock] = one_hot(n);
        therm = therm_of(value);
    endtask

    // chop of clock n after release with chop_en settled through reset
    function automatic int release_chop(input int clock, input bit enabled);
        if (clock <= 2 || !enabled)
            return 0;
        return (clock - 2) % 2;
    endfunction

    // Hold reset over three rises, release it at an offset to a rise, record after each rise
    // A negative offset releases before the rise, zero releases on it. ptr and chop are
    // recorded 30 ns after every rise. With dwa_en held, each clock gets its code from
    // release_codes 3 ns after the rise and the minus pointer is probed before that.
    task automatic release_at(input real offset, input bit frozen, input int position,
                              input bit enabled, input bit weighted);
        #17 rst_n = 1'b0;
        #1 expect_ptr(0, "reset asserted");
        expect_chop(0, "reset asserted");
        freeze  = frozen;
        chop_en = enabled;
        dwa_en  = weighted;
        ptr_set = 3'(position);
        if (weighted)
            therm = therm_of(release_codes[0]);
        repeat (3) @(posedge clk);
        #(PERIOD + offset) rst_n = 1'b1;
        seen_minus[0] = -1;
        if (offset < 0.0) begin
            seen[0] = -1;
            seen_chop[0] = -1;
        end else begin
            if (weighted) begin
                #10 probe_minus(release_codes[0], 0);
                #10 seen[0] = ptr;
            end else begin
                #30 seen[0] = ptr;
            end
            seen_chop[0] = chop;
        end
        for (int clock = 1; clock <= CLOCKS; clock++) begin
            @(posedge clk);
            if (weighted) begin
                #3 probe_minus(release_codes[clock], clock);
                #17 seen[clock] = ptr;
            end else begin
                #30 seen[clock] = ptr;
                seen_minus[clock] = -1;
            end
            seen_chop[clock] = chop;
            check("after release");
        end
    endtask

    // Compare the record with the release sequence
    // Released exactly on a rise, that rise may count as clock 1 or not. The minus
    // pointer is compared only with dwa_en held.
    function automatic bit release_matches(input int shift, input bit frozen, input int position,
                                           input bit enabled, input bit weighted);
        for (int clock = 1 - shift; clock <= CLOCKS; clock++) begin
            if (seen[clock] != expected_ptr(clock, shift, frozen, position, weighted, 1'b0)
                || seen_chop[clock] != release_chop(clock + shift, enabled))
                return 1'b0;
            if (weighted && seen_minus[clock] != expected_ptr(clock, shift, frozen, position,
                                                              weighted, 1'b1))
                return 1'b0;
        end
        return 1'b1;
    endfunction

    task automatic check_release(input real offset, input bit frozen, input int position,
                                 input bit enabled, input bit weighted);
        bit after_rise = release_matches(0, frozen, position, enabled, weighted);
        bit on_rise = (offset == 0.0) && release_matches(1, frozen, position, enabled, weighted);
        string mode = "normal";
        string ptr_text = "";
        string minus_text = "";
        string chop_text = "";
        if (frozen)
            mode = $sformatf("frozen at %0d", position);
        if (weighted)
            mode = "data-weighted";
        if (enabled)
            mode = {mode, ", chopping"};
        if ((seen[0] != -1 && seen[0] != 0) || (seen_chop[0] != -1 && seen_chop[0] != 0)
            || (seen_minus[0] != -1 && seen_minus[0] != 0))
            after_rise = 1'b0;
        for (int clock = 1; clock <= CLOCKS; clock++) begin
            ptr_text   = {ptr_text, $sformatf(" %0d", seen[clock])};
            minus_text = {minus_text, $sformatf(" %0d", seen_minus[clock])};
            chop_text  = {chop_text, $sformatf("%0d", seen_chop[clock])};
        end
        if (weighted)
            ptr_text = {ptr_text, ", minus", minus_text};
        checks++;
        if (after_rise || on_rise) begin
            $display("release at %0.3f ns to the rise, %s: ptr%s, chop %s", offset, mode, ptr_text,
                     chop_text);
        end else begin
            mismatches++;
            $display("MISMATCH release at %0.3f ns, %s: ptr %0d |%s, chop %0d | %s", offset, mode,
                     seen[0], ptr_text, seen_chop[0], chop_text);
        end
    endtask

    real offsets [9] = '{-60.0, -20.0, -1.0, -0.001, 0.0, 0.001, 1.0, 20.0, 60.0};
    int  frozen_ptr [4] = '{0, 1, 6, 6};

    // Pointer at which each mode change starts, the code of its first data-weighted
    // clock and the code of the clock after that
    int  entry_ptr [8]   = '{3, 0, 6, 1, 7, 4, 2, 5};
    int  entry_code [8]  = '{11, 3, 15, 0, 9, 6, 13, 1};
    int  second_code [8] = '{2, 12, 7, 14, 5, 10, 4, 8};

    initial begin
        // Assert reset with tester inputs still unknown
        rst_n   = 1'b0;
        freeze  = 1'bx;
        chop_en = 1'bx;
        dwa_en  = 1'bx;
        ptr_set = 3'bxxx;
        therm   = 15'h00ff;
        #1 check("reset asserted");
        if (ptr !== 3'd0 || chop !== 1'b0) begin
            unknowns++;
            $display("UNKNOWN ptr %b or chop %b in reset", ptr, chop);
        end

        // Clock through reset
        repeat (3) begin
            @(posedge clk) #5 check("clock in reset");
        end

        // Drive tester inputs only at release
        @(negedge clk) begin
            freeze  = 1'b0;
            chop_en = 1'b1;
            dwa_en  = 1'b0;
            ptr_set = 3'd0;
            rst_n   = 1'b1;
        end
        #1 check("reset released");

        // Run rotation over every code
        for (int clock = 1; clock <= 16; clock++) begin
            @(posedge clk) #3 therm = 15'((1 << (clock - 1)) - 1);
            #60 check("rotating");
            expect_ptr(release_ptr(clock, 1'b0, 0), "rotating");
            expect_chop(release_chop(clock, 1'b1), "rotating");
        end

        // Freeze and load a position, two clocks after the rise that samples it
        @(negedge clk) begin
            freeze  = 1'b1;
            ptr_set = 3'd6;
        end
        foreach (frozen_ptr[clock]) begin
            @(posedge clk) #3 therm = 15'h0155;
            #60 check("frozen");
            expect_ptr(frozen_ptr[clock], "freeze");
        end

        // Release reset at offsets to the rise, chopping in normal mode and with dwa_en held,
        // not chopping frozen
        foreach (offsets[i]) begin
            release_at(offsets[i], 1'b0, 0, 1'b1, 1'b0);
            check_release(offsets[i], 1'b0, 0, 1'b1, 1'b0);
        end
        foreach (offsets[i]) begin
            release_at(offsets[i], 1'b0, 0, 1'b1, 1'b1);
            check_release(offsets[i], 1'b0, 0, 1'b1, 1'b1);
        end
        foreach (offsets[i]) begin
            release_at(offsets[i], 1'b1, 5, 1'b0, 1'b0);
            check_release(offsets[i], 1'b1, 5, 1'b0, 1'b0);
        end

        // Leave freeze and start chopping after a release frozen
        @(negedge clk) begin
            freeze  = 1'b0;
            chop_en = 1'b1;
        end
        for (int clock = 1; clock <= 4; clock++) begin
            @(posedge clk) #30 expect_ptr(clock < 3 ? 5 : clock + 3, "freeze left");
            expect_chop(clock < 3 ? 0 : (clock - 2) % 2, "chop_en raised");
        end

        // Stop chopping
        @(negedge clk) chop_en = 1'b0;
        for (int clock = 1; clock <= 3; clock++) begin
            @(posedge clk) #30 expect_chop(clock == 1 ? 1 : 0, "chop_en dropped");
        end

        // Enter and leave data-weighted rotation at every pointer value
        // dwa_en is sampled at the rise after it changes (rise s). Clock s + 1 maps in the
        // new mode, and the pointers move in the new mode from rise s + 2 on.
        foreach (entry_ptr[round]) begin
            int plus_ptr;
            int minus_ptr;
            int first;
            string when;
            first = entry_ptr[round];
            when  = $sformatf("dwa_en raised at pointer %0d", first);

            // Rotate until ptr reads two below the entry pointer
            for (int clock = 0; clock < 8 && ptr != 3'(first - 2); clock++)
                @(posedge clk) #30;
            expect_ptr((first + 6) % 8, when);
            @(negedge clk) dwa_en = 1'b1;

            // Rise s is still a barrel shift
            @(posedge clk) #3 therm = therm_of(8);
            #27 expect_ptr((first + 7) % 8, when);

            // Clock s + 1 maps by data-weighted rotation from both pointers at the entry pointer
            @(posedge clk) #3 probe_minus(entry_code[round], 0);
            #17 expect_ptr(first, when);
            expect_value("minus pointer", seen_minus[0], first, when);
            expect_value("p", p, run_of(first, plus_count(entry_code[round])), when);
            expect_value("n", n, run_of(first, minus_count(entry_code[round])), when);
            @(negedge clk) dwa_en = 1'b0;

            // Rise s + 2 moves each pointer by the element count of its sign
            plus_ptr  = (first + plus_count(entry_code[round])) % 8;
            minus_ptr = (first + minus_count(entry_code[round])) % 8;
            @(posedge clk) #3 probe_minus(second_code[round], 0);
            #17 expect_ptr(plus_ptr, when);
            expect_value("minus pointer", seen_minus[0], minus_ptr, when);

            // dwa_en fell before rise s + 2, so rise s + 3 still moves by the counts and
            // clock s + 3 maps by barrel shifting
            when = $sformatf("dwa_en dropped at pointer %0d", plus_ptr);
            plus_ptr = (plus_ptr + plus_count(second_code[round])) % 8;
            @(posedge clk) #3 therm = therm_of(PROBE);
            #27 expect_ptr(plus_ptr, when);
            expect_value("n", n, 8'(1 << ((8 - plus_ptr) % 8)), when);

            // Barrel shifting moves on by one from the rise after
            @(posedge clk) #30 expect_ptr((plus_ptr + 1) % 8, when);
        end

        $display("reset test: %0d checks, %0d unknown, %0d mismatched", checks, unknowns, mismatches);
        if (unknowns == 0 && mismatches == 0)
            $display("RESET TEST PASSED");
        else
            $display("RESET TEST FAILED");
        $finish;
    end

endmodule
