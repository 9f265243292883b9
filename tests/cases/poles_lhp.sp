Miller loop of ideal elements with a left-half-plane zero
* ---------------------------------------------------------------------------
* poles_lhp.sp  Ideal Miller loop, Rz above 1/gm2
* ---------------------------------------------------------------------------

.option num_threads=1

* Hand calculation, values as in poles_lhp.op
*   nulling      Rz - 1/gm2 = 3k - 2k                     = +1 kOhm
*   zero         1 / (2 pi Cc 1k), left half plane        = +31.831 MHz
*   denominator  d0 + d1 s + d2 s^2 + d3 s^3, with Rz
*     d0 = G1 G2                                          = 1e-11
*     d1 = G1 C2 + G2 C1 + Cc (Rz G1 G2 + G1 + G2 + gm2)  = 2.56525e-15
*     d2 = C1 C2 + Cc (C1 + C2) + Cc Rz (G1 C2 + G2 C1)   = 5.03015e-23
*     d3 = Cc Rz C1 C2                                    = 1.5e-33
*   poles        roots of the cubic / (2 pi)              = 620.47 Hz, 8.1283 MHz, 5.329 GHz
*   dc gain      gm1 R1 gm2 R2                            = 2500
*   expressions  p1 636.62 Hz (1.0260 x), p2 7.9339 MHz (0.9761 x)
* C1 is small so that the third pole, from Rz and C1, stays 350 times above
* the top of the fitting band; it still moves the fitted zero by under 1%.

Vin  in  0   dc 0 ac 1

* First stage, node 1
G1   n1  0   in  0  50u
R1   n1  0   1meg
C1   n1  0   0.01p

* Second stage, node 2
G2   n2  0   n1  0  0.5m
R2   n2  0   100k
C2   n2  0   10p

* Miller capacitor and nulling resistor
Cc   n1  nc  5p
Rz   nc  n2  3k

.control
ac dec 50 10 100meg
let loop_gain = v(n2) / v(in)
wrdata poles_lhp.txt loop_gain
.endc

.end
