// ---------------------------------------------------------------------------
// logic_shift_reset_zero.sv  Register whose shift register resets to zero
// ---------------------------------------------------------------------------
// A test case of the logic bench: the register of rtl/yelcap_ctrl.sv with
// its shift register reset to zero while the shadow register resets to
// code 16, so that a latch with nothing shifted after reset sets code 0
// (R27 of the design review).

module yelcap_ctrl (
    input  logic       RST_N,
    input  logic       POR_N,
    input  logic       SCK,
    input  logic       SDI,
    input  logic       LE,
    output logic       SDO,
    output logic [4:0] TRIM,
    output logic       RANGE
);

    localparam logic [5:0] NOMINAL = 6'b100000;

    logic [5:0] shift;
    logic [5:0] shadow;
    logic       reset_n;

    assign reset_n = RST_N & POR_N;

    always_ff @(posedge SCK or negedge reset_n)
        if (!reset_n)
            shift <= 6'b000000;
        else if (!LE)
            shift <= {shift[4:0], SDI};

    always_ff @(posedge SCK or negedge reset_n)
        if (!reset_n)
            shadow <= NOMINAL;
        else if (LE)
            shadow <= shift;

    always_ff @(negedge SCK or negedge reset_n)
        if (!reset_n)
            SDO <= 1'b0;
        else
            SDO <= shift[5];

    assign TRIM  = shadow[5:1];
    assign RANGE = shadow[0];

endmodule
