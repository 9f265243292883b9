// ---------------------------------------------------------------------------
// yelcap.va  Behavioural model of the Yelcap regulator loop
// ---------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

// Smooth ramp, ln(1 + exp(x)), safe for large x
`define softplus(x) ((x) > 40.0 ? (x) : ln(1.0 + exp(x)))
`define sigmoid(x)  (1.0 / (1.0 + exp(-(x))))

// ---------------------------------------------------------------------------
// Error amplifier with its output boost
// ---------------------------------------------------------------------------

module yelcap_ea_va(VIN, VSS, VREF, VFB, VOUT, VG);
    inout VIN, VSS, VREF, VFB, VOUT, VG;
    electrical VIN, VSS, VREF, VFB, VOUT, VG;
    electrical FOLD, BOOST, LAG;

    // Input stage
    parameter real gm1   = 200e-6 from (0:inf);    // S
    parameter real isrc  = 20e-6  from (0:inf);    // A, largest pull-up on VG
    parameter real isnk  = 20e-6  from (0:inf);    // A, largest pull-down on VG
    parameter real ffold = 50e6   from (0:inf);    // Hz, folding node pole
    parameter real cin   = 0.5e-12 from [0:inf);   // F, each input to VSS

    // Output node VG
    parameter real r1    = 5e6    from (0:inf);    // ohm
    parameter real kin   = 1.0    from [0:1.5];    // low-frequency share of VIN seen at VG
    parameter real vg0   = 0.0;                    // V, VG at VIN = 0 with no output current
    parameter real c1    = 0.2e-12 from [0:inf);   // F, VG to VSS
    parameter real c1in  = 0.1e-12 from [0:inf);   // F, VG to VIN
    parameter real vfloor = 0.2;                   // V, VG where the full pull-down halves
    parameter real vroof  = 0.2;                   // V, VIN - VG where the full pull-up halves
    parameter real gclamp = 1e-3  from (0:inf);    // S, beyond the swing limits

    // Boost, a high-pass from VOUT into the folding node
    parameter real gmb   = 10e-6  from [0:inf);    // S
    parameter real rb    = 40e3   from (0:inf);    // ohm
    parameter real cb    = 0.5e-12 from [0:inf);   // F
    parameter real flag  = 10e6   from (0:inf);    // Hz, pole of the boost path

    // Supply
    parameter real iq    = 30e-6  from [0:inf);    // A, EA and bias generator

    localparam real rfold = 1e3;
    localparam real cfold = 1.0 / (`M_TWO_PI * ffold * rfold);
    localparam real clag  = 1.0 / (`M_TWO_PI * flag * rfold);
    localparam real vclamp = 0.025;

    real drive, current, vg, vin;

    analog begin
        // Input pair and boost, limited by the folding currents
        drive = gm1 * V(VFB, VREF) + gmb * V(LAG, VSS);
        if (drive > 0)
            current = isrc * tanh(drive / isrc);
        else
            current = isnk * tanh(drive / isnk);

        // Folding node pole, carried as a voltage across rfold
        I(FOLD, VSS) <+ V(FOLD, VSS) / rfold - current;
        I(FOLD, VSS) <+ cfold * ddt(V(FOLD, VSS));

        // Output node, its resistance returned partly to VIN
        vg  = V(VG, VSS);
        vin = V(VIN, VSS);
        I(VG, VSS) <+ -V(FOLD, VSS) / rfold;
        I(VG, VSS) <+ (vg - kin * vin - vg0) / r1;
        I(VG, VSS) <+ c1 * ddt(V(VG, VSS));
        I(VIN, VG) <+ c1in * ddt(V(VIN, VG));

        // Swing limits of the output cascodes
        I(VG, VSS) <+ gclamp * vclamp * (`softplus((vg - vin + vroof) / vclamp)
                                        - `softplus((vfloor - vg) / vclamp));

        // Boost high-pass
        I(VOUT, BOOST) <+ cb * ddt(V(VOUT, BOOST));
        I(BOOST, VSS)  <+ V(BOOST, VSS) / rb;
        I(LAG, VSS)    <+ (V(LAG, VSS) - V(BOOST, VSS)) / rfold;
        I(LAG, VSS)    <+ clag * ddt(V(LAG, VSS));

        // Inputs and supply
        I(VFB, VSS)  <+ cin * ddt(V(VFB, VSS));
        I(VREF, VSS) <+ cin * ddt(V(VREF, VSS));
        I(VIN, VSS)  <+ iq;
    end
