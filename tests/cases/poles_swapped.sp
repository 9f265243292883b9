Two-pole Miller loop of ideal elements, loads swapped
* ---------------------------------------------------------------------------
* poles_swapped.sp  Ideal Miller loop, slow node at VG, no Rz
* ---------------------------------------------------------------------------

.option num_threads=1

* The loads of poles_two_pole.sp change nodes, so that without Cc the slow
* pole would sit at node 1. The transfer function is unchanged, since d1 and
* d2 are symmetric in the pairs (R1, C1) and (R2, C2):
*   d1 = R1 C1 + R2 C2 + Cc (R1 + R2 + gm2 R1 R2), over R1 R2
*   d2 = C1 C2 + Cc (C1 + C2)
* so the poles are 619.22 Hz and 6.7615 MHz, the zero 159.15 MHz in the
* right half plane and the dc gain 2500, as there. The elements are written
* from the output back.

Cc   n1  n2  5p

* Second stage, node 2
C2   n2  0   1p
R2   n2  0   1meg
G2   n2  0   n1  0  5m

* First stage, node 1
C1   n1  0   100p
R1   n1  0   10k
G1   n1  0   in  0  50u

Vin  in  0   dc 0 ac 1

.control
ac dec 50 10 100meg
let loop_gain = v(n2) / v(in)
wrdata poles_swapped.txt loop_gain
.endc

.end
