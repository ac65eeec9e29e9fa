// Local array 16x8, behavioural model
`timescale 1ns / 1ps

module local_array_16x8 (WWL, RWL, CLE, DRN, EQ, PREB, RDE, WD, GRBL, VDDWB, VDD, VSS);
    input [15:0] WWL;
    input [15:0] RWL;
    input [7:0] CLE;
    input DRN;
    input EQ;
    input PREB;
    input RDE;
    input [7:0] WD;
    output [7:0] GRBL;
    inout VDDWB;
    inout VDD;
    inout VSS;

    // Q of cell (row, column) at bit 8 * row + column
    reg [127:0] q;

    reg [7:0] rbl;
    reg [7:0] wbl;
    reg [7:0] wbln;
    reg [7:0] grbl;

    assign GRBL = grbl;

    // 1 for exactly one line high, x when any line is x or z
    function one_high;
        input [15:0] lines;
        integer i, count;
        begin
            count = 0;
            for (i = 0; i < 16; i = i + 1)
                if (lines[i] === 1'b1)
                    count = count + 1;
            one_high = (^lines === 1'bx) ? 1'bx : (count == 1);
        end
    endfunction

    // Pass 0 and 1, turn z into x
    function known;
        input value;
        known = (value === 1'b0 || value === 1'b1) ? value : 1'bx;
    endfunction

    // RBL precharge and read stacks
    always @(PREB or RWL or q) begin : read_bitlines
        integer row, column;
        reg pull;
        for (column = 0; column < 8; column = column + 1) begin
            pull = 1'b0;
            for (row = 0; row < 16; row = row + 1)
                pull = pull | (RWL[row] & ~q[8 * row + column]);

            // A read stack against the precharge gives x. Released, RBL keeps its level until a stack pulls it low
            if (PREB === 1'b0)
                rbl[column] = (pull === 1'b0) ? 1'b1 : 1'bx;
            else if (PREB !== 1'b1)
                rbl[column] = 1'bx;
            else if (pull === 1'b1)
                rbl[column] = 1'b0;
            else if (pull !== 1'b0 && rbl[column] !== 1'b0)
                rbl[column] = 1'bx;
        end
    end

    // Write drivers, LSBDs and equalizer
    always @(DRN or EQ or CLE or WD or RWL or rbl) begin : write_bitlines
        integer column;
        reg data;
        for (column = 0; column < 8; column = column + 1) begin
            if (CLE[column] === 1'b1)
                data = known(WD[column]);
            else if (CLE[column] === 1'b0 && one_high(RWL) === 1'b1)
                data = rbl[column];
            else
                data = 1'bx;

            // Floating lines are z, and a driven pair joined by the equalizer is x
            if (DRN === 1'b1) begin
                wbl[column] = 1'bz;
                wbln[column] = 1'bz;
            end else if (DRN === 1'b0 && EQ === 1'b0) begin
                wbl[column] = data;
                wbln[column] = ~data;
            end else begin
                wbl[column] = 1'bx;
                wbln[column] = 1'bx;
            end
        end
    end

    // Cells of the open write wordline
    always @(WWL or wbl or wbln) begin : write_cells
        integer row, column;
        reg single;
        single = one_high(WWL);
        for (row = 0; row < 16; row = row + 1)
            if (WWL[row] !== 1'b0)
                for (column = 0; column < 8; column = column + 1)
                    if (WWL[row] === 1'b1 && single === 1'b1 && wbl[column] === 1'b1 && wbln[column] === 1'b0)
                        q[8 * row + column] = 1'b1;
                    else if (WWL[row] === 1'b1 && single === 1'b1 && wbl[column] === 1'b0 && wbln[column] === 1'b1)
                        q[8 * row + column] = 1'b0;
                    else
                        q[8 * row + column] = 1'bx;
    end

    // GRBL pull-down, released to the level above
    always @(RDE or RWL or rbl) begin : global_read
        integer column;
        for (column = 0; column < 8; column = column + 1)
            if (RDE === 1'b0)
                grbl[column] = 1'bz;
            else if (RDE !== 1'b1 || one_high(RWL) !== 1'b1)
                grbl[column] = 1'bx;
            else if (rbl[column] === 1'b0)
                grbl[column] = 1'b0;
            else if (rbl[column] === 1'b1)
                grbl[column] = 1'bz;
            else
                grbl[column] = 1'bx;
    end
endmodule
