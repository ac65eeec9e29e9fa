// Pattern sequence testbench
`timescale 1ns / 1ps

module pattern_tb;
`include "array_under_test.vh"

    // GRBL precharge of the level above
    pullup level_above [7:0] (GRBL);

    reg [8 * 256:1] cycles_path;
    integer cycles_file;
    integer cycle;
    integer kind;
    integer row;
    integer column;
    integer data;
    reg [7:0] before;

    initial begin
        if (!$value$plusargs("start=%s", start_path) || !$value$plusargs("cycles=%s", cycles_path)) begin
            $display("error: want +start=PATH and +cycles=PATH");
            $finish;
        end
        cycles_file = $fopen(cycles_path, "r");
        if (cycles_file == 0) begin
            $display("error: cannot open %0s", cycles_path);
            $finish;
        end
        $readmemb(start_path, start);

        restart;

        // Run one cycle a line: KIND ROW COLUMN DATA, KIND 1 for a write and 0 for a read
        cycle = 0;
        while ($fscanf(cycles_file, "%d %d %d %d\n", kind, row, column, data) == 4) begin
            before = columns_first(dut.q[8 * row +: 8]);
            PREB = 1;
            EQ = 0;
            RWL[row] = 1;
            CLE = kind ? (8'b1 << column) : 8'b0;
            if (kind)
                WD[column] = data;
            else
                RDE = 1;
            #20 if (kind) DRN = 0;
            #2 if (kind) WWL[row] = 1;
            #10 WWL = 0;
            #2 DRN = 1;

            // Sample just before RWL falls
            #0.9 if (!kind) $display("read %0d %0d %b", cycle, row, columns_first(GRBL));
            #0.1 RWL = 0;
            PREB = 0;
            RDE = 0;
            #1 EQ = 1;
            #4;
            if (kind)
                $display("write %0d %0d %0d %0d %b %b", cycle, row, column, data, before, columns_first(dut.q[8 * row +: 8]));
            cycle = cycle + 1;
        end
        $display("done %0d", cycle);
        $finish;
    end
endmodule
