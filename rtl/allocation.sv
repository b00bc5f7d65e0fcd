// DAC1 element allocation

module allocation (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        freeze,
    input  logic        chop_en,
    input  logic        dwa_en,
    input  logic [2:0]  ptr_set,
    input  logic [14:0] therm,
    output logic [7:0]  p,
    output logic [7:0]  n,
    output logic [7:0]  z,
    output logic [3:0]  bin,
    output logic [3:0]  code,
    output logic [2:0]  ptr,
    output logic        chop
);

    logic [1:0] reset_sync;
    logic       ptr_rst_n;
    logic [1:0] freeze_sync;
    logic [2:0] ptr_set_meta;
    logic [2:0] ptr_set_sync;
    logic [1:0] chop_en_sync;
    logic [1:0] dwa_en_sync;
    logic [2:0] ptr_minus;
    logic [2:0] plus_count;
    logic [2:0] minus_count;
    logic       weighted;

    // Release pointer reset on phase 1
    // rst_n asserts at once and is released two rises later, so the pointer
    // never leaves reset close to a clock edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign ptr_rst_n = reset_sync[1];

    // Synchronise tester inputs
    // These flops have no reset and keep sampling while rst_n is low, so a
    // freeze, chop_en or dwa_en held through reset acts at the first step.
    always_ff @(posedge clk) begin
        freeze_sync  <= {freeze_sync[0], freeze};
        ptr_set_meta <= ptr_set;
        ptr_set_sync <= ptr_set_meta;
        chop_en_sync <= {chop_en_sync[0], chop_en};
        dwa_en_sync  <= {dwa_en_sync[0], dwa_en};
    end

    // Select the allocation mode
    // Freeze overrides data-weighted rotation, so the element test is the same
    // in both modes.
    assign weighted = dwa_en_sync[1] && !freeze_sync[1];

    // Count the elements of each sign
    // Code 0 gives out all eight -1 elements, which moves the minus pointer by
    // 8, that is not at all.
    assign plus_count  = (code > 4'd8) ? 3'(code - 4'd8) : 3'd0;
    assign minus_count = (code < 4'd8) ? 3'(4'd8 - code) : 3'd0;

    // Advance or load both pointers
    // Each rise takes the code of the clock that it ends, which the SR latches
    // hold until the comparators decide after the rise. In barrel shifting the
    // minus pointer follows the plus pointer, so data-weighted rotation starts
    // with both at the same place.
    always_ff @(posedge clk or negedge ptr_rst_n) begin
        if (!ptr_rst_n) begin
            ptr       <= 3'd0;
            ptr_minus <= 3'd0;
        end else if (freeze_sync[1]) begin
            ptr       <= ptr_set_sync;
            ptr_minus <= ptr_set_sync;
        end else if (dwa_en_sync[1]) begin
            ptr       <= ptr + plus_count;
            ptr_minus <= ptr_minus + minus_count;
        end else begin
            ptr       <= ptr + 3'd1;
            ptr_minus <= ptr + 3'd1;
        end
    end

    // Toggle chopper with the pointer
    // chop comes straight from its flop on the pointer's reset, so it changes
    // at the same phase 1 rise and its delay is one clock-to-output.
    always_ff @(posedge clk or negedge ptr_rst_n) begin
        if (!ptr_rst_n)
            chop <= 1'b0;
        else if (chop_en_sync[1])
            chop <= !chop;
        else
            chop <= 1'b0;
    end

    // Count comparators above threshold
    always_comb begin
        code = 4'd0;
        for (int i = 0; i < 15; i++)
            code = code + {3'd0, therm[i]};
    end

    assign bin = code;

    // Map code to three-level codes and rotate by pointer
    // Barrel shifting gives element e B_m with m - 1 = (e + ptr) mod 8. Codes 9
    // to 15 set code - 8 leading codes to +1, codes 0 to 7 set 8 - code leading
    // codes to -1. Data-weighted rotation sets the +1 elements from ptr upwards
    // and the -1 elements from ptr_minus upwards.
    always_comb begin
        logic [2:0] index;
        logic [2:0] plus_index;
        logic [2:0] minus_index;
        for (int e = 0; e < 8; e++) begin
            index       = 3'(e) + ptr;
            plus_index  = 3'(e) - ptr;
            minus_index = 3'(e) - ptr_minus;
            if (weighted) begin
                p[e] = plus_index < plus_count;
                n[e] = (code == 4'd0) || (minus_index < minus_count);
            end else begin
                p[e] = (code > 4'd8) && ({1'b0, index} < code - 4'd8);
                n[e] = (code < 4'd8) && ({1'b0, index} + code < 4'd8);
            end
            z[e] = !(p[e] || n[e]);
        end
    end

endmodule
