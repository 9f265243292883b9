Miller loop of ideal elements with p2 and the zero a near doublet
* ---------------------------------------------------------------------------
* poles_doublet.sp  Ideal Miller loop, zero 1.2 times above p2
* ---------------------------------------------------------------------------

.option num_threads=1

* Hand calculation, values as in poles_doublet.op, near Yelcap at 100 uA
*   nulling      Rz - 1/gm2 = 7.4k - 2k                   = +5.4 kOhm
*   zero         1 / (2 pi Cc 5.4k), left half plane      = +5.8946 MHz
*   denominator  d0 + d1 s + d2 s^2 + d3 s^3, with Rz
*     d0 = G1 G2                                          = 1e-11
*     d1 = G1 C2 + G2 C1 + Cc (Rz G1 G2 + G1 + G2 + gm2)  = 2.57147e-15
*     d2 = C1 C2 + Cc (C1 + C2) + Cc Rz (G1 C2 + G2 C1)   = 8.08057e-23
*     d3 = Cc Rz C1 C2                                    = 5.92e-33
*   poles        roots of the cubic / (2 pi)              = 619.00 Hz, 5.0760 MHz, 2.1673 GHz
*   dc gain      gm1 R1 gm2 R2                            = 2500
*   expressions  p2 4.9606 MHz, z 5.8946 MHz, a factor 1.19 apart
* p2 and the zero nearly cancel, so the separated-pole expressions for them
* are out of range.

Vin  in  0   dc 0 ac 1

* First stage, node 1
G1   n1  0   in  0  50u
R1   n1  0   1meg
C1   n1  0   0.01p

* Second stage, node 2
G2   n2  0   n1  0  0.5m
R2   n2  0   100k
C2   n2  0   16p

* Miller capacitor and nulling resistor
Cc   n1  nc  5p
Rz   nc  n2  7.4k

.control
ac dec 50 10 100meg
let loop_gain = v(n2) / v(in)
wrdata poles_doublet.txt loop_gain
.endc

.end
