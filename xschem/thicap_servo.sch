v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {thicap_servo} -380 -200 0 0 0.6 0.6 {}
T {The kit model derives as, ad, ps and pd from the finger geometry.} -380 -150 0 0 0.3 0.3 {layer=8}
T {z above ref drives s up, which turns Mx down in thicap_gm.} -380 -125 0 0 0.3 0.3 {layer=8}
C {devices/ipin.sym} -300 -40 0 0 {name=p1 lab=z}
C {devices/iopin.sym} -300 0 0 0 {name=p2 lab=ref}
C {devices/opin.sym} -300 40 0 0 {name=p3 lab=s}
C {devices/ipin.sym} -300 80 0 0 {name=p4 lab=ibias}
C {devices/iopin.sym} -300 120 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 160 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Mtu1
l=20u
w=1.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 -30 20 -50 {lab=tu}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l1 sig_type=std_logic lab=tu}
N 20 30 20 50 {lab=tu1}
C {devices/lab_pin.sym} 20 50 0 1 {name=l2 sig_type=std_logic lab=tu1}
N -20 0 -60 0 {lab=ibias}
C {devices/lab_pin.sym} -60 0 0 0 {name=l3 sig_type=std_logic lab=ibias}
N 20 0 100 0 {lab=vss}
C {devices/lab_pin.sym} 100 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {Up tail, 9 to 11 nA: three long devices in series} -60 70 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 0 0 0 {name=Mtu2
l=20u
w=1.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 460 -30 460 -50 {lab=tu1}
C {devices/lab_pin.sym} 460 -50 0 1 {name=l5 sig_type=std_logic lab=tu1}
N 460 30 460 50 {lab=tu2}
C {devices/lab_pin.sym} 460 50 0 1 {name=l6 sig_type=std_logic lab=tu2}
N 420 0 380 0 {lab=ibias}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 sig_type=std_logic lab=ibias}
N 460 0 540 0 {lab=vss}
C {devices/lab_pin.sym} 540 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {on the ibias gate} 380 70 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 0 0 0 {name=Mtu3
l=20u
w=1.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 900 -30 900 -50 {lab=tu2}
C {devices/lab_pin.sym} 900 -50 0 1 {name=l9 sig_type=std_logic lab=tu2}
N 900 30 900 50 {lab=vss}
C {devices/lab_pin.sym} 900 50 0 1 {name=l10 sig_type=std_logic lab=vss}
N 860 0 820 0 {lab=ibias}
C {devices/lab_pin.sym} 820 0 0 0 {name=l11 sig_type=std_logic lab=ibias}
N 900 0 980 0 {lab=vss}
C {devices/lab_pin.sym} 980 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {Up tail, last of three} 820 70 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=Mtd1
l=20u
w=1.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 210 20 190 {lab=td}
C {devices/lab_pin.sym} 20 190 0 1 {name=l13 sig_type=std_logic lab=td}
N 20 270 20 290 {lab=td1}
C {devices/lab_pin.sym} 20 290 0 1 {name=l14 sig_type=std_logic lab=td1}
N -20 240 -60 240 {lab=ibias}
C {devices/lab_pin.sym} -60 240 0 0 {name=l15 sig_type=std_logic lab=ibias}
N 20 240 100 240 {lab=vss}
C {devices/lab_pin.sym} 100 240 0 1 {name=l16 sig_type=std_logic lab=vss}
T {Down tail, same as the up tail} -60 310 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 240 0 0 {name=Mtd2
l=20u
w=1.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 460 210 460 190 {lab=td1}
C {devices/lab_pin.sym} 460 190 0 1 {name=l17 sig_type=std_logic lab=td1}
N 460 270 460 290 {lab=td2}
C {devices/lab_pin.sym} 460 290 0 1 {name=l18 sig_type=std_logic lab=td2}
N 420 240 380 240 {lab=ibias}
C {devices/lab_pin.sym} 380 240 0 0 {name=l19 sig_type=std_logic lab=ibias}
N 460 240 540 240 {lab=vss}
C {devices/lab_pin.sym} 540 240 0 1 {name=l20 sig_type=std_logic lab=vss}
T {Down tail, second of three} 380 310 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 240 0 0 {name=Mtd3
l=20u
w=1.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 900 210 900 190 {lab=td2}
C {devices/lab_pin.sym} 900 190 0 1 {name=l21 sig_type=std_logic lab=td2}
N 900 270 900 290 {lab=vss}
C {devices/lab_pin.sym} 900 290 0 1 {name=l22 sig_type=std_logic lab=vss}
N 860 240 820 240 {lab=ibias}
C {devices/lab_pin.sym} 820 240 0 0 {name=l23 sig_type=std_logic lab=ibias}
N 900 240 980 240 {lab=vss}
C {devices/lab_pin.sym} 980 240 0 1 {name=l24 sig_type=std_logic lab=vss}
T {Down tail, last of three} 820 310 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=Mu
l=24u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 450 20 430 {lab=du}
C {devices/lab_pin.sym} 20 430 0 1 {name=l25 sig_type=std_logic lab=du}
N 20 510 20 530 {lab=tu}
C {devices/lab_pin.sym} 20 530 0 1 {name=l26 sig_type=std_logic lab=tu}
N -20 480 -60 480 {lab=z}
C {devices/lab_pin.sym} -60 480 0 0 {name=l27 sig_type=std_logic lab=z}
N 20 480 100 480 {lab=vss}
C {devices/lab_pin.sym} 100 480 0 1 {name=l28 sig_type=std_logic lab=vss}
T {Up detector, 1/120 of Mur, long for matching. In weak inversion} -60 550 0 0 0.25 0.25 {layer=4}
T {its current rises exponentially with z - ref,} -60 575 0 0 0.25 0.25 {layer=4}
T {so a large error slews s fast} -60 600 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 480 0 0 {name=Mur
l=4u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 460 450 460 430 {lab=vdd}
C {devices/lab_pin.sym} 460 430 0 1 {name=l29 sig_type=std_logic lab=vdd}
N 460 510 460 530 {lab=tu}
C {devices/lab_pin.sym} 460 530 0 1 {name=l30 sig_type=std_logic lab=tu}
N 420 480 380 480 {lab=ref}
C {devices/lab_pin.sym} 380 480 0 0 {name=l31 sig_type=std_logic lab=ref}
N 460 480 540 480 {lab=vss}
C {devices/lab_pin.sym} 540 480 0 1 {name=l32 sig_type=std_logic lab=vss}
T {Holds tu near ref - Vgs and takes most of the tail} 380 550 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 480 0 0 {name=Mdr
l=24u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 900 450 900 430 {lab=dd}
C {devices/lab_pin.sym} 900 430 0 1 {name=l33 sig_type=std_logic lab=dd}
N 900 510 900 530 {lab=td}
C {devices/lab_pin.sym} 900 530 0 1 {name=l34 sig_type=std_logic lab=td}
N 860 480 820 480 {lab=ref}
C {devices/lab_pin.sym} 820 480 0 0 {name=l35 sig_type=std_logic lab=ref}
N 900 480 980 480 {lab=vss}
C {devices/lab_pin.sym} 980 480 0 1 {name=l36 sig_type=std_logic lab=vss}
T {Down detector, mirror image of Mu} 820 550 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 720 0 0 {name=Mdz
l=4u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 690 20 670 {lab=vdd}
C {devices/lab_pin.sym} 20 670 0 1 {name=l37 sig_type=std_logic lab=vdd}
N 20 750 20 770 {lab=td}
C {devices/lab_pin.sym} 20 770 0 1 {name=l38 sig_type=std_logic lab=td}
N -20 720 -60 720 {lab=z}
C {devices/lab_pin.sym} -60 720 0 0 {name=l39 sig_type=std_logic lab=z}
N 20 720 100 720 {lab=vss}
C {devices/lab_pin.sym} 100 720 0 1 {name=l40 sig_type=std_logic lab=vss}
T {Takes the down tail while z is above ref,} -60 790 0 0 0.25 0.25 {layer=4}
T {and lets Mdr conduct once z falls below it} -60 815 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 720 0 0 {name=Mpu1
l=8u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 460 690 460 670 {lab=vdd}
C {devices/lab_pin.sym} 460 670 0 1 {name=l41 sig_type=std_logic lab=vdd}
N 460 750 460 770 {lab=du}
C {devices/lab_pin.sym} 460 770 0 1 {name=l42 sig_type=std_logic lab=du}
N 420 720 380 720 {lab=du}
C {devices/lab_pin.sym} 380 720 0 0 {name=l43 sig_type=std_logic lab=du}
N 460 720 540 720 {lab=vdd}
C {devices/lab_pin.sym} 540 720 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {Up mirror, long for matching at 70 to 125 pA} 380 790 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 720 0 0 {name=Mpu2
l=8u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 900 690 900 670 {lab=vdd}
C {devices/lab_pin.sym} 900 670 0 1 {name=l45 sig_type=std_logic lab=vdd}
N 900 750 900 770 {lab=s}
C {devices/lab_pin.sym} 900 770 0 1 {name=l46 sig_type=std_logic lab=s}
N 860 720 820 720 {lab=du}
C {devices/lab_pin.sym} 820 720 0 0 {name=l47 sig_type=std_logic lab=du}
N 900 720 980 720 {lab=vdd}
C {devices/lab_pin.sym} 980 720 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {Sources the up current into s} 820 790 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 960 0 0 {name=Mpd1
l=8u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 930 20 910 {lab=vdd}
C {devices/lab_pin.sym} 20 910 0 1 {name=l49 sig_type=std_logic lab=vdd}
N 20 990 20 1010 {lab=dd}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l50 sig_type=std_logic lab=dd}
N -20 960 -60 960 {lab=dd}
C {devices/lab_pin.sym} -60 960 0 0 {name=l51 sig_type=std_logic lab=dd}
N 20 960 100 960 {lab=vdd}
C {devices/lab_pin.sym} 100 960 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {Down mirror, first stage} -60 1030 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 960 0 0 {name=Mpd2
l=8u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 460 930 460 910 {lab=vdd}
C {devices/lab_pin.sym} 460 910 0 1 {name=l53 sig_type=std_logic lab=vdd}
N 460 990 460 1010 {lab=dn}
C {devices/lab_pin.sym} 460 1010 0 1 {name=l54 sig_type=std_logic lab=dn}
N 420 960 380 960 {lab=dd}
C {devices/lab_pin.sym} 380 960 0 0 {name=l55 sig_type=std_logic lab=dd}
N 460 960 540 960 {lab=vdd}
C {devices/lab_pin.sym} 540 960 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {Turns the down current toward vss} 380 1030 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 960 0 0 {name=Mnd1
l=8u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 900 930 900 910 {lab=dn}
C {devices/lab_pin.sym} 900 910 0 1 {name=l57 sig_type=std_logic lab=dn}
N 900 990 900 1010 {lab=vss}
C {devices/lab_pin.sym} 900 1010 0 1 {name=l58 sig_type=std_logic lab=vss}
N 860 960 820 960 {lab=dn}
C {devices/lab_pin.sym} 820 960 0 0 {name=l59 sig_type=std_logic lab=dn}
N 900 960 980 960 {lab=vss}
C {devices/lab_pin.sym} 980 960 0 1 {name=l60 sig_type=std_logic lab=vss}
T {Down mirror, second stage} 820 1030 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=Mnd2
l=8u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 1170 20 1150 {lab=s}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l61 sig_type=std_logic lab=s}
N 20 1230 20 1250 {lab=vss}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l62 sig_type=std_logic lab=vss}
N -20 1200 -60 1200 {lab=dn}
C {devices/lab_pin.sym} -60 1200 0 0 {name=l63 sig_type=std_logic lab=dn}
N 20 1200 100 1200 {lab=vss}
C {devices/lab_pin.sym} 100 1200 0 1 {name=l64 sig_type=std_logic lab=vss}
T {Sinks the down current from s} -60 1270 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 1200 0 0 {name=Mcu
l=13u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 460 1170 460 1150 {lab=s}
C {devices/lab_pin.sym} 460 1150 0 1 {name=l65 sig_type=std_logic lab=s}
N 460 1230 460 1250 {lab=ref}
C {devices/lab_pin.sym} 460 1250 0 1 {name=l66 sig_type=std_logic lab=ref}
N 420 1200 380 1200 {lab=ref}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l67 sig_type=std_logic lab=ref}
N 460 1200 540 1200 {lab=s}
C {devices/lab_pin.sym} 540 1200 0 1 {name=l68 sig_type=std_logic lab=s}
T {Clamp, well on s. Conducts once s is about} 380 1270 0 0 0.25 0.25 {layer=4}
T {0.35 V above ref, just past full steering of} 380 1295 0 0 0.25 0.25 {layer=4}
T {the auxiliary pair, so an overload cannot wind s up.} 380 1320 0 0 0.25 0.25 {layer=4}
T {Narrow and long, so that its leakage at 125 C} 380 1345 0 0 0.25 0.25 {layer=4}
T {stays well under the detector current} 380 1370 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 1200 0 0 {name=Mcd
l=13u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 900 1170 900 1150 {lab=ref}
C {devices/lab_pin.sym} 900 1150 0 1 {name=l69 sig_type=std_logic lab=ref}
N 900 1230 900 1250 {lab=s}
C {devices/lab_pin.sym} 900 1250 0 1 {name=l70 sig_type=std_logic lab=s}
N 860 1200 820 1200 {lab=s}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l71 sig_type=std_logic lab=s}
N 900 1200 980 1200 {lab=ref}
C {devices/lab_pin.sym} 980 1200 0 1 {name=l72 sig_type=std_logic lab=ref}
T {Clamp, well on ref, for s below ref} 820 1270 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 0 1440 0 0 {name=Cs
model=cap_cmim
w=55u
l=55u
m=1
spiceprefix=X
}
N 0 1410 0 1390 {lab=s}
C {devices/lab_pin.sym} 0 1390 0 1 {name=l73 sig_type=std_logic lab=s}
N 0 1470 0 1490 {lab=ref}
C {devices/lab_pin.sym} 0 1490 0 1 {name=l74 sig_type=std_logic lab=ref}
T {4.5 pF to ref, so s starts at ref at power-up} -60 1510 0 0 0.25 0.25 {layer=4}
T {and a supply step does not move it.} -60 1535 0 0 0.25 0.25 {layer=4}
T {Servo crossover 0.7 to 1.4 kHz in the low range} -60 1560 0 0 0.25 0.25 {layer=4}
