v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
L 4 40 -650 2440 -650 {}
L 4 40 -720 2440 -720 {}
T {yelcap_bias.sch  Constant-gm bias with start-up and enable} 40 -705 0 0 0.5 0.5 {}
T {start-up} 160 -600 0 0 0.3 0.3 {}
T {constant-gm core} 620 -600 0 0 0.3 0.3 {}
T {bias line loads} 1240 -600 0 0 0.3 0.3 {}
T {Start-up pull-up under 1 uA, off with EN low. L=8
because the L=20 bin fails its model check at ss.} 230 -480 0 0 0.2 0.2 {}
T {Sense at twice the diode W/L, so it
overpowers MS1 once biased.} 230 -150 0 0 0.2 0.2 {}
T {Start-up injector, off once VBN is up} 390 -230 0 0 0.2 0.2 {}
T {Unit PMOS of the unity mirror, LVT so
the stack fits at 1.62 V and -40 C. L=4 and
64 um2 cut the mismatch sigma of the EA's
tail current fourfold against 4 um2, by
area scaling.} 710 -385 0 0 0.2 0.2 {}
T {Diode setting VBP for the EA tail
and the cascode bias} 1030 -385 0 0 0.2 0.2 {}
T {Unit NMOS diode, long L to match
the EA sinks.} 710 -165 0 0 0.2 0.2 {}
T {Four unit fingers set the drop across RS} 1030 -165 0 0 0.2 0.2 {}
T {About 21 kOhm for 3.4 uA per unit at tt,
so gm tracks 1/RS.} 1060 -125 0 0 0.2 0.2 {}
T {wire load} 1295 -270 0 0 0.2 0.2 {}
T {wire load} 1415 -160 0 0 0.2 0.2 {}
N 140 -520 220 -520 {lab=VIN}
N 220 -520 700 -520 {lab=VIN}
N 700 -520 1020 -520 {lab=VIN}
N 220 -520 220 -450 {lab=VIN}
N 700 -520 700 -450 {lab=VIN}
N 1020 -520 1020 -450 {lab=VIN}
N 140 -60 220 -60 {lab=VSS}
N 220 -60 700 -60 {lab=VSS}
N 700 -60 1020 -60 {lab=VSS}
N 1020 -60 1040 -60 {lab=VSS}
N 1040 -60 1280 -60 {lab=VSS}
N 1280 -60 1400 -60 {lab=VSS}
N 220 -170 220 -60 {lab=VSS}
N 700 -170 700 -60 {lab=VSS}
N 1020 -70 1020 -60 {lab=VSS}
N 1040 -100 1040 -60 {lab=VSS}
N 1280 -260 1280 -60 {lab=VSS}
N 1400 -150 1400 -60 {lab=VSS}
N 220 -390 220 -310 {lab=SU}
N 220 -310 220 -230 {lab=SU}
N 220 -310 280 -310 {lab=SU}
N 280 -310 340 -310 {lab=SU}
N 380 -340 380 -370 {lab=VBP}
N 380 -280 380 -250 {lab=VBN}
N 700 -390 700 -290 {lab=VBN}
N 700 -290 700 -230 {lab=VBN}
N 660 -200 630 -200 {lab=VBN}
N 630 -200 630 -290 {lab=VBN}
N 630 -290 700 -290 {lab=VBN}
N 1020 -390 1020 -340 {lab=VBP}
N 1020 -340 1020 -230 {lab=VBP}
N 980 -420 950 -420 {lab=VBP}
N 950 -420 950 -340 {lab=VBP}
N 950 -340 1020 -340 {lab=VBP}
N 1020 -340 1280 -340 {lab=VBP}
N 1280 -340 1520 -340 {lab=VBP}
N 1280 -340 1280 -320 {lab=VBP}
N 1020 -170 1020 -150 {lab=NS}
N 1020 -150 1020 -130 {lab=NS}
N 1340 -240 1400 -240 {lab=VBN}
N 1400 -240 1520 -240 {lab=VBN}
N 1400 -240 1400 -210 {lab=VBN}
N 1700 -400 1760 -400 {lab=EN}
N 1760 -450 1760 -400 {lab=EN}
N 1760 -400 1760 -360 {lab=EN}
N 1800 -420 1800 -400 {lab=EN_N}
N 1800 -400 1800 -390 {lab=EN_N}
N 1800 -400 1840 -400 {lab=EN_N}
C {devices/iopin.sym} 140 -520 0 1 {name=p1 lab=VIN}
C {devices/iopin.sym} 140 -60 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 1700 -400 0 0 {name=p5 lab=EN}
C {devices/opin.sym} 1520 -340 0 0 {name=p3 lab=VBP}
C {devices/opin.sym} 1520 -240 0 0 {name=p4 lab=VBN}
C {sky130_fd_pr/pfet_01v8.sym} 200 -420 0 0 {name=MS1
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
C {devices/lab_pin.sym} 180 -420 0 0 {name=l1 sig_type=std_logic lab=EN_N}
C {devices/lab_pin.sym} 220 -420 0 1 {name=l2 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -200 0 0 {name=MS2
L=1
W=4
nf=1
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
C {devices/lab_pin.sym} 180 -200 0 0 {name=l3 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 -310 0 0 {name=l5 sig_type=std_logic lab=SU}
C {sky130_fd_pr/nfet_01v8.sym} 360 -310 0 0 {name=MS3
L=1
W=1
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
C {devices/lab_pin.sym} 380 -370 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l7 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 380 -310 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 -420 0 0 {name=MP1
L=4
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -420 0 0 {name=l9 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 700 -420 0 1 {name=l10 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -420 0 0 {name=MP2
L=4
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -420 0 1 {name=l11 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 -200 0 0 {name=MN1
L=2
W=4
nf=1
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
C {devices/lab_pin.sym} 700 -200 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 -290 0 1 {name=l13 sig_type=std_logic lab=VBN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -200 0 0 {name=MN2
L=2
W=16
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
C {devices/lab_pin.sym} 980 -200 0 0 {name=l14 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 -150 0 0 {name=l16 sig_type=std_logic lab=NS}
C {sky130_fd_pr/res_high_po.sym} 1020 -100 2 0 {name=RS
W=1.41
L=90
model=res_high_po
spiceprefix=X
mult=1}
C {devices/capa.sym} 1280 -290 0 0 {name=Cw_vbp
m=1
value=50f}
C {devices/lab_pin.sym} 1340 -240 0 0 {name=l17 sig_type=std_logic lab=VBN}
C {devices/capa.sym} 1400 -180 0 0 {name=Cw_vbn
m=1
value=50f}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -450 0 0 {name=MIP
L=0.5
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
C {devices/lab_pin.sym} 1800 -480 0 1 {name=l101 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1800 -450 0 1 {name=l102 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -360 0 0 {name=MIN
L=0.5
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
C {devices/lab_pin.sym} 1800 -330 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1800 -360 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1840 -400 0 1 {name=l105 sig_type=std_logic lab=EN_N}
C {sky130_fd_pr/pfet_01v8.sym} 1980 -450 0 0 {name=MXP
L=1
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
C {devices/lab_pin.sym} 1960 -450 0 0 {name=l106 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2000 -480 0 1 {name=l107 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2000 -450 0 1 {name=l108 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2000 -420 0 1 {name=l109 sig_type=std_logic lab=VBP}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -200 0 0 {name=MXN
L=1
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
C {devices/lab_pin.sym} 1960 -200 0 0 {name=l110 sig_type=std_logic lab=EN_N}
C {devices/lab_pin.sym} 2000 -230 0 1 {name=l111 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2000 -200 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2000 -170 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -80 0 0 {name=MS4
L=1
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
C {devices/lab_pin.sym} 1960 -80 0 0 {name=l114 sig_type=std_logic lab=EN_N}
C {devices/lab_pin.sym} 2000 -110 0 1 {name=l115 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 2000 -80 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2000 -50 0 1 {name=l117 sig_type=std_logic lab=VSS}
T {enable} 1700 -600 0 0 0.3 0.3 {}
T {Local EN_N on VIN for MS1, MS4 and MXN.
L=0.5 holds its leakage to nanoamps with
EN low. Its load is about 40 fF of gates.} 1700 -290 0 0 0.2 0.2 {}
T {Holds VBP at VIN with EN low. Minimum W
adds 0.4 fF to VBP, and L=1 keeps its off
leakage to ppm of the bias current at
fast_hot.} 2080 -490 0 0 0.2 0.2 {}
T {Holds VBN at VSS with EN low, sized
as MXP for 0.5 fF on VBN.} 2080 -220 0 0 0.2 0.2 {}
T {Holds SU low with EN low, so that MS3
cannot inject. Off with EN high, and its
leakage is far below the pull-up of MS1.} 2080 -100 0 0 0.2 0.2 {}
