// ---------------------------------------------------------------------------
// reset_tb.sv  Reset test of the register's gate-level netlist
// ---------------------------------------------------------------------------
// The reset is taken twice from every input unknown: through POR_N with
// RST_N unknown and then high, and through RST_N with POR_N unknown and
// then high. Two words are loaded after each. POR_N is also pulsed on a
// loaded word with RST_N high. The seven outputs are read at each check;
// an output that is not 0 or 1 counts as unknown, one that is 0 or 1 but
// not the expected level counts as wrong.

`timescale 1ns / 1ps

module reset_tb;

    logic RST_N, POR_N, SCK, SDI, LE;
    wire SDO, RANGE;
    wire [4:0] TRIM;

    yelcap_ctrl dut (.RST_N(RST_N), .POR_N(POR_N), .SCK(SCK), .SDI(SDI), .LE(LE),
                     .SDO(SDO), .TRIM(TRIM), .RANGE(RANGE));

    // SCK at 10 MHz when running
    localparam real HALF = 50.0;

    int checks = 0, unknown = 0, wrong = 0;

    // Outputs against {SDO, TRIM, RANGE} expected
    task automatic check(input string when, input logic [6:0] expected);
        logic [6:0] seen;
        seen = {SDO, TRIM, RANGE};
        for (int i = 0; i < 7; i++) begin
            checks++;
            if (seen[i] !== 1'b0 && seen[i] !== 1'b1) begin
                unknown++;
                $display("unknown: output %0d is %b %s", i, seen[i], when);
            end else if (seen[i] !== expected[i]) begin
                wrong++;
                $display("wrong: output %0d is %b, expected %b, %s", i, seen[i], expected[i], when);
            end
        end
    endtask

    // One word, first bit first, then a latch edge with LE high
    task automatic load(input logic [5:0] word);
        for (int i = 5; i >= 0; i--) begin
            SDI = word[i];
            #(HALF) SCK = 1;
            #(HALF) SCK = 0;
        end
        SDI = 0;
        LE = 1;
        #(HALF) SCK = 1;
        #(HALF) SCK = 0;
        LE = 0;
        #(HALF);
    endtask

    // Reset state: SDO 1, TRIM 10000, RANGE 0, and its complement, which
    // SDO holds after a load of 011111
    localparam logic [6:0] RESET      = 7'b1_10000_0;
    localparam logic [6:0] COMPLEMENT = 7'b0_01111_1;

    // Two words with every output changed: TRIM 01101, RANGE 1, SDO then
    // holding the first bit shifted in, 0; and back, TRIM 10010, RANGE 0,
    // SDO 1
    task automatic load_both(input string after);
        load(6'b011011);
        #100 check({"after a load of 011011, ", after}, 7'b0_01101_1);
        load(6'b100100);
        #100 check({"after a load of 100100, ", after}, 7'b1_10010_0);
    endtask

    initial begin
        // Power-on reset
        {RST_N, POR_N, SCK, SDI, LE} = 'x;
        #100;
        POR_N = 0;
        #100 check("in power-on reset, inputs unknown", RESET);
        #100 check("in power-on reset, inputs unknown", RESET);
        RST_N = 1;
        #100 check("in power-on reset, RST_N high", RESET);
        {SCK, SDI, LE} = '0;
        #100 check("in power-on reset, inputs idle", RESET);
        POR_N = 1;
        #100 check("after the power-on reset", RESET);
        #1000 check("after the power-on reset", RESET);
        load_both("power-on reset");

        // Brownout of a loaded word, RST_N high and SCK idle
        load(6'b011111);
        #100 check("after a load of 011111", COMPLEMENT);
        POR_N = 0;
        #100 check("in power-on reset of a loaded word", RESET);
        POR_N = 1;
        #100 check("after the power-on reset of a loaded word", RESET);

        // Host reset, from a loaded word and then every input unknown
        load(6'b011111);
        #100 check("after a load of 011111", COMPLEMENT);
        {RST_N, POR_N, SCK, SDI, LE} = 'x;
        #100;
        RST_N = 0;
        #100 check("in host reset, inputs unknown", RESET);
        #100 check("in host reset, inputs unknown", RESET);
        POR_N = 1;
        #100 check("in host reset, POR_N high", RESET);
        {SCK, SDI, LE} = '0;
        #100 check("in host reset, inputs idle", RESET);
        RST_N = 1;
        #100 check("after the host reset", RESET);
        #1000 check("after the host reset", RESET);
        load_both("host reset");

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $display("wrong_outputs = %0d", wrong);
        $display("reset test finished");
        $finish;
    end

endmodule
