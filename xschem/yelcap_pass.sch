v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
L 4 40 -530 1240 -530 {}
L 4 40 -600 1240 -600 {}
T {yelcap_pass.sch  Pass device with Miller compensation} 40 -585 0 0 0.5 0.5 {}
T {compensation} 240 -490 0 0 0.3 0.3 {}
T {pass device} 700 -490 0 0 0.3 0.3 {}
T {RZ near 4.2 kOhm, far above 1/gm2 at
100 uA and 105 C, puts the zero 2.5 to
2.8x the UGF.} 400 -285 0 0 0.2 0.2 {}
T {Cc of 7.3 pF in 5 units keeps the UGF
above 1 MHz at slow_hot with the boost's
own Miller capacitance beside it, so it sits
below the 12 pF first estimate. Bottom plate
on VOUT, still 5x the gate.} 420 -170 0 0 0.2 0.2 {}
T {Pass device of 72 fingers at 10 um, sized for
dropout at slow_hot, VG margin at slow_cold
and VG ceiling at fast_hot. L = 0.18 um, since
at 0.15 um the threshold falls with Vsd and heat
and at fast_hot and 120 uA the gate sat above
the EA output ceiling (0.29 V of Vsg).} 800 -265 0 0 0.2 0.2 {}
N 80 -440 780 -440 {lab=VIN}
N 780 -440 780 -330 {lab=VIN}
N 80 -40 160 -40 {lab=VSS}
N 80 -300 160 -300 {lab=VG}
N 160 -300 320 -300 {lab=VG}
N 320 -300 740 -300 {lab=VG}
N 320 -300 320 -280 {lab=VG}
N 320 -220 320 -200 {lab=NZ}
N 320 -200 320 -180 {lab=NZ}
N 320 -120 320 -100 {lab=VOUT}
N 320 -100 780 -100 {lab=VOUT}
N 780 -270 780 -200 {lab=VOUT}
N 780 -200 780 -100 {lab=VOUT}
N 780 -200 1000 -200 {lab=VOUT}
N 1000 -200 1140 -200 {lab=VOUT}
C {devices/iopin.sym} 80 -440 0 1 {name=p1 lab=VIN}
C {devices/ipin.sym} 80 -300 0 0 {name=p2 lab=VG}
C {devices/opin.sym} 1140 -200 0 0 {name=p3 lab=VOUT}
C {devices/iopin.sym} 80 -40 0 1 {name=p4 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 320 -250 2 0 {name=RZ
W=1.41
L=17
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 340 -250 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l2 sig_type=std_logic lab=NZ}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 -150 0 0 {name=CC
model=cap_mim_m3_1
W=27
L=27
MF=5
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 760 -300 0 0 {name=MP
L=0.18
W=720
nf=72
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -300 0 1 {name=l3 sig_type=std_logic lab=VIN}
