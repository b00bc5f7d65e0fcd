// Allocation logic testbench

`timescale 1ns / 1ps

module allocation_logic_tb;

    localparam real PERIOD    = 125.0;
    localparam real APPLY_AT  = 8.0;
    localparam real PULSE_END = 30.0;
    localparam real CHECK_AT  = 60.0;
    localparam int  MAX_ROWS  = 8192;
    localparam int  MAX_SHOWN = 20;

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

    logic [1:0]  row_reset   [MAX_ROWS];
    logic        row_freeze  [MAX_ROWS];
    logic        row_chop_en [MAX_ROWS];
    logic        row_dwa_en  [MAX_ROWS];
    logic [2:0]  row_ptr_set [MAX_ROWS];
    logic [14:0] row_therm   [MAX_ROWS];
    logic [7:0]  row_p       [MAX_ROWS];
    logic [7:0]  row_n       [MAX_ROWS];
    logic [7:0]  row_z       [MAX_ROWS];
    logic [3:0]  row_bin     [MAX_ROWS];
    logic [3:0]  row_code    [MAX_ROWS];
    logic [2:0]  row_ptr     [MAX_ROWS];
    logic        row_chop    [MAX_ROWS];

    int rows = 0;
    int checks = 0;
    int failures = 0;
    int unknowns = 0;
    int shown = 0;

    allocation dut (.*);

    // Rise every period, first at PERIOD
    initial begin
        #(PERIOD / 2);
        forever #(PERIOD / 2) clk = ~clk;
    end

    // Read the vector file, refusing any line that is not thirteen fields
    task automatic read_vectors(input string path);
        int    file;
        int    line_number = 0;
        int    fields;
        string line;
        int    reset_value, freeze_value, chop_en_value, dwa_en_value, ptr_set_value, therm_value;
        int    p_value, n_value, z_value, bin_value, code_value, ptr_value, chop_value;
        string rest;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "VECTOR ERROR cannot open %s", path);
        while ($fgets(line, file) > 0) begin
            line_number++;
            if (line.len() == 0 || line[0] == "#" || line == "\n")
                continue;
            rest = "";
            fields = $sscanf(line, "%h %h %h %h %h %h %h %h %h %h %h %h %h %s",
                             reset_value, freeze_value, chop_en_value, dwa_en_value, ptr_set_value,
                             therm_value, p_value, n_value, z_value, bin_value, code_value, ptr_value,
                             chop_value, rest);
            if (fields != 13 || reset_value > 2 || freeze_value > 1 || chop_en_value > 1
                || dwa_en_value > 1 || ptr_set_value > 7 || therm_value > 16'h7fff
                || p_value > 8'hff || n_value > 8'hff || z_value > 8'hff || bin_value > 15
                || code_value > 15 || ptr_value > 7 || chop_value > 1)
                $fatal(1, "VECTOR ERROR line %0d: %s", line_number, line);
            if (rows == MAX_ROWS)
                $fatal(1, "VECTOR ERROR more than %0d rows", MAX_ROWS);
            row_reset[rows]   = 2'(reset_value);
            row_freeze[rows]  = 1'(freeze_value);
            row_chop_en[rows] = 1'(chop_en_value);
            row_dwa_en[rows]  = 1'(dwa_en_value);
            row_ptr_set[rows] = 3'(ptr_set_value);
            row_therm[rows]   = 15'(therm_value);
            row_p[rows]       = 8'(p_value);
            row_n[rows]       = 8'(n_value);
            row_z[rows]       = 8'(z_value);
            row_bin[rows]     = 4'(bin_value);
            row_code[rows]    = 4'(code_value);
            row_ptr[rows]     = 3'(ptr_value);
            row_chop[rows]    = 1'(chop_value);
            rows++;
        end
        $fclose(file);
        if (rows == 0)
            $fatal(1, "VECTOR ERROR no rows in %s", path);
    endtask

    // Compare one output with its expected value
    task automatic compare(input int row, input string name, input logic [7:0] seen,
                           input logic [7:0] expected);
        checks++;
        if ((^seen) === 1'bx) begin
            unknowns++;
            failures++;
            if (shown++ < MAX_SHOWN)
                $display("UNKNOWN row %0d at %0t ns: %s = %b, expected %h", row, $time, name, seen,
                         expected);
        end else if (seen !== expected) begin
            failures++;
            if (shown++ < MAX_SHOWN)
                $display("MISMATCH row %0d at %0t ns: %s = %h, expected %h", row, $time, name, seen,
                         expected);
        end
    endtask

    initial begin
        string path;

        if (!$value$plusargs("vectors=%s", path))
            $fatal(1, "VECTOR ERROR no +vectors= file given");
        read_vectors(path);
        $display("read %0d rows from %s", rows, path);

        // Apply each row after its rise and check it before phase 2
        for (int row = 0; row < rows; row++) begin
            #(APPLY_AT);
            therm   = row_therm[row];
            freeze  = row_freeze[row];
            chop_en = row_chop_en[row];
            dwa_en  = row_dwa_en[row];
            ptr_set = row_ptr_set[row];
            rst_n   = (row_reset[row] == 2'd1);
            if (row_reset[row] == 2'd2) begin
                #(PULSE_END - APPLY_AT) rst_n = 1'b1;
                #(CHECK_AT - PULSE_END);
            end else begin
                #(CHECK_AT - APPLY_AT);
            end
            compare(row, "p", p, row_p[row]);
            compare(row, "n", n, row_n[row]);
            compare(row, "z", z, row_z[row]);
            compare(row, "bin", {4'd0, bin}, {4'd0, row_bin[row]});
            compare(row, "code", {4'd0, code}, {4'd0, row_code[row]});
            compare(row, "ptr", {5'd0, ptr}, {5'd0, row_ptr[row]});
            compare(row, "chop", {7'd0, chop}, {7'd0, row_chop[row]});
            #(PERIOD - CHECK_AT);
        end

        if (shown > MAX_SHOWN)
            $display("%0d more failed checks not shown", shown - MAX_SHOWN);
        $display("logic bench: rows %0d, checks %0d, failures %0d, unknowns %0d",
                 rows, checks, failures, unknowns);
        $finish;
    end

endmodule