endmodule

// ---------------------------------------------------------------------------
// Pass device with the Miller capacitor and nulling resistor
// ---------------------------------------------------------------------------

module yelcap_pass_va(VIN, VG, VOUT, VSS);
    inout VIN, VG, VOUT, VSS;
    electrical VIN, VG, VOUT, VSS;
    electrical NULL;

    // EKV interpolation of the channel
    parameter real ispec  = 1e-3   from (0:inf);   // A
    parameter real vt     = 0.45;                  // V, source-referred threshold
    parameter real n      = 1.3    from (0:inf);
    parameter real lambda = 0.1    from [0:inf);   // 1/V

    // Gate capacitances, overlap plus channel share
    parameter real cgs0   = 0.5e-12 from [0:inf);  // F
    parameter real cgsch  = 1e-12   from [0:inf);  // F
    parameter real cgd0   = 0.2e-12 from [0:inf);  // F
    parameter real cgdch  = 0.0     from [0:inf);  // F
    parameter real cgnd   = 0.0     from [0:inf);  // F, VG to VSS wiring

    // Compensation
    parameter real cc     = 7.4e-12 from (0:inf);  // F
    parameter real rz     = 4.2e3   from (0:inf);  // ohm

    real vsg, vsd, slope, forward, reverse, share;

    analog begin
        vsg = V(VIN, VG);
        vsd = V(VIN, VOUT);
        slope = 2.0 * n * $vt;

        // Forward and reverse inversion charges
        forward = `softplus((vsg - vt) / slope);
        reverse = `softplus((vsg - vt - n * vsd) / slope);
        // Length modulation grows with |vsd| either way, so that a
        // reversed channel (VOUT above VIN) never turns its current round
        I(VIN, VOUT) <+ ispec * (forward * forward - reverse * reverse)
                      * (1.0 + lambda * sqrt(vsd * vsd + 1e-6));

        // Channel charge follows the forward inversion charge
        share = `sigmoid((vsg - vt) / slope);
        I(VIN, VG)  <+ ddt(cgs0 * vsg + cgsch * slope * forward);
        I(VG, VOUT) <+ ddt((cgd0 + cgdch * share) * V(VG, VOUT));
        I(VG, VSS)  <+ cgnd * ddt(V(VG, VSS));

        // Miller capacitor in series with the nulling resistor
        I(VG, NULL)   <+ V(VG, NULL) / rz;
        I(NULL, VOUT) <+ cc * ddt(V(NULL, VOUT));
    end
endmodule

// ---------------------------------------------------------------------------
// Feedback divider
// ---------------------------------------------------------------------------

module yelcap_div_va(VOUT, VFB, VSS);
    inout VOUT, VFB, VSS;
    electrical VOUT, VFB, VSS;

    parameter real rtop   = 30e3 from (0:inf);     // ohm
    parameter real rbot   = 30e3 from (0:inf);     // ohm
    parameter real cfb    = 20e-15 from [0:inf);   // F
    parameter real cff    = 0 from [0:inf);        // F, VOUT to VFB
    parameter real gbleed = 0 from [0:inf);        // S, standing load

    analog begin
        I(VOUT, VFB) <+ V(VOUT, VFB) / rtop;
        I(VOUT, VFB) <+ cff * ddt(V(VOUT, VFB));
        I(VFB, VSS)  <+ V(VFB, VSS) / rbot;
        I(VFB, VSS)  <+ cfb * ddt(V(VFB, VSS));
        I(VOUT, VSS) <+ gbleed * V(VOUT, VSS);
    end
endmodule
