* ---------------------------------------------------------------------------
* nulling_square_law.spice  Square-law pass with Rz and Cc at the gate
* ---------------------------------------------------------------------------

*> bench   nulling
*> expect  rz_gm  4.008  1%

* Hand calculation
*   The pass conducts Id = 2.5 mA/V2 x (Vsg - 0.4 V)^2 from VIN to VOUT,
*   which crosses 100 uA at Vsg = 0.6 V with gm2 = 5 mA/V2 x 0.2 V = 1 mS.
*   The gate sees Rz = 4 kOhm in series with Cc = 8 pF to VOUT.
*   Cc at 100 MHz   Xc = 1 / (2 pi x 100 MHz x 8 pF)                = 198.9 Ohm
*   real part       1 / Re(Y) = Rz + Xc^2 / Rz                      = 4009.9 Ohm
*   supply          VIN moves -0.375 mV per volt of drive           = -1.5 Ohm
*   read            rz                                              = 4008.4 Ohm
*   figure          rz_gm = 4008.4 Ohm x 1 mS                       = 4.008
* Cc is not quite a short at 100 MHz and lifts the reading 0.25% above Rz,
* close to what the cell's 7.4 pF and 4.2 kOhm give. VIN moves because gm2
* and the gate current return through the 0.5 Ohm source resistance.

.subckt yelcap_pass VIN VG VOUT VSS
Bdrain  VIN  VOUT  I = 2.5m * pow(max(V(VIN, VG) - 0.4, 0), 2)
Rz      VG   mid   4k
Cc      mid  VOUT  8p
.ends yelcap_pass

* Second segment, held off
.subckt yelcap_segment VIN VG VOUT VSS RANGE
Roff  VG  VIN  1g
.ends yelcap_segment
