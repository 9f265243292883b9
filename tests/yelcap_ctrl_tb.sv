// ---------------------------------------------------------------------------
// yelcap_ctrl_tb.sv  Self-checking testbench of the serial register
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module yelcap_ctrl_tb;

    localparam real        PERIOD  = 100.0;      // 10 MHz
    localparam logic [4:0] NOMINAL = 5'd16;

    int passed = 0;
    int failed = 0;

    // Inputs start unknown, as at power-up.
    logic rst_n = 1'bx;
    logic por_n = 1'bx;
    logic sck   = 1'bx;
    logic sdi   = 1'bx;
    logic le    = 1'bx;

    // -----------------------------------------------------------------------
    // Registers
    // -----------------------------------------------------------------------

    logic       sdo;
    logic [4:0] trim;
    logic       range;

    yelcap_ctrl dut (
        .RST_N (rst_n),
        .POR_N (por_n),
        .SCK   (sck),
        .SDI   (sdi),
        .LE    (le),
        .SDO   (sdo),
        .TRIM  (trim),
        .RANGE (range)
    );

    // Two registers in a chain, each on its own delayed copy of SCK
    real        first_delay  = 0.0;
    real        second_delay = 0.0;
    logic       first_sck    = 1'b0;
    logic       second_sck   = 1'b0;
    logic       first_sdo;
    logic       second_sdo;
    logic [4:0] first_trim;
    logic [4:0] second_trim;
    logic       first_range;
    logic       second_range;

    always @(sck) first_sck  <= #(first_delay)  sck;
    always @(sck) second_sck <= #(second_delay) sck;

    yelcap_ctrl first (
        .RST_N (rst_n),
        .POR_N (por_n),
        .SCK   (first_sck),
        .SDI   (sdi),
        .LE    (le),
        .SDO   (first_sdo),
        .TRIM  (first_trim),
        .RANGE (first_range)
    );

    yelcap_ctrl second (
        .RST_N (rst_n),
        .POR_N (por_n),
        .SCK   (second_sck),
        .SDI   (first_sdo),
        .LE    (le),
        .SDO   (second_sdo),
        .TRIM  (second_trim),
        .RANGE (second_range)
    );

    // -----------------------------------------------------------------------
    // Checks
    // -----------------------------------------------------------------------

    task automatic check(input bit good, input string what);
        if (good) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %t: %s", $realtime, what);
        end
    endtask

    task automatic check_code(input logic [4:0] expected_trim, input logic expected_range,
                              input string what);
        check(trim === expected_trim && range === expected_range,
              $sformatf("%s: TRIM %b RANGE %b, expected %b %b",
                        what, trim, range, expected_trim, expected_range));
    endtask

    // The reset word in all three registers, SDO high
    task automatic check_reset(input string what);
        check_code(NOMINAL, 1'b0, what);
        check(sdo === 1'b1, $sformatf("%s: SDO is %b", what, sdo));
        check({first_trim, first_range, first_sdo} === {NOMINAL, 2'b01}
              && {second_trim, second_range, second_sdo} === {NOMINAL, 2'b01},
              $sformatf("%s: chain TRIM %b RANGE %b SDO %b and TRIM %b RANGE %b SDO %b", what,
                        first_trim, first_range, first_sdo, second_trim, second_range, second_sdo));
    endtask

    // The outputs must hold while a word is shifted in.
    bit shifting = 1'b0;

    always @(trim or range or first_trim or first_range or second_trim or second_range)
        if (shifting)
            check(1'b0, $sformatf("outputs moved while shifting: TRIM %b RANGE %b, chain %b %b and %b %b",
                                  trim, range, first_trim, first_range, second_trim, second_range));

    // SDO moves only on a falling edge of SCK, or in reset.
    always @(sdo)
        if (rst_n === 1'b1 && por_n === 1'b1 && sck !== 1'b0)
            check(1'b0, "SDO moved while SCK was high");

    // -----------------------------------------------------------------------
    // Stimulus
    // -----------------------------------------------------------------------

    // SDI and LE change in the middle of the low phase.
    task automatic pulse;
        #(PERIOD / 4) sck = 1'b1;
        #(PERIOD / 2) sck = 1'b0;
        #(PERIOD / 4);
    endtask

    // Six clocks, most significant bit first. SDO is checked before each
    // rising edge against the word that is shifted out.
    task automatic shift(input logic [5:0] word, input logic [5:0] out, input bit check_out);
        shifting = 1'b1;
        le       = 1'b0;
        for (int bit_index = 5; bit_index >= 0; bit_index--) begin
            sdi = word[bit_index];
            #(PERIOD / 4);
            if (check_out)
                check(sdo === out[bit_index],
                      $sformatf("SDO bit %0d is %b, expected %b", bit_index, sdo, out[bit_index]));
            sck = 1'b1;
            #(PERIOD / 2) sck = 1'b0;
            #(PERIOD / 4);
        end
        shifting = 1'b0;
    endtask

    task automatic latch;
        le = 1'b1;
        pulse();
        le = 1'b0;
    endtask

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------

    logic [5:0] previous;
    logic [5:0] word;

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // Power-on reset with every other input unknown, then with SCK,
        // SDI and LE moving, RST_N unknown and then high
        #(PERIOD / 10) por_n = 1'b0;
        #(PERIOD / 10);
        check_reset("power-on reset, every other input unknown");
        sck = 1'b0;
        sdi = 1'b0;
        le  = 1'b0;
        #(PERIOD / 10);
        check_reset("power-on reset, RST_N unknown");
        for (int cycle = 0; cycle < 4; cycle++) begin
            sdi = cycle[0];
            le  = cycle[1];
            if (cycle == 2)
                rst_n = 1'b1;
            pulse();
            check_reset($sformatf("power-on reset with SCK running, RST_N %b", rst_n));
        end
        le = 1'b0;
        #(PERIOD / 2) por_n = 1'b1;
        #(PERIOD / 2);
        check_reset("after the power-on reset");

        // A latch with no shift keeps the nominal code.
        latch();
        check_code(NOMINAL, 1'b0, "latch with no shift after reset");
        check(sdo === 1'b1, $sformatf("SDO after the latch is %b", sdo));

        // Every code in both ranges. Each shift brings out the word before.
        previous = {NOMINAL, 1'b0};
        for (int range_bit = 0; range_bit < 2; range_bit++) begin
            for (int code = 0; code < 32; code++) begin
                word = {code[4:0], range_bit[0]};
                shift(word, previous, 1'b1);
                latch();
                check_code(code[4:0], range_bit[0], $sformatf("code %0d range %0d", code, range_bit));
                previous = word;
            end
        end

        // A second latch with no shift changes nothing, and the shift
        // register still holds the last word.
        latch();
        check_code(5'd31, 1'b1, "second latch");
        shift(6'b000001, previous, 1'b1);
        check_code(5'd31, 1'b1, "shift after the second latch");

        // Host reset in the middle of a clock's high phase
        #(PERIOD / 4) sck = 1'b1;
        #(PERIOD / 8) rst_n = 1'b0;
        #(PERIOD / 8);
        check_reset("reset asserted with SCK high");
        #(PERIOD / 4) sck = 1'b0;
        #(PERIOD / 4) rst_n = 1'b1;
        latch();
        check_reset("latch with no shift after a second reset");

        // Chains: the second register's SCK leads by a quarter period, then
        // lags by a quarter period. The second register's word goes first.
        for (int lag = 0; lag < 2; lag++) begin
            first_delay  = lag ? 0.0 : PERIOD / 4;
            second_delay = lag ? PERIOD / 4 : 0.0;
            #(PERIOD);
            for (int pair = 0; pair < 3; pair++) begin
                logic [5:0] first_word;
                logic [5:0] second_word;
                first_word  = {5'd3 + 5'd11 * pair[4:0], pair[0]};
                second_word = {5'd29 - 5'd7 * pair[4:0], !pair[0]};
                shift(second_word, 6'b000000, 1'b0);
                shift(first_word, 6'b000000, 1'b0);
                latch();
                #(PERIOD / 2);
                check({first_trim, first_range} === first_word,
                      $sformatf("chain, lag %0d, first register %b, expected %b",
                                lag, {first_trim, first_range}, first_word));
                check({second_trim, second_range} === second_word,
                      $sformatf("chain, lag %0d, second register %b, expected %b",
                                lag, {second_trim, second_range}, second_word));
            end
        end

        // Power-on reset of the loaded chain in a clock's high phase, with
        // RST_N high. It is released half a period after SCK falls, clear
        // of the lagging register's falling edge.
        #(PERIOD / 4) sck = 1'b1;
        #(PERIOD / 8) por_n = 1'b0;
        #(PERIOD / 8);
        check_reset("power-on reset asserted with SCK high");
        #(PERIOD / 4) sck = 1'b0;
        #(PERIOD / 2) por_n = 1'b1;
        #(PERIOD / 2);
        check_reset("after a power-on reset of the chain");
        latch();
        check_reset("latch with no shift after the power-on reset");

        // The complement of the reset word, then every input unknown and
        // the host's reset alone
        shift(6'b011111, 6'b000000, 1'b0);
        latch();
        check_code(5'd15, 1'b1, "complement of the reset word");
        {rst_n, por_n, sck, sdi, le} = 'x;
        #(PERIOD / 2) rst_n = 1'b0;
        #(PERIOD / 10);
        check_reset("host reset, every other input unknown");
        por_n = 1'b1;
        #(PERIOD / 10);
        check_reset("host reset, POR_N high");
        sck = 1'b0;
        sdi = 1'b0;
        le  = 1'b0;
        #(PERIOD / 2) rst_n = 1'b1;
        #(PERIOD / 2);
        check_reset("after the host reset");
        latch();
        check_reset("latch with no shift after the host reset");

        $display("%0d passed, %0d failed", passed, failed);
        if (failed > 0)
            $fatal(0);
        $finish(0);
    end

endmodule
