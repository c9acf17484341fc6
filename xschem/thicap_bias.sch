v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {thicap_bias} -380 -200 0 0 0.6 0.6 {}
T {The kit model derives as, ad, ps and pd from the finger geometry.} -380 -150 0 0 0.3 0.3 {layer=8}
C {devices/ipin.sym} -300 -40 0 0 {name=p1 lab=ibias}
C {devices/iopin.sym} -300 0 0 0 {name=p2 lab=ref}
C {devices/ipin.sym} -300 40 0 0 {name=p3 lab=range}
C {devices/opin.sym} -300 80 0 0 {name=p4 lab=bp}
C {devices/opin.sym} -300 120 0 0 {name=p5 lab=vc}
C {devices/opin.sym} -300 160 0 0 {name=p6 lab=hi}
C {devices/opin.sym} -300 200 0 0 {name=p7 lab=hi_b}
C {devices/iopin.sym} -300 240 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -300 280 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=Md
l=2u
w=50u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 210 20 190 {lab=ibias}
C {devices/lab_pin.sym} 20 190 0 1 {name=l1 sig_type=std_logic lab=ibias}
N 20 270 20 290 {lab=vss}
C {devices/lab_pin.sym} 20 290 0 1 {name=l2 sig_type=std_logic lab=vss}
N -20 240 -60 240 {lab=ibias}
C {devices/lab_pin.sym} -60 240 0 0 {name=l3 sig_type=std_logic lab=ibias}
N 20 240 100 240 {lab=vss}
C {devices/lab_pin.sym} 100 240 0 1 {name=l4 sig_type=std_logic lab=vss}
T {ibias diode, five 2 uA units} -60 310 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 240 0 0 {name=Mm
l=2u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 460 210 460 190 {lab=bp}
C {devices/lab_pin.sym} 460 190 0 1 {name=l5 sig_type=std_logic lab=bp}
N 460 270 460 290 {lab=vss}
C {devices/lab_pin.sym} 460 290 0 1 {name=l6 sig_type=std_logic lab=vss}
N 420 240 380 240 {lab=ibias}
C {devices/lab_pin.sym} 380 240 0 0 {name=l7 sig_type=std_logic lab=ibias}
N 460 240 540 240 {lab=vss}
C {devices/lab_pin.sym} 540 240 0 1 {name=l8 sig_type=std_logic lab=vss}
T {Four units, 8 uA into the bp diode} 380 310 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Mpd
l=4u
w=8u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 -30 20 -50 {lab=vdd}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l9 sig_type=std_logic lab=vdd}
N 20 30 20 50 {lab=bp}
C {devices/lab_pin.sym} 20 50 0 1 {name=l10 sig_type=std_logic lab=bp}
N -20 0 -60 0 {lab=bp}
C {devices/lab_pin.sym} -60 0 0 0 {name=l11 sig_type=std_logic lab=bp}
N 20 0 100 0 {lab=vdd}
C {devices/lab_pin.sym} 100 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {bp diode for the tail sources} -60 70 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 240 0 0 {name=Ms
l=2u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 900 210 900 190 {lab=vc}
C {devices/lab_pin.sym} 900 190 0 1 {name=l13 sig_type=std_logic lab=vc}
N 900 270 900 290 {lab=vss}
C {devices/lab_pin.sym} 900 290 0 1 {name=l14 sig_type=std_logic lab=vss}
N 860 240 820 240 {lab=ibias}
C {devices/lab_pin.sym} 820 240 0 0 {name=l15 sig_type=std_logic lab=ibias}
N 900 240 980 240 {lab=vss}
C {devices/lab_pin.sym} 980 240 0 1 {name=l16 sig_type=std_logic lab=vss}
T {One-unit replica sink, wide to stay saturated near 0.2 V} 820 310 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 0 0 0 {name=Mrep
l=2.6u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 460 -30 460 -50 {lab=ref}
C {devices/lab_pin.sym} 460 -50 0 1 {name=l17 sig_type=std_logic lab=ref}
N 460 30 460 50 {lab=vc}
C {devices/lab_pin.sym} 460 50 0 1 {name=l18 sig_type=std_logic lab=vc}
N 420 0 380 0 {lab=vc}
C {devices/lab_pin.sym} 380 0 0 0 {name=l19 sig_type=std_logic lab=vc}
N 460 0 540 0 {lab=ref}
C {devices/lab_pin.sym} 540 0 0 1 {name=l20 sig_type=std_logic lab=ref}
T {Replica diode, ref-tied well, 0.5 V triode overdrive at ss_cold} 380 70 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 880 0 0 0 {name=Cvc
model=cap_cmim
w=25u
l=25u
m=1
spiceprefix=X
}
N 880 -30 880 -50 {lab=vc}
C {devices/lab_pin.sym} 880 -50 0 1 {name=l21 sig_type=std_logic lab=vc}
N 880 30 880 50 {lab=ref}
C {devices/lab_pin.sym} 880 50 0 1 {name=l22 sig_type=std_logic lab=ref}
T {About 1 pF, many times the finger 2 gate} 820 70 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=Ip1
l=2u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 450 20 430 {lab=vdd}
C {devices/lab_pin.sym} 20 430 0 1 {name=l23 sig_type=std_logic lab=vdd}
N 20 510 20 530 {lab=hi_b}
C {devices/lab_pin.sym} 20 530 0 1 {name=l24 sig_type=std_logic lab=hi_b}
N -20 480 -60 480 {lab=range}
C {devices/lab_pin.sym} -60 480 0 0 {name=l25 sig_type=std_logic lab=range}
N 20 480 100 480 {lab=vdd}
C {devices/lab_pin.sym} 100 480 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {Weak pull-up, slow hi_b rise for break-before-make} -60 550 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 720 0 0 {name=In1
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 690 20 670 {lab=hi_b}
C {devices/lab_pin.sym} 20 670 0 1 {name=l27 sig_type=std_logic lab=hi_b}
N 20 750 20 770 {lab=vss}
C {devices/lab_pin.sym} 20 770 0 1 {name=l28 sig_type=std_logic lab=vss}
N -20 720 -60 720 {lab=range}
C {devices/lab_pin.sym} -60 720 0 0 {name=l29 sig_type=std_logic lab=range}
N 20 720 100 720 {lab=vss}
C {devices/lab_pin.sym} 100 720 0 1 {name=l30 sig_type=std_logic lab=vss}
T {First inverter, range to hi_b} -60 790 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 480 0 0 {name=Ip2
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 460 450 460 430 {lab=vdd}
C {devices/lab_pin.sym} 460 430 0 1 {name=l31 sig_type=std_logic lab=vdd}
N 460 510 460 530 {lab=hi}
C {devices/lab_pin.sym} 460 530 0 1 {name=l32 sig_type=std_logic lab=hi}
N 420 480 380 480 {lab=hi_b}
C {devices/lab_pin.sym} 380 480 0 0 {name=l33 sig_type=std_logic lab=hi_b}
N 460 480 540 480 {lab=vdd}
C {devices/lab_pin.sym} 540 480 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {Second inverter, hi_b to hi} 380 550 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 720 0 0 {name=In2
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 460 690 460 670 {lab=hi}
C {devices/lab_pin.sym} 460 670 0 1 {name=l35 sig_type=std_logic lab=hi}
N 460 750 460 770 {lab=vss}
C {devices/lab_pin.sym} 460 770 0 1 {name=l36 sig_type=std_logic lab=vss}
N 420 720 380 720 {lab=hi_b}
C {devices/lab_pin.sym} 380 720 0 0 {name=l37 sig_type=std_logic lab=hi_b}
N 460 720 540 720 {lab=vss}
C {devices/lab_pin.sym} 540 720 0 1 {name=l38 sig_type=std_logic lab=vss}
T {Second inverter, hi_b to hi} 380 790 0 0 0.25 0.25 {layer=4}
