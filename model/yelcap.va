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
    parameter real theta  = 0.0    from [0:inf);   // mobility reduction with inversion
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
                      / (1.0 + theta * forward)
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
// Second pass segment of the high range, joined by RANGE
// ---------------------------------------------------------------------------

module yelcap_segment_va(VIN, VG, VOUT, VSS, RANGE);
    inout VIN, VG, VOUT, VSS, RANGE;
    electrical VIN, VG, VOUT, VSS, RANGE;
    electrical JOIN, GATE;

    // Channel and gate capacitances, as the pass device's (the same size)
    parameter real ispec  = 1e-3   from (0:inf);   // A
    parameter real vt     = 0.45;                  // V
    parameter real n      = 1.3    from (0:inf);
    parameter real theta  = 0.0    from [0:inf);   // mobility reduction with inversion
    parameter real lambda = 0.1    from [0:inf);   // 1/V
    parameter real cgs0   = 0.5e-12 from [0:inf);  // F
    parameter real cgsch  = 1e-12   from [0:inf);  // F
    parameter real cgd0   = 0.2e-12 from [0:inf);  // F
    parameter real cgdch  = 0.0     from [0:inf);  // F
    parameter real cgnd   = 0.0     from [0:inf);  // F, gate to VSS: switch, pull-up and wiring

    // Range switch
    parameter real tjoin  = 0.4e-6 from (0:inf);   // s, RANGE to the switch's control
    parameter real ron    = 100    from (0:inf);   // ohm, VG to the segment gate, joined
    parameter real roff   = 1e6    from (0:inf);   // ohm, segment gate to VIN, held off
    parameter real vlogic = 0.05   from (0:inf);   // V, width of the RANGE threshold at VIN / 2
    parameter real cin    = 5e-15  from [0:inf);   // F, RANGE to VSS

    localparam real rstate = 1e3;

    real range, joined, vsg, vsd, slope, forward, reverse, share;

    analog begin
        // RANGE read against half the supply, then the control's delay
        // as one time constant: JOIN runs from 0 (held off) to 1 (joined)
        range = `sigmoid((V(RANGE, VSS) - V(VIN, VSS) / 2) / vlogic);
        I(JOIN, VSS) <+ (V(JOIN, VSS) - range) / rstate;
        I(JOIN, VSS) <+ tjoin / rstate * ddt(V(JOIN, VSS));
        joined = `sigmoid((V(JOIN, VSS) - 0.5) / 0.05);

        // Switch from VG, and the pull-up that holds the gate off
        I(VG, GATE)  <+ joined * V(VG, GATE) / ron;
        I(VIN, GATE) <+ (1.0 - joined) * V(VIN, GATE) / roff;

        // Channel and gate charge, as in yelcap_pass_va
        vsg = V(VIN, GATE);
        vsd = V(VIN, VOUT);
        slope = 2.0 * n * $vt;
        forward = `softplus((vsg - vt) / slope);
        reverse = `softplus((vsg - vt - n * vsd) / slope);
        I(VIN, VOUT) <+ ispec * (forward * forward - reverse * reverse)
                      / (1.0 + theta * forward)
                      * (1.0 + lambda * sqrt(vsd * vsd + 1e-6));
        share = `sigmoid((vsg - vt) / slope);
        I(VIN, GATE)  <+ ddt(cgs0 * vsg + cgsch * slope * forward);
        I(GATE, VOUT) <+ ddt((cgd0 + cgdch * share) * V(GATE, VOUT));
        I(GATE, VSS)  <+ cgnd * ddt(V(GATE, VSS));

        I(RANGE, VSS) <+ cin * ddt(V(RANGE, VSS));
    end
endmodule

// ---------------------------------------------------------------------------
// Feedback divider with its 5-bit trim
// ---------------------------------------------------------------------------

module yelcap_div_va(VIN, VOUT, VFB, VSS, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4);
    inout VIN, VOUT, VFB, VSS, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4;
    electrical VIN, VOUT, VFB, VSS, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4;

    parameter real rtotal = 60e3 from (0:inf);     // ohm, VOUT to VSS
    parameter real ratio0 = 0.49 from (0:1);       // VFB / VOUT at code 0
    parameter real rstep  = 6e-4 from (-0.1:0.1);  // change of the ratio for each code
    parameter real cfb    = 20e-15 from [0:inf);   // F
    parameter real cff    = 0 from [0:inf);        // F, VOUT to VFB
    parameter real gbleed = 0 from [0:inf);        // S, standing load
    parameter real vlogic = 0.05 from (0:inf);     // V, width of each bit's threshold at VIN / 2
    parameter real cin    = 5e-15 from [0:inf);    // F, each TRIM pin to VSS

    real half, code, ratio, rtop, rbot;

    analog begin
        // Code from the five pins, each read against half the supply
        half = V(VIN, VSS) / 2;
        code =  1.0 * `sigmoid((V(TRIM0, VSS) - half) / vlogic)
              + 2.0 * `sigmoid((V(TRIM1, VSS) - half) / vlogic)
              + 4.0 * `sigmoid((V(TRIM2, VSS) - half) / vlogic)
              + 8.0 * `sigmoid((V(TRIM3, VSS) - half) / vlogic)
              + 16.0 * `sigmoid((V(TRIM4, VSS) - half) / vlogic);

        // The tap moves along the string, which keeps its total resistance
        ratio = ratio0 + rstep * code;
        rbot  = rtotal * ratio;
        rtop  = rtotal * (1.0 - ratio);

        I(VOUT, VFB) <+ V(VOUT, VFB) / rtop;
        I(VOUT, VFB) <+ cff * ddt(V(VOUT, VFB));
        I(VFB, VSS)  <+ V(VFB, VSS) / rbot;
        I(VFB, VSS)  <+ cfb * ddt(V(VFB, VSS));
        I(VOUT, VSS) <+ gbleed * V(VOUT, VSS);

        I(TRIM0, VSS) <+ cin * ddt(V(TRIM0, VSS));
        I(TRIM1, VSS) <+ cin * ddt(V(TRIM1, VSS));
        I(TRIM2, VSS) <+ cin * ddt(V(TRIM2, VSS));
        I(TRIM3, VSS) <+ cin * ddt(V(TRIM3, VSS));
        I(TRIM4, VSS) <+ cin * ddt(V(TRIM4, VSS));
    end
endmodule
