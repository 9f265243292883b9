// ---------------------------------------------------------------------------
// logic_por_ignored.sv  Register whose POR_N does nothing
// ---------------------------------------------------------------------------
// A test case of the logic bench: the register of rtl/yelcap_ctrl.sv with
// its reset taken from RST_N alone, so that a brownout keeps the loaded
// words.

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

    assign reset_n = RST_N;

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

    always_ff @(negedge SCK or negedge reset_n)
        if (!reset_n)
            SDO <= NOMINAL[5];
        else
            SDO <= shift[5];

    assign TRIM  = shadow[5:1];
    assign RANGE = shadow[0];

endmodule
