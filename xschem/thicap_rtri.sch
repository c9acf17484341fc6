v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {thicap_rtri} -380 -200 0 0 0.6 0.6 {}
T {The kit model derives as, ad, ps and pd from the finger geometry.} -380 -150 0 0 0.3 0.3 {layer=8}
C {devices/iopin.sym} -300 -40 0 0 {name=p1 lab=z}
C {devices/iopin.sym} -300 0 0 0 {name=p2 lab=ref}
C {devices/ipin.sym} -300 40 0 0 {name=p3 lab=vc}
C {devices/ipin.sym} -300 80 0 0 {name=p4 lab=hi}
C {devices/ipin.sym} -300 120 0 0 {name=p5 lab=hi_b}
C {devices/iopin.sym} -300 160 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 200 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Mr1
l=2.7u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 -30 20 -50 {lab=ref}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l1 sig_type=std_logic lab=ref}
N 20 30 20 50 {lab=z}
C {devices/lab_pin.sym} 20 50 0 1 {name=l2 sig_type=std_logic lab=z}
N -20 0 -60 0 {lab=vc}
C {devices/lab_pin.sym} -60 0 0 0 {name=l3 sig_type=std_logic lab=vc}
N 20 0 100 0 {lab=z}
C {devices/lab_pin.sym} 100 0 0 1 {name=l4 sig_type=std_logic lab=z}
T {Triode finger 1, sets b near 6.2 in the low range} -60 70 0 0 0.25 0.25 {layer=4}
T {Well on z: the square term drops from n/2 to 1 - n/2} -60 95 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 0 0 0 {name=Mr2
l=1.6u
w=2.7u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 460 -30 460 -50 {lab=ref}
C {devices/lab_pin.sym} 460 -50 0 1 {name=l5 sig_type=std_logic lab=ref}
N 460 30 460 50 {lab=z}
C {devices/lab_pin.sym} 460 50 0 1 {name=l6 sig_type=std_logic lab=z}
N 420 0 380 0 {lab=g2}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 sig_type=std_logic lab=g2}
N 460 0 540 0 {lab=ref}
C {devices/lab_pin.sym} 540 0 0 1 {name=l8 sig_type=std_logic lab=ref}
T {Short finger 2 for the high range, little gate charge} 380 70 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=Mon
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 210 20 190 {lab=g2}
C {devices/lab_pin.sym} 20 190 0 1 {name=l9 sig_type=std_logic lab=g2}
N 20 270 20 290 {lab=vc}
C {devices/lab_pin.sym} 20 290 0 1 {name=l10 sig_type=std_logic lab=vc}
N -20 240 -60 240 {lab=hi}
C {devices/lab_pin.sym} -60 240 0 0 {name=l11 sig_type=std_logic lab=hi}
N 20 240 100 240 {lab=vss}
C {devices/lab_pin.sym} 100 240 0 1 {name=l12 sig_type=std_logic lab=vss}
T {Joins g2 to vc when hi, NMOS for vc at 0.2 to 0.45 V} -60 310 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 240 0 0 {name=Moff
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 460 210 460 190 {lab=g2}
C {devices/lab_pin.sym} 460 190 0 1 {name=l13 sig_type=std_logic lab=g2}
N 460 270 460 290 {lab=ref}
C {devices/lab_pin.sym} 460 290 0 1 {name=l14 sig_type=std_logic lab=ref}
N 420 240 380 240 {lab=hi_b}
C {devices/lab_pin.sym} 380 240 0 0 {name=l15 sig_type=std_logic lab=hi_b}
N 460 240 540 240 {lab=vss}
C {devices/lab_pin.sym} 540 240 0 1 {name=l16 sig_type=std_logic lab=vss}
T {Holds g2 at ref (finger 2 off) when hi_b} 380 310 0 0 0.25 0.25 {layer=4}
