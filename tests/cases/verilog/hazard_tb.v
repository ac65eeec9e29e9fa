// Undefined cycles testbench
`timescale 1ns / 1ps

module hazard_tb;
    // No pull-up on GRBL, so that an undriven GRBL shows as z
`include "array_under_test.vh"

    // Write cycle with DRN and EQ at the given levels from 20 to 34 ns and from 0 to 36 ns
    task write_cycle;
        input [15:0] wwl;
        input [15:0] rwl;
        input [7:0] cle;
        input [7:0] wd;
        input drn;
        input eq;
        begin
            PREB = 1;
            EQ = eq;
            RWL = rwl;
            CLE = cle;
            WD = wd;
            #20 DRN = drn;
            #2 WWL = wwl;
            #10 WWL = 0;
            #2 DRN = 1;
            #1 RWL = 0;
            PREB = 0;
            CLE = 0;
            #1 EQ = 1;
            #4;
        end
    endtask

    // Read cycle with RDE and PREB at the given levels from 0 to 35 ns; print GRBL before RWL falls
    task read_cycle;
        input [8 * 32:1] name;
        input [15:0] rwl;
        input rde;
        input preb;
        begin
            PREB = preb;
            EQ = 0;
            RWL = rwl;
            RDE = rde;
            #34.9 $display("%0s grbl = %b", name, columns_first(GRBL));
            #0.1 RWL = 0;
            PREB = 0;
            RDE = 0;
            #1 EQ = 1;
            #4;
        end
    endtask

    task show_row;
        input [8 * 32:1] name;
        input integer shown;
        $display("%0s row %0d = %b", name, shown, columns_first(dut.q[8 * shown +: 8]));
    endtask

    initial begin
        if (!$value$plusargs("start=%s", start_path)) begin
            $display("error: want +start=PATH");
            $finish;
        end
        $readmemb(start_path, start);

        // Ordinary write and write-back of another row's data
        restart;
        write_cycle(16'h0004, 16'h0004, 8'h01, 8'h01, 1'b0, 1'b0);
        show_row("write", 2);
        restart;
        write_cycle(16'h0004, 16'h0020, 8'h01, 8'h00, 1'b0, 1'b0);
        show_row("write_back_from_row_5", 2);

        // Writes that leave cells undefined
        restart;
        write_cycle(16'h000c, 16'h0004, 8'h01, 8'h01, 1'b0, 1'b0);
        show_row("two_write_wordlines", 2);
        show_row("two_write_wordlines", 3);
        show_row("two_write_wordlines", 4);
        restart;
        write_cycle(16'h0004, 16'h0004, 8'h01, 8'h01, 1'b1, 1'b0);
        show_row("floating_bitlines", 2);
        show_row("floating_bitlines", 3);
        restart;
        write_cycle(16'h0004, 16'h0000, 8'h02, 8'h02, 1'b0, 1'b0);
        show_row("no_read_wordline", 2);
        restart;
        write_cycle(16'h0004, 16'h0044, 8'h02, 8'h02, 1'b0, 1'b0);
        show_row("two_read_wordlines", 2);
        restart;
        write_cycle(16'h0004, 16'h0004, 8'h01, 8'h01, 1'b0, 1'b1);
        show_row("equalizer_on_driven_lines", 2);
        restart;
        write_cycle(16'h0004, 16'h0004, 8'h01, 8'h01, 1'bx, 1'b0);
        show_row("unknown_drn", 2);
        restart;
        write_cycle(16'h0004, 16'h0004, 8'b0000x000, 8'h00, 1'b0, 1'b0);
        show_row("unknown_cle", 2);
        restart;
        write_cycle(16'b0000000000000x00, 16'h0004, 8'h01, 8'h01, 1'b0, 1'b0);
        show_row("unknown_wwl", 2);
        show_row("unknown_wwl", 3);
        restart;
        write_cycle(16'h0004, 16'h0004, 8'h01, 8'bzzzzzzzz, 1'b0, 1'b0);
        show_row("floating_wd", 2);

        // Reads
        restart;
        read_cycle("read", 16'h0002, 1'b1, 1'b1);
        read_cycle("read_disabled", 16'h0002, 1'b0, 1'b1);
        read_cycle("no_read_wordline", 16'h0000, 1'b1, 1'b1);
        read_cycle("two_read_wordlines", 16'h0006, 1'b1, 1'b1);
        read_cycle("precharge_on", 16'h0002, 1'b1, 1'b0);
        read_cycle("unknown_preb", 16'h0002, 1'b1, 1'bx);
        read_cycle("unknown_rde", 16'h0002, 1'bx, 1'b1);
        read_cycle("unknown_rwl", 16'b00000000000000x0, 1'b1, 1'b1);
        $display("done");
        $finish;
    end
endmodule
