Two-pole Miller loop of ideal elements
* ---------------------------------------------------------------------------
* poles_two_pole.sp  Ideal Miller loop, slow node at VOUT, no Rz
* ---------------------------------------------------------------------------

.option num_threads=1

* Hand calculation, values as in poles_two_pole.op (Rz = 0)
*   denominator  d0 + d1 s + d2 s^2
*     d0 = G1 G2                                          = 1e-10
*     d1 = G1 C2 + G2 C1 + Cc (G1 + G2 + gm2)             = 2.5705e-14
*     d2 = C1 C2 + Cc (C1 + C2)                           = 6.05e-22
*   poles        roots of the quadratic / (2 pi)          = 619.22 Hz, 6.7615 MHz
*   zero         gm2 / Cc / (2 pi), right half plane      = 159.15 MHz
*   dc gain      gm1 R1 gm2 R2                            = 2500
*   expressions  p1 636.62 Hz (1.0281 x), p2 6.5767 MHz (0.9727 x)

Vin  in  0   dc 0 ac 1

* First stage, node 1
G1   n1  0   in  0  50u
R1   n1  0   1meg
C1   n1  0   1p

* Second stage, node 2
G2   n2  0   n1  0  5m
R2   n2  0   10k
C2   n2  0   100p

* Miller capacitor
Cc   n1  n2  5p

.control
ac dec 50 10 100meg
let loop_gain = v(n2) / v(in)
wrdata poles_two_pole.txt loop_gain
.endc

.end
