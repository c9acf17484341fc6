v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {thicap_gm} -380 -200 0 0 0.6 0.6 {}
T {The kit model derives as, ad, ps and pd from the finger geometry.} -380 -150 0 0 0.3 0.3 {layer=8}
T {z is the drain of M2 (gate n). The mirror diode M3 is on the p side.} -380 -125 0 0 0.3 0.3 {layer=8}
C {devices/ipin.sym} -300 -40 0 0 {name=p1 lab=p}
C {devices/ipin.sym} -300 0 0 0 {name=p2 lab=n}
C {devices/opin.sym} -300 40 0 0 {name=p3 lab=z}
C {devices/ipin.sym} -300 80 0 0 {name=p4 lab=bp}
C {devices/ipin.sym} -300 120 0 0 {name=p5 lab=hi}
C {devices/ipin.sym} -300 160 0 0 {name=p6 lab=hi_b}
C {devices/iopin.sym} -300 200 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -300 240 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Mt1
l=4u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 -30 20 -50 {lab=vdd}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l1 sig_type=std_logic lab=vdd}
N 20 30 20 50 {lab=t}
C {devices/lab_pin.sym} 20 50 0 1 {name=l2 sig_type=std_logic lab=t}
N -20 0 -60 0 {lab=bp}
C {devices/lab_pin.sym} -60 0 0 0 {name=l3 sig_type=std_logic lab=bp}
N 20 0 100 0 {lab=vdd}
C {devices/lab_pin.sym} 100 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {Always-on tail, 8 uA, long L for output resistance} -60 70 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 0 0 0 {name=Mt2
l=4u
w=8u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 460 -30 460 -50 {lab=vdd}
C {devices/lab_pin.sym} 460 -50 0 1 {name=l5 sig_type=std_logic lab=vdd}
N 460 30 460 50 {lab=s2}
C {devices/lab_pin.sym} 460 50 0 1 {name=l6 sig_type=std_logic lab=s2}
N 420 0 380 0 {lab=bp}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 sig_type=std_logic lab=bp}
N 460 0 540 0 {lab=vdd}
C {devices/lab_pin.sym} 540 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {Adds 16 uA in the low range} 380 70 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 0 0 0 {name=Msw
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 900 -30 900 -50 {lab=s2}
C {devices/lab_pin.sym} 900 -50 0 1 {name=l9 sig_type=std_logic lab=s2}
N 900 30 900 50 {lab=t}
C {devices/lab_pin.sym} 900 50 0 1 {name=l10 sig_type=std_logic lab=t}
N 860 0 820 0 {lab=hi}
C {devices/lab_pin.sym} 820 0 0 0 {name=l11 sig_type=std_logic lab=hi}
N 900 0 980 0 {lab=vdd}
C {devices/lab_pin.sym} 980 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {Range switch, on with hi low, short for small drop} 820 70 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 240 0 0 {name=M1
l=3u
w=36u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 210 20 190 {lab=t}
C {devices/lab_pin.sym} 20 190 0 1 {name=l13 sig_type=std_logic lab=t}
N 20 270 20 290 {lab=d1}
C {devices/lab_pin.sym} 20 290 0 1 {name=l14 sig_type=std_logic lab=d1}
N -20 240 -60 240 {lab=p}
C {devices/lab_pin.sym} -60 240 0 0 {name=l15 sig_type=std_logic lab=p}
N 20 240 100 240 {lab=t}
C {devices/lab_pin.sym} 100 240 0 1 {name=l16 sig_type=std_logic lab=t}
T {Input pair, wells on t, about 0.2 V overdrive} -60 310 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 240 0 0 {name=M2
l=3u
w=36u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 460 210 460 190 {lab=t}
C {devices/lab_pin.sym} 460 190 0 1 {name=l17 sig_type=std_logic lab=t}
N 460 270 460 290 {lab=z}
C {devices/lab_pin.sym} 460 290 0 1 {name=l18 sig_type=std_logic lab=z}
N 420 240 380 240 {lab=n}
C {devices/lab_pin.sym} 380 240 0 0 {name=l19 sig_type=std_logic lab=n}
N 460 240 540 240 {lab=t}
C {devices/lab_pin.sym} 540 240 0 1 {name=l20 sig_type=std_logic lab=t}
T {Large pair area for low offset at z} 380 310 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=M3
l=8u
w=12u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 450 20 430 {lab=d1}
C {devices/lab_pin.sym} 20 430 0 1 {name=l21 sig_type=std_logic lab=d1}
N 20 510 20 530 {lab=vss}
C {devices/lab_pin.sym} 20 530 0 1 {name=l22 sig_type=std_logic lab=vss}
N -20 480 -60 480 {lab=d1}
C {devices/lab_pin.sym} -60 480 0 0 {name=l23 sig_type=std_logic lab=d1}
N 20 480 100 480 {lab=vss}
C {devices/lab_pin.sym} 100 480 0 1 {name=l24 sig_type=std_logic lab=vss}
T {Mirror diode, long L halves systematic offset} -60 550 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 480 0 0 {name=M4
l=8u
w=12u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 460 450 460 430 {lab=z}
C {devices/lab_pin.sym} 460 430 0 1 {name=l25 sig_type=std_logic lab=z}
N 460 510 460 530 {lab=vss}
C {devices/lab_pin.sym} 460 530 0 1 {name=l26 sig_type=std_logic lab=vss}
N 420 480 380 480 {lab=d1}
C {devices/lab_pin.sym} 380 480 0 0 {name=l27 sig_type=std_logic lab=d1}
N 460 480 540 480 {lab=vss}
C {devices/lab_pin.sym} 540 480 0 1 {name=l28 sig_type=std_logic lab=vss}
T {Mirror output, matched to M3} 380 550 0 0 0.25 0.25 {layer=4}
