v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {thicap_buf} -380 -200 0 0 0.6 0.6 {}
T {The kit model derives as, ad, ps and pd from the finger geometry.} -380 -150 0 0 0.3 0.3 {layer=8}
C {devices/ipin.sym} -300 -40 0 0 {name=p1 lab=z}
C {devices/opin.sym} -300 0 0 0 {name=p2 lab=w}
C {devices/iopin.sym} -300 40 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 80 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=Mn
l=2u
w=6.8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 210 20 190 {lab=w}
C {devices/lab_pin.sym} 20 190 0 1 {name=l1 sig_type=std_logic lab=w}
N 20 270 20 290 {lab=vss}
C {devices/lab_pin.sym} 20 290 0 1 {name=l2 sig_type=std_logic lab=vss}
N -20 240 -60 240 {lab=z}
C {devices/lab_pin.sym} -60 240 0 0 {name=l3 sig_type=std_logic lab=z}
N 20 240 100 240 {lab=vss}
C {devices/lab_pin.sym} 100 240 0 1 {name=l4 sig_type=std_logic lab=vss}
T {Common source, about 220 uA at tt with gate at ref} -60 310 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Mp
l=2u
w=28u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 -30 20 -50 {lab=vdd}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l5 sig_type=std_logic lab=vdd}
N 20 30 20 50 {lab=w}
C {devices/lab_pin.sym} 20 50 0 1 {name=l6 sig_type=std_logic lab=w}
N -20 0 -60 0 {lab=w}
C {devices/lab_pin.sym} -60 0 0 0 {name=l7 sig_type=std_logic lab=w}
N 20 0 100 0 {lab=vdd}
C {devices/lab_pin.sym} 100 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {Diode load, gain near -1} -60 70 0 0 0.25 0.25 {layer=4}
