v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
L 4 40 -1230 3000 -1230 {}
L 4 40 -1300 3000 -1300 {}
T {yelcap_segment.sch  Second pass segment with its range switch} 40 -1285 0 0 0.5 0.5 {}
C {devices/iopin.sym} 100 -1160 0 1 {name=p1 lab=VIN}
C {devices/ipin.sym} 100 -1120 0 0 {name=p2 lab=VG}
C {devices/opin.sym} 100 -1080 0 0 {name=p3 lab=VOUT}
C {devices/iopin.sym} 100 -1040 0 1 {name=p4 lab=VSS}
C {devices/ipin.sym} 100 -1000 0 0 {name=p5 lab=RANGE}
T {range input} 200 -940 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -800 0 0 {name=MIP
L=0.15
W=0.84
nf=1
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
C {devices/lab_pin.sym} 320 -860 0 1 {name=l1 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 320 -740 0 1 {name=l2 sig_type=std_logic lab=RANGE_N}
C {devices/lab_pin.sym} 240 -800 0 0 {name=l3 sig_type=std_logic lab=RANGE}
C {devices/lab_pin.sym} 320 -800 0 1 {name=l4 sig_type=std_logic lab=VIN}
T {Local complement of RANGE on VIN, near
minimum size, since it drives only RJN
and the buffer.} 410 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -620 0 0 {name=MIN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -680 0 1 {name=l5 sig_type=std_logic lab=RANGE_N}
C {devices/lab_pin.sym} 320 -560 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 -620 0 0 {name=l7 sig_type=std_logic lab=RANGE}
C {devices/lab_pin.sym} 320 -620 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {Minimum width. Its load is RJN and one
gate, so speed does not matter.} 410 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=MBP
L=0.15
W=0.84
nf=1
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
C {devices/lab_pin.sym} 320 -460 0 1 {name=l9 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 320 -340 0 1 {name=l10 sig_type=std_logic lab=RANGE_BUF}
C {devices/lab_pin.sym} 240 -400 0 0 {name=l11 sig_type=std_logic lab=RANGE_N}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l12 sig_type=std_logic lab=VIN}
T {Buffer that restores RANGE to the local
VIN ahead of RJ, near minimum size as
the inverter} 410 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -220 0 0 {name=MBN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l13 sig_type=std_logic lab=RANGE_BUF}
C {devices/lab_pin.sym} 320 -160 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 -220 0 0 {name=l15 sig_type=std_logic lab=RANGE_N}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {Minimum width, as MIN} 410 -260 0 0 0.2 0.2 {}
T {switch drive} 760 -940 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 900 -780 0 0 {name=RJ
W=0.35
L=220
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -840 0 1 {name=l17 sig_type=std_logic lab=RANGE_BUF}
C {devices/lab_pin.sym} 900 -720 0 1 {name=l18 sig_type=std_logic lab=JOIN}
C {devices/lab_pin.sym} 880 -780 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {About 200 kOhm, drawn as four 55 um units.
With MCN it delays JOIN by 0.24 to 0.46 us,
and the segment's gate then moves from VIN
to VG over about 0.5 us (VG held, tt,
slow_hot and fast_cold).} 990 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -560 0 0 {name=MCN
L=8
W=45
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -620 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 -500 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 840 -560 0 0 {name=l22 sig_type=std_logic lab=JOIN}
C {devices/lab_pin.sym} 920 -560 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {MOS capacitor of 360 um2, about 3 pF, four
times denser than MIM. Its source and drain
are on VSS, so it is inverted once JOIN
passes Vtn, whatever VG is.} 1010 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 -360 0 0 {name=RJN
W=0.35
L=220
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -420 0 1 {name=l24 sig_type=std_logic lab=RANGE_N}
C {devices/lab_pin.sym} 900 -300 0 1 {name=l25 sig_type=std_logic lab=JOIN_N}
C {devices/lab_pin.sym} 880 -360 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {As RJ, for the PMOS switch} 990 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -160 0 0 {name=MCP
L=8
W=45
nf=3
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
C {devices/lab_pin.sym} 920 -220 0 1 {name=l27 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l28 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 840 -160 0 0 {name=l29 sig_type=std_logic lab=JOIN_N}
C {devices/lab_pin.sym} 920 -160 0 1 {name=l30 sig_type=std_logic lab=VIN}
T {As MCN, but to VIN: inverted once JOIN_N
falls Vtp below VIN. Tied to VIN, it keeps
MTP off under supply ripple in the
standard range.} 1010 -200 0 0 0.2 0.2 {}
T {switch and hold} 1560 -940 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -780 0 0 {name=MTN
L=0.15
W=60
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -840 0 1 {name=l31 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1720 -720 0 1 {name=l32 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 1640 -780 0 0 {name=l33 sig_type=std_logic lab=JOIN}
C {devices/lab_pin.sym} 1720 -780 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {LVT for overdrive at low VG. With MTP it
stays under 0.45 kOhm over the VG of 200 uA
to 20 mA at the five corners, most at slow_hot
near light load: a pole above 350 MHz with the
0.5 to 0.9 pF segment gate and its wiring.} 1810 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -560 0 0 {name=MTP
L=0.25
W=120
nf=8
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
C {devices/lab_pin.sym} 1720 -620 0 1 {name=l35 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 1720 -500 0 1 {name=l36 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1640 -560 0 0 {name=l37 sig_type=std_logic lab=JOIN_N}
C {devices/lab_pin.sym} 1720 -560 0 1 {name=l38 sig_type=std_logic lab=VIN}
T {Carries VG near the EA ceiling. L=0.25, since
at L=0.15 it leaks over 1 uA from the held
gate at fast_hot, and an LVT device over 20 uA.} 1810 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -340 0 0 {name=MPU
L=8
W=0.42
nf=1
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
C {devices/lab_pin.sym} 1720 -400 0 1 {name=l39 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1720 -280 0 1 {name=l40 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 1640 -340 0 0 {name=l41 sig_type=std_logic lab=JOIN}
C {devices/lab_pin.sym} 1720 -340 0 1 {name=l42 sig_type=std_logic lab=VIN}
T {Weak on purpose (about 1.3 uA at tt). A released
gate rises back to VIN over 0.45 to 0.96 us
(VG held, tt, slow_hot and fast_cold), and the segment
current fades rather than steps. Its current also
bounds the overlap with MTP while JOIN moves,
and it holds the gate within 0.1 mV of VIN at
fast_hot.} 1810 -380 0 0 0.2 0.2 {}
T {segment 2} 2360 -940 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -780 0 0 {name=MP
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
C {devices/lab_pin.sym} 2520 -840 0 1 {name=l43 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2520 -720 0 1 {name=l44 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 2440 -780 0 0 {name=l45 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 2520 -780 0 1 {name=l46 sig_type=std_logic lab=VIN}
T {Copy of the pass device of yelcap_pass,
720 um at L=0.18 in 72 fingers, so both
segments run at one current density and
the high range keeps the VG window.} 2610 -820 0 0 0.2 0.2 {}
N 320 -830 320 -860 {lab=VIN}
N 320 -770 320 -740 {lab=RANGE_N}
N 280 -800 240 -800 {lab=RANGE}
N 320 -650 320 -680 {lab=RANGE_N}
N 320 -590 320 -560 {lab=VSS}
N 280 -620 240 -620 {lab=RANGE}
N 320 -430 320 -460 {lab=VIN}
N 320 -370 320 -340 {lab=RANGE_BUF}
N 280 -400 240 -400 {lab=RANGE_N}
N 320 -250 320 -280 {lab=RANGE_BUF}
N 320 -190 320 -160 {lab=VSS}
N 280 -220 240 -220 {lab=RANGE_N}
N 900 -810 900 -840 {lab=RANGE_BUF}
N 900 -750 900 -720 {lab=JOIN}
N 920 -590 920 -620 {lab=VSS}
N 920 -530 920 -500 {lab=VSS}
N 880 -560 840 -560 {lab=JOIN}
N 900 -390 900 -420 {lab=RANGE_N}
N 900 -330 900 -300 {lab=JOIN_N}
N 920 -190 920 -220 {lab=VIN}
N 920 -130 920 -100 {lab=VIN}
N 880 -160 840 -160 {lab=JOIN_N}
N 1720 -810 1720 -840 {lab=VG}
N 1720 -750 1720 -720 {lab=GATE}
N 1680 -780 1640 -780 {lab=JOIN}
N 1720 -590 1720 -620 {lab=GATE}
N 1720 -530 1720 -500 {lab=VG}
N 1680 -560 1640 -560 {lab=JOIN_N}
N 1720 -370 1720 -400 {lab=VIN}
N 1720 -310 1720 -280 {lab=GATE}
N 1680 -340 1640 -340 {lab=JOIN}
N 2520 -810 2520 -840 {lab=VIN}
N 2520 -750 2520 -720 {lab=VOUT}
N 2480 -780 2440 -780 {lab=GATE}
