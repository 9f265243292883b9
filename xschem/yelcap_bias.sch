v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
L 4 40 -650 1640 -650 {}
L 4 40 -720 1640 -720 {}
T {yelcap_bias.sch  Constant-gm bias with start-up} 40 -705 0 0 0.5 0.5 {}
T {start-up} 160 -600 0 0 0.3 0.3 {}
T {constant-gm core} 620 -600 0 0 0.3 0.3 {}
T {bias line loads} 1240 -600 0 0 0.3 0.3 {}
T {Start-up pull-up under 1 uA, held at L=8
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
C {devices/iopin.sym} 140 -520 0 1 {name=p1 lab=VIN}
C {devices/iopin.sym} 140 -60 0 1 {name=p2 lab=VSS}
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
C {devices/lab_pin.sym} 180 -420 0 0 {name=l1 sig_type=std_logic lab=VSS}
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
