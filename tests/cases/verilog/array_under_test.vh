// Array under test for the testbenches
    reg [15:0] WWL;
    reg [15:0] RWL;
    reg [7:0] CLE;
    reg [7:0] WD;
    reg DRN;
    reg EQ;
    reg PREB;
    reg RDE;
    wire [7:0] GRBL;
    supply1 VDDWB;
    supply1 VDD;
    supply0 VSS;

    local_array_16x8 dut (.WWL(WWL), .RWL(RWL), .CLE(CLE), .DRN(DRN), .EQ(EQ), .PREB(PREB), .RDE(RDE),
        .WD(WD), .GRBL(GRBL), .VDDWB(VDDWB), .VDD(VDD), .VSS(VSS));

    // Start values, one line a row, column 0 first
    reg [0:7] start [0:15];
    reg [8 * 256:1] start_path;

    // Bits of a row or bus, column 0 first
    function [7:0] columns_first;
        input [7:0] bits;
        integer i;
        for (i = 0; i < 8; i = i + 1)
            columns_first[7 - i] = bits[i];
    endfunction

    // Idle with RBL precharged and the write bitlines floating, and set every cell to its start
    // value, as the benches' .ic does
    integer start_row;
    integer start_column;
    task restart;
        begin
            WWL = 0;
            RWL = 0;
            CLE = 0;
            WD = 0;
            DRN = 1;
            EQ = 1;
            PREB = 0;
            RDE = 0;
            for (start_row = 0; start_row < 16; start_row = start_row + 1)
                for (start_column = 0; start_column < 8; start_column = start_column + 1)
                    dut.q[8 * start_row + start_column] = start[start_row][start_column];
            #1;
        end
    endtask
