v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
L 4 40 -1650 3000 -1650 {}
L 4 40 -1720 3000 -1720 {}
T {yelcap_supervisor.sch  Power-on reset, enable and VG pull-up} 40 -1705 0 0 0.5 0.5 {}
C {devices/iopin.sym} 140 -1560 0 1 {name=p1 lab=VIN}
C {devices/iopin.sym} 140 -1520 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 140 -1480 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} 140 -1440 0 1 {name=p4 lab=VG}
C {devices/opin.sym} 140 -1400 0 0 {name=p5 lab=POR_N}
T {VIN divider} 260 -1610 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 300 -1380 0 0 {name=RS1
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -1410 0 1 {name=l1 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 300 -1350 0 1 {name=l2 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 280 -1380 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 -1250 0 0 {name=RS2
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -1280 0 1 {name=l4 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 300 -1220 0 1 {name=l5 sig_type=std_logic lab=HYS}
C {devices/lab_pin.sym} 280 -1250 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 -1120 0 0 {name=RU1
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -1150 0 1 {name=l7 sig_type=std_logic lab=HYS}
C {devices/lab_pin.sym} 300 -1090 0 1 {name=l8 sig_type=std_logic lab=U1}
C {devices/lab_pin.sym} 280 -1120 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 -990 0 0 {name=RU2
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -1020 0 1 {name=l10 sig_type=std_logic lab=U1}
C {devices/lab_pin.sym} 300 -960 0 1 {name=l11 sig_type=std_logic lab=U2}
C {devices/lab_pin.sym} 280 -990 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 -860 0 0 {name=RU3
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -890 0 1 {name=l13 sig_type=std_logic lab=U2}
C {devices/lab_pin.sym} 300 -830 0 1 {name=l14 sig_type=std_logic lab=U3}
C {devices/lab_pin.sym} 280 -860 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 -730 0 0 {name=RU4
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -760 0 1 {name=l16 sig_type=std_logic lab=U3}
C {devices/lab_pin.sym} 300 -700 0 1 {name=l17 sig_type=std_logic lab=U4}
C {devices/lab_pin.sym} 280 -730 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 -600 0 0 {name=RU5
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -630 0 1 {name=l19 sig_type=std_logic lab=U4}
C {devices/lab_pin.sym} 300 -570 0 1 {name=l20 sig_type=std_logic lab=U5}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 -470 0 0 {name=RU6
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -500 0 1 {name=l22 sig_type=std_logic lab=U5}
C {devices/lab_pin.sym} 300 -440 0 1 {name=l23 sig_type=std_logic lab=U6}
C {devices/lab_pin.sym} 280 -470 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 -340 0 0 {name=RU7
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -370 0 1 {name=l25 sig_type=std_logic lab=U6}
C {devices/lab_pin.sym} 300 -310 0 1 {name=l26 sig_type=std_logic lab=U7}
C {devices/lab_pin.sym} 280 -340 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 -1380 0 0 {name=RU8
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 -1410 0 1 {name=l28 sig_type=std_logic lab=U7}
C {devices/lab_pin.sym} 420 -1350 0 1 {name=l29 sig_type=std_logic lab=U8}
C {devices/lab_pin.sym} 400 -1380 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 -1250 0 0 {name=RU9
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 -1280 0 1 {name=l31 sig_type=std_logic lab=U8}
C {devices/lab_pin.sym} 420 -1220 0 1 {name=l32 sig_type=std_logic lab=DIV}
C {devices/lab_pin.sym} 400 -1250 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 -1120 0 0 {name=RB1
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 -1150 0 1 {name=l34 sig_type=std_logic lab=DIV}
C {devices/lab_pin.sym} 420 -1090 0 1 {name=l35 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 400 -1120 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 -990 0 0 {name=RB2
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 -1020 0 1 {name=l37 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 420 -960 0 1 {name=l38 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 400 -990 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 -860 0 0 {name=RB3
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 -890 0 1 {name=l40 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 420 -830 0 1 {name=l41 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 400 -860 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 -730 0 0 {name=RB4
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 -760 0 1 {name=l43 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 420 -700 0 1 {name=l44 sig_type=std_logic lab=B4}
C {devices/lab_pin.sym} 400 -730 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 -600 0 0 {name=RB5
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l46 sig_type=std_logic lab=B4}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l47 sig_type=std_logic lab=B5}
C {devices/lab_pin.sym} 400 -600 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 -470 0 0 {name=RB6
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 -500 0 1 {name=l49 sig_type=std_logic lab=B5}
C {devices/lab_pin.sym} 420 -440 0 1 {name=l50 sig_type=std_logic lab=B6}
C {devices/lab_pin.sym} 400 -470 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 -340 0 0 {name=RB7
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l52 sig_type=std_logic lab=B6}
C {devices/lab_pin.sym} 420 -310 0 1 {name=l53 sig_type=std_logic lab=B7}
C {devices/lab_pin.sym} 400 -340 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 540 -1380 0 0 {name=RB8
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 540 -1410 0 1 {name=l55 sig_type=std_logic lab=B7}
C {devices/lab_pin.sym} 540 -1350 0 1 {name=l56 sig_type=std_logic lab=B8}
C {devices/lab_pin.sym} 520 -1380 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 540 -1250 0 0 {name=RB9
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 540 -1280 0 1 {name=l58 sig_type=std_logic lab=B8}
C {devices/lab_pin.sym} 540 -1220 0 1 {name=l59 sig_type=std_logic lab=B9}
C {devices/lab_pin.sym} 520 -1250 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 540 -1120 0 0 {name=RB10
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 540 -1150 0 1 {name=l61 sig_type=std_logic lab=B9}
C {devices/lab_pin.sym} 540 -1090 0 1 {name=l62 sig_type=std_logic lab=B10}
C {devices/lab_pin.sym} 520 -1120 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 540 -990 0 0 {name=RB11
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 540 -1020 0 1 {name=l64 sig_type=std_logic lab=B10}
C {devices/lab_pin.sym} 540 -960 0 1 {name=l65 sig_type=std_logic lab=B11}
C {devices/lab_pin.sym} 520 -990 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 540 -860 0 0 {name=RB12
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 540 -890 0 1 {name=l67 sig_type=std_logic lab=B11}
C {devices/lab_pin.sym} 540 -830 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 -860 0 0 {name=l69 sig_type=std_logic lab=VSS}
T {Units of 0.35 x 250 um, 244 kOhm at tt. MD's gate
is VIN x 12/23 up to the release and VIN x 12/21
once MH shorts RS1 and RS2. The ratios are unit
counts, so the sheet resistance cancels. 5.6 MOhm
draws 0.35 uA at 1.8 V.} 260 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -1500 0 0 {name=MH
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -1500 0 0 {name=l70 sig_type=std_logic lab=UP_N}
C {devices/lab_pin.sym} 720 -1500 0 1 {name=l71 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 720 -1530 0 1 {name=l72 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 720 -1470 0 1 {name=l73 sig_type=std_logic lab=HYS}
T {Divider hysteresis: on once
released, so VIN must fall a
further 9% to re-enter reset} 750 -1560 0 0 0.2 0.2 {}
T {detector} 960 -1610 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -1380 0 0 {name=RL1
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -1410 0 1 {name=l74 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1000 -1350 0 1 {name=l75 sig_type=std_logic lab=L1}
C {devices/lab_pin.sym} 980 -1380 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 -1250 0 0 {name=RL2
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -1280 0 1 {name=l77 sig_type=std_logic lab=L1}
C {devices/lab_pin.sym} 1000 -1220 0 1 {name=l78 sig_type=std_logic lab=L2}
C {devices/lab_pin.sym} 980 -1250 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 -1120 0 0 {name=RL3
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -1150 0 1 {name=l80 sig_type=std_logic lab=L2}
C {devices/lab_pin.sym} 1000 -1090 0 1 {name=l81 sig_type=std_logic lab=L3}
C {devices/lab_pin.sym} 980 -1120 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 -990 0 0 {name=RL4
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -1020 0 1 {name=l83 sig_type=std_logic lab=L3}
C {devices/lab_pin.sym} 1000 -960 0 1 {name=l84 sig_type=std_logic lab=L4}
C {devices/lab_pin.sym} 980 -990 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 -860 0 0 {name=RL5
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -890 0 1 {name=l86 sig_type=std_logic lab=L4}
C {devices/lab_pin.sym} 1000 -830 0 1 {name=l87 sig_type=std_logic lab=L5}
C {devices/lab_pin.sym} 980 -860 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 -730 0 0 {name=RL6
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -760 0 1 {name=l89 sig_type=std_logic lab=L5}
C {devices/lab_pin.sym} 1000 -700 0 1 {name=l90 sig_type=std_logic lab=L6}
C {devices/lab_pin.sym} 980 -730 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 -600 0 0 {name=RL7
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -630 0 1 {name=l92 sig_type=std_logic lab=L6}
C {devices/lab_pin.sym} 1000 -570 0 1 {name=l93 sig_type=std_logic lab=L7}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 -470 0 0 {name=RL8
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -500 0 1 {name=l95 sig_type=std_logic lab=L7}
C {devices/lab_pin.sym} 1000 -440 0 1 {name=l96 sig_type=std_logic lab=L8}
C {devices/lab_pin.sym} 980 -470 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 -340 0 0 {name=RL9
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -370 0 1 {name=l98 sig_type=std_logic lab=L8}
C {devices/lab_pin.sym} 1000 -310 0 1 {name=l99 sig_type=std_logic lab=L9}
C {devices/lab_pin.sym} 980 -340 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1120 -1380 0 0 {name=RL10
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1120 -1410 0 1 {name=l101 sig_type=std_logic lab=L9}
C {devices/lab_pin.sym} 1120 -1350 0 1 {name=l102 sig_type=std_logic lab=L10}
C {devices/lab_pin.sym} 1100 -1380 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1120 -1250 0 0 {name=RL11
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1120 -1280 0 1 {name=l104 sig_type=std_logic lab=L10}
C {devices/lab_pin.sym} 1120 -1220 0 1 {name=l105 sig_type=std_logic lab=L11}
C {devices/lab_pin.sym} 1100 -1250 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1120 -1120 0 0 {name=RL12
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1120 -1150 0 1 {name=l107 sig_type=std_logic lab=L11}
C {devices/lab_pin.sym} 1120 -1090 0 1 {name=l108 sig_type=std_logic lab=L12}
C {devices/lab_pin.sym} 1100 -1120 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1120 -990 0 0 {name=RL13
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1120 -1020 0 1 {name=l110 sig_type=std_logic lab=L12}
C {devices/lab_pin.sym} 1120 -960 0 1 {name=l111 sig_type=std_logic lab=L13}
C {devices/lab_pin.sym} 1100 -990 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1120 -860 0 0 {name=RL14
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1120 -890 0 1 {name=l113 sig_type=std_logic lab=L13}
C {devices/lab_pin.sym} 1120 -830 0 1 {name=l114 sig_type=std_logic lab=L14}
C {devices/lab_pin.sym} 1100 -860 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1120 -730 0 0 {name=RL15
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1120 -760 0 1 {name=l116 sig_type=std_logic lab=L14}
C {devices/lab_pin.sym} 1120 -700 0 1 {name=l117 sig_type=std_logic lab=L15}
C {devices/lab_pin.sym} 1100 -730 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1120 -600 0 0 {name=RL16
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1120 -630 0 1 {name=l119 sig_type=std_logic lab=L15}
C {devices/lab_pin.sym} 1120 -570 0 1 {name=l120 sig_type=std_logic lab=L16}
C {devices/lab_pin.sym} 1100 -600 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1120 -470 0 0 {name=RL17
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1120 -500 0 1 {name=l122 sig_type=std_logic lab=L16}
C {devices/lab_pin.sym} 1120 -440 0 1 {name=l123 sig_type=std_logic lab=L17}
C {devices/lab_pin.sym} 1100 -470 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1120 -340 0 0 {name=RL18
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1120 -370 0 1 {name=l125 sig_type=std_logic lab=L17}
C {devices/lab_pin.sym} 1120 -310 0 1 {name=l126 sig_type=std_logic lab=LOAD}
C {devices/lab_pin.sym} 1100 -340 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1240 -1380 0 0 {name=RF1
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1240 -1410 0 1 {name=l128 sig_type=std_logic lab=LOAD}
C {devices/lab_pin.sym} 1240 -1350 0 1 {name=l129 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 1220 -1380 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1240 -1250 0 0 {name=RF2
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1240 -1280 0 1 {name=l131 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 1240 -1220 0 1 {name=l132 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 1220 -1250 0 0 {name=l133 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1240 -1120 0 0 {name=RF3
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1240 -1150 0 1 {name=l134 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 1240 -1090 0 1 {name=l135 sig_type=std_logic lab=F3}
C {devices/lab_pin.sym} 1220 -1120 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1240 -990 0 0 {name=RF4
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1240 -1020 0 1 {name=l137 sig_type=std_logic lab=F3}
C {devices/lab_pin.sym} 1240 -960 0 1 {name=l138 sig_type=std_logic lab=F4}
C {devices/lab_pin.sym} 1220 -990 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1240 -860 0 0 {name=RF5
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1240 -890 0 1 {name=l140 sig_type=std_logic lab=F4}
C {devices/lab_pin.sym} 1240 -830 0 1 {name=l141 sig_type=std_logic lab=F5}
C {devices/lab_pin.sym} 1220 -860 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1240 -730 0 0 {name=RF6
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1240 -760 0 1 {name=l143 sig_type=std_logic lab=F5}
C {devices/lab_pin.sym} 1240 -700 0 1 {name=l144 sig_type=std_logic lab=TRIP}
C {devices/lab_pin.sym} 1220 -730 0 0 {name=l145 sig_type=std_logic lab=VSS}
T {Load on TRIP, the same units. Until the release
MB shorts RL1 to RL18, so RF1 to RF6 alone (1.5 MOhm)
set MD's current at the release near 0.4 uA and
TRIP follows a fast ramp. Released, all 24 (5.9 MOhm)
hold 0.3 uA at 1.8 V and set the reset entry. With
no threshold the load keeps TRIP at VIN at 0.5 V.} 960 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 -1500 0 0 {name=MB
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1400 -1500 0 0 {name=l146 sig_type=std_logic lab=POR_N}
C {devices/lab_pin.sym} 1440 -1500 0 1 {name=l147 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1440 -1530 0 1 {name=l148 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1440 -1470 0 1 {name=l149 sig_type=std_logic lab=LOAD}
T {LVT, so that it conducts from VIN = 0.3 V. On
while POR_N is low, so the all-zero state at
power-up holds itself in reset; the release
turns it off and snaps TRIP low.} 1480 -1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -1000 0 0 {name=MD
L=4
W=1.6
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
C {devices/lab_pin.sym} 1400 -1000 0 0 {name=l150 sig_type=std_logic lab=DIV}
C {devices/lab_pin.sym} 1440 -1000 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1440 -1030 0 1 {name=l152 sig_type=std_logic lab=TRIP}
C {devices/lab_pin.sym} 1440 -970 0 1 {name=l153 sig_type=std_logic lab=VSS}
T {The one threshold of the release. W/L 0.4 runs
0.4 uA near 1 uA per unit W/L, where the
corners spread least; 6.4 um2 for the mismatch
rows.} 1480 -1060 0 0 0.2 0.2 {}
T {output stage} 1960 -1610 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -1480 0 0 {name=MP1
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 -1480 0 0 {name=l154 sig_type=std_logic lab=TRIP}
C {devices/lab_pin.sym} 2020 -1480 0 1 {name=l155 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2020 -1510 0 1 {name=l156 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2020 -1450 0 1 {name=l157 sig_type=std_logic lab=UP}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -1360 0 0 {name=MN1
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 -1360 0 0 {name=l158 sig_type=std_logic lab=TRIP}
C {devices/lab_pin.sym} 2020 -1360 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 -1390 0 1 {name=l160 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 2020 -1330 0 1 {name=l161 sig_type=std_logic lab=VSS}
T {Threshold held low, so that a TRIP
still charging on a 2 us ramp reads
high at VIN = 0.5 V} 2060 -1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -1180 0 0 {name=MP2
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
C {devices/lab_pin.sym} 1980 -1180 0 0 {name=l162 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 2020 -1180 0 1 {name=l163 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2020 -1210 0 1 {name=l164 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2020 -1150 0 1 {name=l165 sig_type=std_logic lab=UP_N}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -1060 0 0 {name=MN2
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
C {devices/lab_pin.sym} 1980 -1060 0 0 {name=l166 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 2020 -1060 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 -1090 0 1 {name=l168 sig_type=std_logic lab=UP_N}
C {devices/lab_pin.sym} 2020 -1030 0 1 {name=l169 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -880 0 0 {name=MP3
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 1980 -880 0 0 {name=l170 sig_type=std_logic lab=UP_N}
C {devices/lab_pin.sym} 2020 -880 0 1 {name=l171 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2020 -910 0 1 {name=l172 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2020 -850 0 1 {name=l173 sig_type=std_logic lab=POR_N}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -760 0 0 {name=MN3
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 -760 0 0 {name=l174 sig_type=std_logic lab=UP_N}
C {devices/lab_pin.sym} 2020 -760 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 -790 0 1 {name=l176 sig_type=std_logic lab=POR_N}
C {devices/lab_pin.sym} 2020 -730 0 1 {name=l177 sig_type=std_logic lab=VSS}
T {Drives the register's
reset pin and its route} 2060 -840 0 0 0.2 0.2 {}
T {enable} 2510 -1610 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2550 -1480 0 0 {name=MP4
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
C {devices/lab_pin.sym} 2530 -1480 0 0 {name=l178 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2570 -1480 0 1 {name=l179 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2570 -1510 0 1 {name=l180 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2570 -1450 0 1 {name=l181 sig_type=std_logic lab=EN_N}
C {sky130_fd_pr/nfet_01v8.sym} 2550 -1360 0 0 {name=MN4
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
C {devices/lab_pin.sym} 2530 -1360 0 0 {name=l182 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2570 -1360 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2570 -1390 0 1 {name=l184 sig_type=std_logic lab=EN_N}
C {devices/lab_pin.sym} 2570 -1330 0 1 {name=l185 sig_type=std_logic lab=VSS}
T {EN's complement, the
pin's one gate} 2610 -1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2550 -1180 0 0 {name=MP5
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
C {devices/lab_pin.sym} 2530 -1180 0 0 {name=l186 sig_type=std_logic lab=EN_N}
C {devices/lab_pin.sym} 2570 -1180 0 1 {name=l187 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2570 -1210 0 1 {name=l188 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2570 -1150 0 1 {name=l189 sig_type=std_logic lab=EN_BUF}
C {sky130_fd_pr/nfet_01v8.sym} 2550 -1060 0 0 {name=MN5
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
C {devices/lab_pin.sym} 2530 -1060 0 0 {name=l190 sig_type=std_logic lab=EN_N}
C {devices/lab_pin.sym} 2570 -1060 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2570 -1090 0 1 {name=l192 sig_type=std_logic lab=EN_BUF}
C {devices/lab_pin.sym} 2570 -1030 0 1 {name=l193 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2550 -880 0 0 {name=MPU
L=0.35
W=1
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
C {devices/lab_pin.sym} 2530 -880 0 0 {name=l194 sig_type=std_logic lab=EN_BUF}
C {devices/lab_pin.sym} 2570 -880 0 1 {name=l195 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2570 -910 0 1 {name=l196 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2570 -850 0 1 {name=l197 sig_type=std_logic lab=VG}
T {VG pull-up, on with EN low. 1 um by 0.35:
pA off at fast_hot (tens of nA at 0.15)
and 0.5 fF on VG; near 8 kOhm on, so it
lifts the pass gates to VIN well within
the shutdown entry.} 2610 -940 0 0 0.2 0.2 {}
