v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {thicap_servo} -380 -200 0 0 0.6 0.6 {}
T {The kit model derives as, ad, ps and pd from the finger geometry.} -380 -150 0 0 0.3 0.3 {layer=8}
C {devices/iopin.sym} -300 -40 0 0 {name=p1 lab=z}
C {devices/iopin.sym} -300 0 0 0 {name=p2 lab=ref}
C {devices/opin.sym} -300 40 0 0 {name=p3 lab=s}
C {devices/ipin.sym} -300 80 0 0 {name=p4 lab=g}
C {devices/ipin.sym} -300 120 0 0 {name=p5 lab=ibias}
C {devices/iopin.sym} -300 160 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 200 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Mt1
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 -30 20 -50 {lab=t}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l1 sig_type=std_logic lab=t}
N 20 30 20 50 {lab=t1}
C {devices/lab_pin.sym} 20 50 0 1 {name=l2 sig_type=std_logic lab=t1}
N -20 0 -60 0 {lab=ibias}
C {devices/lab_pin.sym} -60 0 0 0 {name=l3 sig_type=std_logic lab=ibias}
N 20 0 100 0 {lab=vss}
C {devices/lab_pin.sym} 100 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {Tail near 2.5 nA: five long devices in series} -60 70 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 0 0 0 {name=Mt2
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 460 -30 460 -50 {lab=t1}
C {devices/lab_pin.sym} 460 -50 0 1 {name=l5 sig_type=std_logic lab=t1}
N 460 30 460 50 {lab=t2}
C {devices/lab_pin.sym} 460 50 0 1 {name=l6 sig_type=std_logic lab=t2}
N 420 0 380 0 {lab=ibias}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 sig_type=std_logic lab=ibias}
N 460 0 540 0 {lab=vss}
C {devices/lab_pin.sym} 540 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {on the ibias gate, 1/800 of a 2 uA unit} 380 70 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 0 0 0 {name=Mt3
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 900 -30 900 -50 {lab=t2}
C {devices/lab_pin.sym} 900 -50 0 1 {name=l9 sig_type=std_logic lab=t2}
N 900 30 900 50 {lab=t3}
C {devices/lab_pin.sym} 900 50 0 1 {name=l10 sig_type=std_logic lab=t3}
N 860 0 820 0 {lab=ibias}
C {devices/lab_pin.sym} 820 0 0 0 {name=l11 sig_type=std_logic lab=ibias}
N 900 0 980 0 {lab=vss}
C {devices/lab_pin.sym} 980 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {Tail stack, third of five} 820 70 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=Mt4
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 210 20 190 {lab=t3}
C {devices/lab_pin.sym} 20 190 0 1 {name=l13 sig_type=std_logic lab=t3}
N 20 270 20 290 {lab=t4}
C {devices/lab_pin.sym} 20 290 0 1 {name=l14 sig_type=std_logic lab=t4}
N -20 240 -60 240 {lab=ibias}
C {devices/lab_pin.sym} -60 240 0 0 {name=l15 sig_type=std_logic lab=ibias}
N 20 240 100 240 {lab=vss}
C {devices/lab_pin.sym} 100 240 0 1 {name=l16 sig_type=std_logic lab=vss}
T {Tail stack, fourth of five} -60 310 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 240 0 0 {name=Mt5
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 460 210 460 190 {lab=t4}
C {devices/lab_pin.sym} 460 190 0 1 {name=l17 sig_type=std_logic lab=t4}
N 460 270 460 290 {lab=vss}
C {devices/lab_pin.sym} 460 290 0 1 {name=l18 sig_type=std_logic lab=vss}
N 420 240 380 240 {lab=ibias}
C {devices/lab_pin.sym} 380 240 0 0 {name=l19 sig_type=std_logic lab=ibias}
N 460 240 540 240 {lab=vss}
C {devices/lab_pin.sym} 540 240 0 1 {name=l20 sig_type=std_logic lab=vss}
T {Tail stack, fifth of five} 380 310 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 240 0 0 {name=Ma
l=5u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 900 210 900 190 {lab=da}
C {devices/lab_pin.sym} 900 190 0 1 {name=l21 sig_type=std_logic lab=da}
N 900 270 900 290 {lab=t}
C {devices/lab_pin.sym} 900 290 0 1 {name=l22 sig_type=std_logic lab=t}
N 860 240 820 240 {lab=z}
C {devices/lab_pin.sym} 820 240 0 0 {name=l23 sig_type=std_logic lab=z}
N 900 240 980 240 {lab=vss}
C {devices/lab_pin.sym} 980 240 0 1 {name=l24 sig_type=std_logic lab=vss}
T {Sense pair, weak inversion, large for offset} 820 310 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=Mb
l=5u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 450 20 430 {lab=s}
C {devices/lab_pin.sym} 20 430 0 1 {name=l25 sig_type=std_logic lab=s}
N 20 510 20 530 {lab=t}
C {devices/lab_pin.sym} 20 530 0 1 {name=l26 sig_type=std_logic lab=t}
N -20 480 -60 480 {lab=ref}
C {devices/lab_pin.sym} -60 480 0 0 {name=l27 sig_type=std_logic lab=ref}
N 20 480 100 480 {lab=vss}
C {devices/lab_pin.sym} 100 480 0 1 {name=l28 sig_type=std_logic lab=vss}
T {Its offset is the offset left at z} -60 550 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 480 0 0 {name=Mpa
l=10u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 460 450 460 430 {lab=vdd}
C {devices/lab_pin.sym} 460 430 0 1 {name=l29 sig_type=std_logic lab=vdd}
N 460 510 460 530 {lab=da}
C {devices/lab_pin.sym} 460 530 0 1 {name=l30 sig_type=std_logic lab=da}
N 420 480 380 480 {lab=da}
C {devices/lab_pin.sym} 380 480 0 0 {name=l31 sig_type=std_logic lab=da}
N 460 480 540 480 {lab=vdd}
C {devices/lab_pin.sym} 540 480 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {Mirror load, long for matching} 380 550 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 480 0 0 {name=Mpb
l=10u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 900 450 900 430 {lab=vdd}
C {devices/lab_pin.sym} 900 430 0 1 {name=l33 sig_type=std_logic lab=vdd}
N 900 510 900 530 {lab=s}
C {devices/lab_pin.sym} 900 530 0 1 {name=l34 sig_type=std_logic lab=s}
N 860 480 820 480 {lab=da}
C {devices/lab_pin.sym} 820 480 0 0 {name=l35 sig_type=std_logic lab=da}
N 900 480 980 480 {lab=vdd}
C {devices/lab_pin.sym} 980 480 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {Mirror output, matched to Mpa} 820 550 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 720 0 0 {name=Cs
l=10u
w=180u
ng=18
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 690 20 670 {lab=vss}
C {devices/lab_pin.sym} 20 670 0 1 {name=l37 sig_type=std_logic lab=vss}
N 20 750 20 770 {lab=vss}
C {devices/lab_pin.sym} 20 770 0 1 {name=l38 sig_type=std_logic lab=vss}
N -20 720 -60 720 {lab=s}
C {devices/lab_pin.sym} -60 720 0 0 {name=l39 sig_type=std_logic lab=s}
N 20 720 100 720 {lab=vss}
C {devices/lab_pin.sym} 100 720 0 1 {name=l40 sig_type=std_logic lab=vss}
T {7.5 pF gate capacitor: servo corner near 0.5 kHz} -60 790 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 720 0 0 {name=Mi
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 460 690 460 670 {lab=si}
C {devices/lab_pin.sym} 460 670 0 1 {name=l41 sig_type=std_logic lab=si}
N 460 750 460 770 {lab=z}
C {devices/lab_pin.sym} 460 770 0 1 {name=l42 sig_type=std_logic lab=z}
N 420 720 380 720 {lab=g}
C {devices/lab_pin.sym} 380 720 0 0 {name=l43 sig_type=std_logic lab=g}
N 460 720 540 720 {lab=vdd}
C {devices/lab_pin.sym} 540 720 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {Injector into z, degenerated by R1} 380 790 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 720 0 0 {name=Mk
l=2u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 900 690 900 670 {lab=z}
C {devices/lab_pin.sym} 900 670 0 1 {name=l45 sig_type=std_logic lab=z}
N 900 750 900 770 {lab=vss}
C {devices/lab_pin.sym} 900 770 0 1 {name=l46 sig_type=std_logic lab=vss}
N 860 720 820 720 {lab=ibias}
C {devices/lab_pin.sym} 820 720 0 0 {name=l47 sig_type=std_logic lab=ibias}
N 900 720 980 720 {lab=vss}
C {devices/lab_pin.sym} 980 720 0 1 {name=l48 sig_type=std_logic lab=vss}
T {Fixed 4 uA sink at z, two units} 820 790 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/rppd.sym} 440 960 0 0 {name=R1
w=0.5e-6
l=190e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 440 930 440 910 {lab=vdd}
C {devices/lab_pin.sym} 440 910 0 1 {name=l49 sig_type=std_logic lab=vdd}
N 440 990 440 1010 {lab=si}
C {devices/lab_pin.sym} 440 1010 0 1 {name=l50 sig_type=std_logic lab=si}
T {About 100 kOhm: 4 uA range over about 1 V of g} 380 1030 0 0 0.25 0.25 {layer=4}
