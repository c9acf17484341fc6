v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {thicap_gm} -380 -200 0 0 0.6 0.6 {}
T {The kit model derives as, ad, ps and pd from the finger geometry.} -380 -150 0 0 0.3 0.3 {layer=8}
T {z is the drain of M2 (gate n) and Mx (gate g). The mirror diode M3 is on the p side.} -380 -125 0 0 0.3 0.3 {layer=8}
C {devices/ipin.sym} -300 -40 0 0 {name=p1 lab=p}
C {devices/ipin.sym} -300 0 0 0 {name=p2 lab=n}
C {devices/opin.sym} -300 40 0 0 {name=p3 lab=z}
C {devices/ipin.sym} -300 80 0 0 {name=p4 lab=g}
C {devices/ipin.sym} -300 120 0 0 {name=p5 lab=bp}
C {devices/ipin.sym} -300 160 0 0 {name=p6 lab=hi}
C {devices/ipin.sym} -300 200 0 0 {name=p7 lab=hi_b}
C {devices/iopin.sym} -300 240 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -300 280 0 0 {name=p9 lab=vss}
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
T {Main tail, always on, 4 uA (half the bp diode width)} -60 70 0 0 0.25 0.25 {layer=4}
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
T {Adds 8 uA to the main tail in the low range} 380 70 0 0 0.25 0.25 {layer=4}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 0 240 0 0 {name=Mta1
l=4u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 210 20 190 {lab=vdd}
C {devices/lab_pin.sym} 20 190 0 1 {name=l13 sig_type=std_logic lab=vdd}
N 20 270 20 290 {lab=ta}
C {devices/lab_pin.sym} 20 290 0 1 {name=l14 sig_type=std_logic lab=ta}
N -20 240 -60 240 {lab=bp}
C {devices/lab_pin.sym} -60 240 0 0 {name=l15 sig_type=std_logic lab=bp}
N 20 240 100 240 {lab=vdd}
C {devices/lab_pin.sym} 100 240 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {Auxiliary tail, copy of Mt1, so the servo's} -60 310 0 0 0.25 0.25 {layer=4}
T {correction scales with the range} -60 335 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 240 0 0 {name=Mta2
l=4u
w=8u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 460 210 460 190 {lab=vdd}
C {devices/lab_pin.sym} 460 190 0 1 {name=l17 sig_type=std_logic lab=vdd}
N 460 270 460 290 {lab=sa2}
C {devices/lab_pin.sym} 460 290 0 1 {name=l18 sig_type=std_logic lab=sa2}
N 420 240 380 240 {lab=bp}
C {devices/lab_pin.sym} 380 240 0 0 {name=l19 sig_type=std_logic lab=bp}
N 460 240 540 240 {lab=vdd}
C {devices/lab_pin.sym} 540 240 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {Copy of Mt2} 380 310 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 240 0 0 {name=Mswa
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 900 210 900 190 {lab=sa2}
C {devices/lab_pin.sym} 900 190 0 1 {name=l21 sig_type=std_logic lab=sa2}
N 900 270 900 290 {lab=ta}
C {devices/lab_pin.sym} 900 290 0 1 {name=l22 sig_type=std_logic lab=ta}
N 860 240 820 240 {lab=hi}
C {devices/lab_pin.sym} 820 240 0 0 {name=l23 sig_type=std_logic lab=hi}
N 900 240 980 240 {lab=vdd}
C {devices/lab_pin.sym} 980 240 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {Copy of Msw, switched with it} 820 310 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=M1
l=3u
w=36u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 450 20 430 {lab=t}
C {devices/lab_pin.sym} 20 430 0 1 {name=l25 sig_type=std_logic lab=t}
N 20 510 20 530 {lab=d1}
C {devices/lab_pin.sym} 20 530 0 1 {name=l26 sig_type=std_logic lab=d1}
N -20 480 -60 480 {lab=p}
C {devices/lab_pin.sym} -60 480 0 0 {name=l27 sig_type=std_logic lab=p}
N 20 480 100 480 {lab=t}
C {devices/lab_pin.sym} 100 480 0 1 {name=l28 sig_type=std_logic lab=t}
T {Input pair, wells on t, about 0.2 V overdrive} -60 550 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 480 0 0 {name=M2
l=3u
w=36u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 460 450 460 430 {lab=t}
C {devices/lab_pin.sym} 460 430 0 1 {name=l29 sig_type=std_logic lab=t}
N 460 510 460 530 {lab=z}
C {devices/lab_pin.sym} 460 530 0 1 {name=l30 sig_type=std_logic lab=z}
N 420 480 380 480 {lab=n}
C {devices/lab_pin.sym} 380 480 0 0 {name=l31 sig_type=std_logic lab=n}
N 460 480 540 480 {lab=t}
C {devices/lab_pin.sym} 540 480 0 1 {name=l32 sig_type=std_logic lab=t}
T {Large pair area for low offset at z} 380 550 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 480 0 0 {name=Mx
l=3u
w=36u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 900 450 900 430 {lab=ta}
C {devices/lab_pin.sym} 900 430 0 1 {name=l33 sig_type=std_logic lab=ta}
N 900 510 900 530 {lab=z}
C {devices/lab_pin.sym} 900 530 0 1 {name=l34 sig_type=std_logic lab=z}
N 860 480 820 480 {lab=g}
C {devices/lab_pin.sym} 820 480 0 0 {name=l35 sig_type=std_logic lab=g}
N 900 480 980 480 {lab=ta}
C {devices/lab_pin.sym} 980 480 0 1 {name=l36 sig_type=std_logic lab=ta}
T {Auxiliary pair, servo output on its gate.} 820 550 0 0 0.25 0.25 {layer=4}
T {Same size and current as M1 and M2, so an} 820 575 0 0 0.25 0.25 {layer=4}
T {input DC needs the same g - ref in both ranges} 820 600 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 720 0 0 {name=My
l=3u
w=36u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 690 20 670 {lab=ta}
C {devices/lab_pin.sym} 20 670 0 1 {name=l37 sig_type=std_logic lab=ta}
N 20 750 20 770 {lab=d1}
C {devices/lab_pin.sym} 20 770 0 1 {name=l38 sig_type=std_logic lab=d1}
N -20 720 -60 720 {lab=n}
C {devices/lab_pin.sym} -60 720 0 0 {name=l39 sig_type=std_logic lab=n}
N 20 720 100 720 {lab=ta}
C {devices/lab_pin.sym} 100 720 0 1 {name=l40 sig_type=std_logic lab=ta}
T {Auxiliary pair, gate on ref, wells on ta} -60 790 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 720 0 0 {name=M3
l=8u
w=24u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 460 690 460 670 {lab=d1}
C {devices/lab_pin.sym} 460 670 0 1 {name=l41 sig_type=std_logic lab=d1}
N 460 750 460 770 {lab=vss}
C {devices/lab_pin.sym} 460 770 0 1 {name=l42 sig_type=std_logic lab=vss}
N 420 720 380 720 {lab=d1}
C {devices/lab_pin.sym} 380 720 0 0 {name=l43 sig_type=std_logic lab=d1}
N 460 720 540 720 {lab=vss}
C {devices/lab_pin.sym} 540 720 0 1 {name=l44 sig_type=std_logic lab=vss}
T {Mirror diode for both pairs,} 380 790 0 0 0.25 0.25 {layer=4}
T {long L halves systematic offset} 380 815 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 720 0 0 {name=M4
l=8u
w=24u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 900 690 900 670 {lab=z}
C {devices/lab_pin.sym} 900 670 0 1 {name=l45 sig_type=std_logic lab=z}
N 900 750 900 770 {lab=vss}
C {devices/lab_pin.sym} 900 770 0 1 {name=l46 sig_type=std_logic lab=vss}
N 860 720 820 720 {lab=d1}
C {devices/lab_pin.sym} 820 720 0 0 {name=l47 sig_type=std_logic lab=d1}
N 900 720 980 720 {lab=vss}
C {devices/lab_pin.sym} 980 720 0 1 {name=l48 sig_type=std_logic lab=vss}
T {Mirror output, matched to M3} 820 790 0 0 0.25 0.25 {layer=4}
