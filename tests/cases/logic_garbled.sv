// ---------------------------------------------------------------------------
// yelcap_ctrl.sv  Serial trim and range register
// ---------------------------------------------------------------------------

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

    // TRIM = 16, RANGE = 0
    localparam logic [5:0] NOMINAL = 6'b100000;

    logic [5:0] shift;
    logic [5:0] shadow;
    logic       reset_n;

    // Host reset or power-on reset
    assign reset_n = RST_N & POR_N;

    // Shift register
    always_ff @(posedge SCK or negedge reset_n)
        if (!reset_n)
            shift <= NOMINAL;
        else if (!LE)
  