// ---------------------------------------------------------------------------
// logic_pair.sv  Two registers chained, for the logic bench's d_cosim
// ---------------------------------------------------------------------------
// ngspice's d_cosim passes one input vector and one output vector. The
// first register's SDO feeds the second's SDI, as in a chain of IPs on one
// serial bus; the two share RST_N, POR_N and LE, and the second has its
// own SCK, which the bench skews late.
//
//   in  = {RST_N, POR_N, LE, SCK1, SCK2, SDI}
//   out = {SDO1, TRIM1[4:0], RANGE1, SDO2, TRIM2[4:0], RANGE2}

`timescale 1ns / 1ps

module logic_pair (
    input  logic [5:0]  in,
    output logic [13:0] out
);

    logic       sdo1, sdo2, range1, range2;
    logic [4:0] trim1, trim2;

    yelcap_ctrl first (.RST_N(in[5]), .POR_N(in[4]), .SCK(in[2]), .SDI(in[0]), .LE(in[3]),
                       .SDO(sdo1), .TRIM(trim1), .RANGE(range1));

    yelcap_ctrl second (.RST_N(in[5]), .POR_N(in[4]), .SCK(in[1]), .SDI(sdo1), .LE(in[3]),
                        .SDO(sdo2), .TRIM(trim2), .RANGE(range2));

    assign out = {sdo1, trim1, range1, sdo2, trim2, range2};

endmodule
