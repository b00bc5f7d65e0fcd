// Allocation reset testbench

`timescale 1ns / 1ps

module allocation_reset_tb;

    localparam real PERIOD = 125.0;
    localparam int  CLOCKS = 12;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        freeze;
    logic        chop_en;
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

    // chop of clock n after release with chop_en settled through reset
    function automatic int release_chop(input int clock, input bit enabled);
        if (clock <= 2 || !enabled)
            return 0;
        return (clock - 2) % 2;
    endfunction

    // Hold reset over three rises, release it at an offset to a rise, record after each rise
    // A negative offset releases before the rise, zero releases on it. ptr and chop are
    // recorded 30 ns after every rise.
    task automatic release_at(input real offset, input bit frozen, input int position,
                              input bit enabled);
        #17 rst_n = 1'b0;
        #1 expect_ptr(0, "reset asserted");
        expect_chop(0, "reset asserted");
        freeze  = frozen;
        chop_en = enabled;
        ptr_set = 3'(position);
        repeat (3) @(posedge clk);
        #(PERIOD + offset) rst_n = 1'b1;
        if (offset < 0.0) begin
            seen[0] = -1;
            seen_chop[0] = -1;
        end else begin
            #30 seen[0] = ptr;
            seen_chop[0] = chop;
        end
        for (int clock = 1; clock <= CLOCKS; clock++) begin
            @(posedge clk) #30 seen[clock] = ptr;
            seen_chop[clock] = chop;
            check("after release");
        end
    endtask

    // Compare the record with the release sequence
    // Released exactly on a rise, that rise may count as clock 1 or not.
    task automatic check_release(input real offset, input bit frozen, input int position,
                                 input bit enabled);
        bit after_rise = 1'b1;
        bit on_rise = (offset == 0.0);
        string mode = "normal";
        string ptr_text = "";
        string chop_text = "";
        if (frozen)
            mode = $sformatf("frozen at %0d", position);
        if (enabled)
            mode = {mode, ", chopping"};
        for (int clock = 1; clock <= CLOCKS; clock++)
            if (seen[clock] != release_ptr(clock, frozen, position)
                || seen_chop[clock] != release_chop(clock, enabled))
                after_rise = 1'b0;
        if ((seen[0] != -1 && seen[0] != 0) || (seen_chop[0] != -1 && seen_chop[0] != 0))
            after_rise = 1'b0;
        if (on_rise) begin
            if (seen[0] != release_ptr(1, frozen, position)
                || seen_chop[0] != release_chop(1, enabled))
                on_rise = 1'b0;
            for (int clock = 1; clock <= CLOCKS; clock++)
                if (seen[clock] != release_ptr(clock + 1, frozen, position)
                    || seen_chop[clock] != release_chop(clock + 1, enabled))
                    on_rise = 1'b0;
        end
        for (int clock = 1; clock <= 8; clock++) begin
            ptr_text  = {ptr_text, $sformatf(" %0d", seen[clock])};
            chop_text = {chop_text, $sformatf("%0d", seen_chop[clock])};
        end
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

    initial begin
        // Assert reset with tester inputs still unknown
        rst_n   = 1'b0;
        freeze  = 1'bx;
        chop_en = 1'bx;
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

        // Release reset at offsets to the rise, chopping in normal mode, not chopping frozen
        foreach (offsets[i]) begin
            release_at(offsets[i], 1'b0, 0, 1'b1);
            check_release(offsets[i], 1'b0, 0, 1'b1);
        end
        foreach (offsets[i]) begin
            release_at(offsets[i], 1'b1, 5, 1'b0);
            check_release(offsets[i], 1'b1, 5, 1'b0);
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

        $display("reset test: %0d checks, %0d unknown, %0d mismatched", checks, unknowns, mismatches);
        if (unknowns == 0 && mismatches == 0)
            $display("RESET TEST PASSED");
        else
            $display("RESET TEST FAILED");
        $finish;
    end

endmodule
