// ---------------------------------------------------------------------------
// logic_sdo_rising.sv  Register whose SDO moves on the rising edge
// ---------------------------------------------------------------------------
// A test case of the logic bench: the register of rtl/yelcap_ctrl.sv with
// SDO taken straight from the shift register, so that it moves on the
// rising edge of SCK and the next register of a chain on a skewed SCK
// takes the new bit instead of the old one (R28 of the design review).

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
            shift <= NOMINAL;
        else if (!LE)
            shift <= {shift[4:0], SDI};

    always_ff @(posedge SCK or negedge reset_n)
        if (!reset_n)
            shadow <= NOMINAL;
        else if (LE)
            shadow <= shift;

    assign SDO   = shift[5];
    assign TRIM  = shadow[5:1];
    assign RANGE = shadow[0];

endmodule
