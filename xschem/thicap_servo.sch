v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {thicap_servo} -380 -300 0 0 0.6 0.6 {}
T {The kit model derives as, ad, ps and pd from the finger geometry.} -380 -250 0 0 0.3 0.3 {layer=8}
T {Cw capacitors are estimated wire loads, left out of the LVS netlist.} -380 -225 0 0 0.3 0.3 {layer=8}
T {The fine pairs sit behind a pre-filter and set the loop gain, steered with} -380 -190 0 0 0.3 0.3 {layer=8}
T {the range. The fast pairs see z itself and act only beyond about 0.2 V.} -380 -165 0 0 0.3 0.3 {layer=8}
C {devices/ipin.sym} -300 -40 0 0 {name=p1 lab=z}
C {devices/iopin.sym} -300 0 0 0 {name=p2 lab=ref}
C {devices/opin.sym} -300 40 0 0 {name=p3 lab=s}
C {devices/ipin.sym} -300 80 0 0 {name=p4 lab=ibias}
C {devices/ipin.sym} -300 120 0 0 {name=p5 lab=bp}
C {devices/ipin.sym} -300 160 0 0 {name=p6 lab=vc}
C {devices/ipin.sym} -300 200 0 0 {name=p7 lab=hi}
C {devices/ipin.sym} -300 240 0 0 {name=p8 lab=hi_b}
C {devices/iopin.sym} -300 280 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -300 320 0 0 {name=p10 lab=vss}
T {PRE-FILTER} -60 -120 0 0 0.4 0.4 {}
T {Three triode PMOS on vc, the multiplier's own gate voltage, so that the} 1760 -80 0 0 0.3 0.3 {layer=8}
T {corner follows the triode over the corners. With Cf the corner is near} 1760 -55 0 0 0.3 0.3 {layer=8}
T {7.3 kHz at tt. Bulk on ref, where both ends sit.} 1760 -30 0 0 0.3 0.3 {layer=8}
T {Estimated wire loads. Without them the inner nodes carry no capacitance of} 1760 -5 0 0 0.3 0.3 {layer=8}
T {their own, and ngspice stalled on them at range edges.} 1760 20 0 0 0.3 0.3 {layer=8}
T {30 x 30 um, about 1.36 pF at the kit's 1.5 fF/um2: larger rings at power-up,} 1760 45 0 0 0.3 0.3 {layer=8}
T {smaller costs THD} 1760 70 0 0 0.3 0.3 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Mf1
l=60u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 -30 20 -50 {lab=f1}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l1 sig_type=std_logic lab=f1}
N 20 30 20 50 {lab=z}
C {devices/lab_pin.sym} 20 50 0 1 {name=l2 sig_type=std_logic lab=z}
N -20 0 -60 0 {lab=vc}
C {devices/lab_pin.sym} -60 0 0 0 {name=l3 sig_type=std_logic lab=vc}
N 20 0 100 0 {lab=ref}
C {devices/lab_pin.sym} 100 0 0 1 {name=l4 sig_type=std_logic lab=ref}
T {Pre-filter triode on vc, 0.5/60 um,} -60 70 0 0 0.25 0.25 {layer=4}
T {three in series with Cf set 7.3 kHz at tt} -60 95 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 0 0 0 {name=Mf2
l=60u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 460 -30 460 -50 {lab=f2}
C {devices/lab_pin.sym} 460 -50 0 1 {name=l5 sig_type=std_logic lab=f2}
N 460 30 460 50 {lab=f1}
C {devices/lab_pin.sym} 460 50 0 1 {name=l6 sig_type=std_logic lab=f1}
N 420 0 380 0 {lab=vc}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 sig_type=std_logic lab=vc}
N 460 0 540 0 {lab=ref}
C {devices/lab_pin.sym} 540 0 0 1 {name=l8 sig_type=std_logic lab=ref}
T {Second pre-filter section, as Mf1} 380 70 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 0 0 0 {name=Mf3
l=60u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 900 -30 900 -50 {lab=zf}
C {devices/lab_pin.sym} 900 -50 0 1 {name=l9 sig_type=std_logic lab=zf}
N 900 30 900 50 {lab=f2}
C {devices/lab_pin.sym} 900 50 0 1 {name=l10 sig_type=std_logic lab=f2}
N 860 0 820 0 {lab=vc}
C {devices/lab_pin.sym} 820 0 0 0 {name=l11 sig_type=std_logic lab=vc}
N 900 0 980 0 {lab=ref}
C {devices/lab_pin.sym} 980 0 0 1 {name=l12 sig_type=std_logic lab=ref}
T {Third pre-filter section, as Mf1} 820 70 0 0 0.25 0.25 {layer=4}
C {devices/capa.sym} 1320 0 0 0 {name=Cwf1
value=10f
m=1
}
N 1320 -30 1320 -50 {lab=f1}
C {devices/lab_pin.sym} 1320 -50 0 1 {name=l13 sig_type=std_logic lab=f1}
N 1320 30 1320 50 {lab=vss}
C {devices/lab_pin.sym} 1320 50 0 1 {name=l14 sig_type=std_logic lab=vss}
T {Estimated wire load on f1,} 1260 70 0 0 0.25 0.25 {layer=4}
T {keeps Newton off a bare node} 1260 95 0 0 0.25 0.25 {layer=4}
C {devices/capa.sym} 0 240 0 0 {name=Cwf2
value=10f
m=1
}
N 0 210 0 190 {lab=f2}
C {devices/lab_pin.sym} 0 190 0 1 {name=l15 sig_type=std_logic lab=f2}
N 0 270 0 290 {lab=vss}
C {devices/lab_pin.sym} 0 290 0 1 {name=l16 sig_type=std_logic lab=vss}
T {Estimated wire load on f2, as Cwf1} -60 310 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 440 240 0 0 {name=Cf
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
N 440 210 440 190 {lab=zf}
C {devices/lab_pin.sym} 440 190 0 1 {name=l17 sig_type=std_logic lab=zf}
N 440 270 440 290 {lab=ref}
C {devices/lab_pin.sym} 440 290 0 1 {name=l18 sig_type=std_logic lab=ref}
T {Pre-filter cap, 30 x 30 um, about 1.36 pF.} 380 310 0 0 0.25 0.25 {layer=4}
T {Larger rings at power-up, smaller costs THD} 380 335 0 0 0.25 0.25 {layer=4}
T {LOCAL BIAS} -60 600 0 0 0.4 0.4 {}
T {10 nA from ibias through a long stack, mirrored to both rails in units of} 1760 640 0 0 0.3 0.3 {layer=8}
T {1/6 um, 3.3 nA each. The tail mismatch is the servo's offset, so every tail} 1760 665 0 0 0.3 0.3 {layer=8}
T {and bias unit is 6 um long with 1 um fingers on both types.} 1760 690 0 0 0.3 0.3 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 720 0 0 {name=Mb1
l=20u
w=1.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 690 20 670 {lab=pb}
C {devices/lab_pin.sym} 20 670 0 1 {name=l19 sig_type=std_logic lab=pb}
N 20 750 20 770 {lab=b1}
C {devices/lab_pin.sym} 20 770 0 1 {name=l20 sig_type=std_logic lab=b1}
N -20 720 -60 720 {lab=ibias}
C {devices/lab_pin.sym} -60 720 0 0 {name=l21 sig_type=std_logic lab=ibias}
N 20 720 100 720 {lab=vss}
C {devices/lab_pin.sym} 100 720 0 1 {name=l22 sig_type=std_logic lab=vss}
T {Long stack from the ibias diode, about 10 nA} -60 790 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 720 0 0 {name=Mb2
l=20u
w=1.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 460 690 460 670 {lab=b1}
C {devices/lab_pin.sym} 460 670 0 1 {name=l23 sig_type=std_logic lab=b1}
N 460 750 460 770 {lab=b2}
C {devices/lab_pin.sym} 460 770 0 1 {name=l24 sig_type=std_logic lab=b2}
N 420 720 380 720 {lab=ibias}
C {devices/lab_pin.sym} 380 720 0 0 {name=l25 sig_type=std_logic lab=ibias}
N 460 720 540 720 {lab=vss}
C {devices/lab_pin.sym} 540 720 0 1 {name=l26 sig_type=std_logic lab=vss}
T {Second stack device, as Mb1} 380 790 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 720 0 0 {name=Mb3
l=20u
w=1.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 900 690 900 670 {lab=b2}
C {devices/lab_pin.sym} 900 670 0 1 {name=l27 sig_type=std_logic lab=b2}
N 900 750 900 770 {lab=vss}
C {devices/lab_pin.sym} 900 770 0 1 {name=l28 sig_type=std_logic lab=vss}
N 860 720 820 720 {lab=ibias}
C {devices/lab_pin.sym} 820 720 0 0 {name=l29 sig_type=std_logic lab=ibias}
N 900 720 980 720 {lab=vss}
C {devices/lab_pin.sym} 980 720 0 1 {name=l30 sig_type=std_logic lab=vss}
T {Third stack device, as Mb1} 820 790 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 720 0 0 {name=Mbp
l=6u
w=3u
ng=3
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1340 690 1340 670 {lab=vdd}
C {devices/lab_pin.sym} 1340 670 0 1 {name=l31 sig_type=std_logic lab=vdd}
N 1340 750 1340 770 {lab=pb}
C {devices/lab_pin.sym} 1340 770 0 1 {name=l32 sig_type=std_logic lab=pb}
N 1300 720 1260 720 {lab=pb}
C {devices/lab_pin.sym} 1260 720 0 0 {name=l33 sig_type=std_logic lab=pb}
N 1340 720 1420 720 {lab=vdd}
C {devices/lab_pin.sym} 1420 720 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {Bias diode, three 1/6 um fingers.} 1260 790 0 0 0.25 0.25 {layer=4}
T {6 um long because tail mismatch is the offset} 1260 815 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 960 0 0 {name=Mbq
l=6u
w=3u
ng=3
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 930 20 910 {lab=vdd}
C {devices/lab_pin.sym} 20 910 0 1 {name=l35 sig_type=std_logic lab=vdd}
N 20 990 20 1010 {lab=nb}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l36 sig_type=std_logic lab=nb}
N -20 960 -60 960 {lab=pb}
C {devices/lab_pin.sym} -60 960 0 0 {name=l37 sig_type=std_logic lab=pb}
N 20 960 100 960 {lab=vdd}
C {devices/lab_pin.sym} 100 960 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {Copy of Mbp, 10 nA into the nb diode} -60 1030 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 960 0 0 {name=Mbn
l=6u
w=3u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 460 930 460 910 {lab=nb}
C {devices/lab_pin.sym} 460 910 0 1 {name=l39 sig_type=std_logic lab=nb}
N 460 990 460 1010 {lab=vss}
C {devices/lab_pin.sym} 460 1010 0 1 {name=l40 sig_type=std_logic lab=vss}
N 420 960 380 960 {lab=nb}
C {devices/lab_pin.sym} 380 960 0 0 {name=l41 sig_type=std_logic lab=nb}
N 460 960 540 960 {lab=vss}
C {devices/lab_pin.sym} 540 960 0 1 {name=l42 sig_type=std_logic lab=vss}
T {nb diode, three 1/6 um fingers like Mbp} 380 1030 0 0 0.25 0.25 {layer=4}
T {FINE UP} -60 1320 0 0 0.4 0.4 {}
T {NMOS pair, zf against ref} 1760 1360 0 0 0.3 0.3 {layer=8}
T {The zf device is 30 times weaker than the ref device, so at balance only a} 1760 1385 0 0 0.3 0.3 {layer=8}
T {thirtieth of the tail flows to the mirror. Its current grows exponentially} 1760 1410 0 0 0.3 0.3 {layer=8}
T {with zf until the whole tail flows, about 100 mV up. L = 12 um for matching.} 1760 1435 0 0 0.3 0.3 {layer=8}
T {Tail: one unit in the low range, 11 more steered in by hi in the high range,} 1760 1460 0 0 0.3 0.3 {layer=8}
T {so the fine gain and the crossover rise with the loop's own drop in gain} 1760 1485 0 0 0.3 0.3 {layer=8}
T {Steering switches: the extra tail goes to vdd in the low range, so it never} 1760 1510 0 0 0.3 0.3 {layer=8}
T {turns off and needs no time to start} 1760 1535 0 0 0.3 0.3 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1440 0 0 {name=Mfu
l=12u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 1410 20 1390 {lab=du}
C {devices/lab_pin.sym} 20 1390 0 1 {name=l43 sig_type=std_logic lab=du}
N 20 1470 20 1490 {lab=tf}
C {devices/lab_pin.sym} 20 1490 0 1 {name=l44 sig_type=std_logic lab=tf}
N -20 1440 -60 1440 {lab=zf}
C {devices/lab_pin.sym} -60 1440 0 0 {name=l45 sig_type=std_logic lab=zf}
N 20 1440 100 1440 {lab=vss}
C {devices/lab_pin.sym} 100 1440 0 1 {name=l46 sig_type=std_logic lab=vss}
T {Fine up pair, zf side, 1/12 um.} -60 1510 0 0 0.25 0.25 {layer=4}
T {30 times weaker than Mfur, so it takes} -60 1535 0 0 0.25 0.25 {layer=4}
T {a thirtieth of the tail at balance} -60 1560 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 1440 0 0 {name=Mfur
l=12u
w=30u
ng=30
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 460 1410 460 1390 {lab=vdd}
C {devices/lab_pin.sym} 460 1390 0 1 {name=l47 sig_type=std_logic lab=vdd}
N 460 1470 460 1490 {lab=tf}
C {devices/lab_pin.sym} 460 1490 0 1 {name=l48 sig_type=std_logic lab=tf}
N 420 1440 380 1440 {lab=ref}
C {devices/lab_pin.sym} 380 1440 0 0 {name=l49 sig_type=std_logic lab=ref}
N 460 1440 540 1440 {lab=vss}
C {devices/lab_pin.sym} 540 1440 0 1 {name=l50 sig_type=std_logic lab=vss}
T {Fine up pair, ref side, 30 fingers of 1/12 um,} 380 1510 0 0 0.25 0.25 {layer=4}
T {long for matching} 380 1535 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 1440 0 0 {name=Mtf
l=6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 900 1410 900 1390 {lab=tf}
C {devices/lab_pin.sym} 900 1390 0 1 {name=l51 sig_type=std_logic lab=tf}
N 900 1470 900 1490 {lab=vss}
C {devices/lab_pin.sym} 900 1490 0 1 {name=l52 sig_type=std_logic lab=vss}
N 860 1440 820 1440 {lab=nb}
C {devices/lab_pin.sym} 820 1440 0 0 {name=l53 sig_type=std_logic lab=nb}
N 900 1440 980 1440 {lab=vss}
C {devices/lab_pin.sym} 980 1440 0 1 {name=l54 sig_type=std_logic lab=vss}
T {Low-range tail, one 1/6 um unit, 3.3 nA} 820 1510 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 1440 0 0 {name=Mtfh
l=6u
w=11u
ng=11
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1340 1410 1340 1390 {lab=tfh}
C {devices/lab_pin.sym} 1340 1390 0 1 {name=l55 sig_type=std_logic lab=tfh}
N 1340 1470 1340 1490 {lab=vss}
C {devices/lab_pin.sym} 1340 1490 0 1 {name=l56 sig_type=std_logic lab=vss}
N 1300 1440 1260 1440 {lab=nb}
C {devices/lab_pin.sym} 1260 1440 0 0 {name=l57 sig_type=std_logic lab=nb}
N 1340 1440 1420 1440 {lab=vss}
C {devices/lab_pin.sym} 1420 1440 0 1 {name=l58 sig_type=std_logic lab=vss}
T {Eleven more units in the high range,} 1260 1510 0 0 0.25 0.25 {layer=4}
T {so the fine gain follows the loop gain} 1260 1535 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1680 0 0 {name=Mtfs
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 1650 20 1630 {lab=tf}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l59 sig_type=std_logic lab=tf}
N 20 1710 20 1730 {lab=tfh}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l60 sig_type=std_logic lab=tfh}
N -20 1680 -60 1680 {lab=hi}
C {devices/lab_pin.sym} -60 1680 0 0 {name=l61 sig_type=std_logic lab=hi}
N 20 1680 100 1680 {lab=vss}
C {devices/lab_pin.sym} 100 1680 0 1 {name=l62 sig_type=std_logic lab=vss}
T {Steers Mtfh into the pair in the high range,} -60 1750 0 0 0.25 0.25 {layer=4}
T {short for a small drop} -60 1775 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 1680 0 0 {name=Mtfd
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 460 1650 460 1630 {lab=vdd}
C {devices/lab_pin.sym} 460 1630 0 1 {name=l63 sig_type=std_logic lab=vdd}
N 460 1710 460 1730 {lab=tfh}
C {devices/lab_pin.sym} 460 1730 0 1 {name=l64 sig_type=std_logic lab=tfh}
N 420 1680 380 1680 {lab=hi_b}
C {devices/lab_pin.sym} 380 1680 0 0 {name=l65 sig_type=std_logic lab=hi_b}
N 460 1680 540 1680 {lab=vss}
C {devices/lab_pin.sym} 540 1680 0 1 {name=l66 sig_type=std_logic lab=vss}
T {Dumps Mtfh to vdd in the low range,} 380 1750 0 0 0.25 0.25 {layer=4}
T {so it never turns off} 380 1775 0 0 0.25 0.25 {layer=4}
T {FINE DOWN} -60 2040 0 0 0.4 0.4 {}
T {PMOS pair, the mirror image of the up pair} 1760 2080 0 0 0.3 0.3 {layer=8}
T {Bulk on vdd, not on tg. A well on tg put the pair's well and gate} 1760 2105 0 0 0.3 0.3 {layer=8}
T {capacitance on a node that the 3.3 nA tail must slew, and after power-up the} 1760 2130 0 0 0.3 0.3 {layer=8}
T {pair stayed off for up to 300 us while tg rose.} 1760 2155 0 0 0.3 0.3 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2160 0 0 {name=Mfd
l=12u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 2130 20 2110 {lab=tg}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l67 sig_type=std_logic lab=tg}
N 20 2190 20 2210 {lab=dn}
C {devices/lab_pin.sym} 20 2210 0 1 {name=l68 sig_type=std_logic lab=dn}
N -20 2160 -60 2160 {lab=zf}
C {devices/lab_pin.sym} -60 2160 0 0 {name=l69 sig_type=std_logic lab=zf}
N 20 2160 100 2160 {lab=vdd}
C {devices/lab_pin.sym} 100 2160 0 1 {name=l70 sig_type=std_logic lab=vdd}
T {Fine down pair, zf side, mirror of Mfu.} -60 2230 0 0 0.25 0.25 {layer=4}
T {Well on vdd, so tg carries no well capacitance} -60 2255 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 2160 0 0 {name=Mfdr
l=12u
w=30u
ng=30
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 460 2130 460 2110 {lab=tg}
C {devices/lab_pin.sym} 460 2110 0 1 {name=l71 sig_type=std_logic lab=tg}
N 460 2190 460 2210 {lab=vss}
C {devices/lab_pin.sym} 460 2210 0 1 {name=l72 sig_type=std_logic lab=vss}
N 420 2160 380 2160 {lab=ref}
C {devices/lab_pin.sym} 380 2160 0 0 {name=l73 sig_type=std_logic lab=ref}
N 460 2160 540 2160 {lab=vdd}
C {devices/lab_pin.sym} 540 2160 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {Fine down pair, ref side, mirror of Mfur} 380 2230 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 2160 0 0 {name=Mtg
l=6u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 900 2130 900 2110 {lab=vdd}
C {devices/lab_pin.sym} 900 2110 0 1 {name=l75 sig_type=std_logic lab=vdd}
N 900 2190 900 2210 {lab=tg}
C {devices/lab_pin.sym} 900 2210 0 1 {name=l76 sig_type=std_logic lab=tg}
N 860 2160 820 2160 {lab=pb}
C {devices/lab_pin.sym} 820 2160 0 0 {name=l77 sig_type=std_logic lab=pb}
N 900 2160 980 2160 {lab=vdd}
C {devices/lab_pin.sym} 980 2160 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {Low-range tail, one 1/6 um unit, 3.3 nA} 820 2230 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 2160 0 0 {name=Mtgh
l=6u
w=11u
ng=11
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1340 2130 1340 2110 {lab=vdd}
C {devices/lab_pin.sym} 1340 2110 0 1 {name=l79 sig_type=std_logic lab=vdd}
N 1340 2190 1340 2210 {lab=tgh}
C {devices/lab_pin.sym} 1340 2210 0 1 {name=l80 sig_type=std_logic lab=tgh}
N 1300 2160 1260 2160 {lab=pb}
C {devices/lab_pin.sym} 1260 2160 0 0 {name=l81 sig_type=std_logic lab=pb}
N 1340 2160 1420 2160 {lab=vdd}
C {devices/lab_pin.sym} 1420 2160 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {Eleven more units in the high range} 1260 2230 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2400 0 0 {name=Mtgs
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 2370 20 2350 {lab=tgh}
C {devices/lab_pin.sym} 20 2350 0 1 {name=l83 sig_type=std_logic lab=tgh}
N 20 2430 20 2450 {lab=tg}
C {devices/lab_pin.sym} 20 2450 0 1 {name=l84 sig_type=std_logic lab=tg}
N -20 2400 -60 2400 {lab=hi_b}
C {devices/lab_pin.sym} -60 2400 0 0 {name=l85 sig_type=std_logic lab=hi_b}
N 20 2400 100 2400 {lab=vdd}
C {devices/lab_pin.sym} 100 2400 0 1 {name=l86 sig_type=std_logic lab=vdd}
T {Steers Mtgh into the pair in the high range} -60 2470 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 2400 0 0 {name=Mtgd
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 460 2370 460 2350 {lab=tgh}
C {devices/lab_pin.sym} 460 2350 0 1 {name=l87 sig_type=std_logic lab=tgh}
N 460 2430 460 2450 {lab=vss}
C {devices/lab_pin.sym} 460 2450 0 1 {name=l88 sig_type=std_logic lab=vss}
N 420 2400 380 2400 {lab=hi}
C {devices/lab_pin.sym} 380 2400 0 0 {name=l89 sig_type=std_logic lab=hi}
N 460 2400 540 2400 {lab=vdd}
C {devices/lab_pin.sym} 540 2400 0 1 {name=l90 sig_type=std_logic lab=vdd}
T {Dumps Mtgh to vss in the low range} 380 2470 0 0 0.25 0.25 {layer=4}
T {FAST UP} -60 2760 0 0 0.4 0.4 {}
T {On z itself, exponential} 1760 2800 0 0 0.3 0.3 {layer=8}
T {10 nA tail from ibias; the 0.5/14 device against a 25/1 reference is off by} 1760 2825 0 0 0.3 0.3 {layer=8}
T {a factor of 700 at balance, so it stays off until z is about 0.2 V above ref.} 1760 2850 0 0 0.3 0.3 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2880 0 0 {name=Mtu1
l=20u
w=1.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 2850 20 2830 {lab=tu}
C {devices/lab_pin.sym} 20 2830 0 1 {name=l91 sig_type=std_logic lab=tu}
N 20 2910 20 2930 {lab=tu1}
C {devices/lab_pin.sym} 20 2930 0 1 {name=l92 sig_type=std_logic lab=tu1}
N -20 2880 -60 2880 {lab=ibias}
C {devices/lab_pin.sym} -60 2880 0 0 {name=l93 sig_type=std_logic lab=ibias}
N 20 2880 100 2880 {lab=vss}
C {devices/lab_pin.sym} 100 2880 0 1 {name=l94 sig_type=std_logic lab=vss}
T {Fast up tail, a copy of the Mb1 stack, 10 nA} -60 2950 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 2880 0 0 {name=Mtu2
l=20u
w=1.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 460 2850 460 2830 {lab=tu1}
C {devices/lab_pin.sym} 460 2830 0 1 {name=l95 sig_type=std_logic lab=tu1}
N 460 2910 460 2930 {lab=tu2}
C {devices/lab_pin.sym} 460 2930 0 1 {name=l96 sig_type=std_logic lab=tu2}
N 420 2880 380 2880 {lab=ibias}
C {devices/lab_pin.sym} 380 2880 0 0 {name=l97 sig_type=std_logic lab=ibias}
N 460 2880 540 2880 {lab=vss}
C {devices/lab_pin.sym} 540 2880 0 1 {name=l98 sig_type=std_logic lab=vss}
T {Second stack device, as Mtu1} 380 2950 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 2880 0 0 {name=Mtu3
l=20u
w=1.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 900 2850 900 2830 {lab=tu2}
C {devices/lab_pin.sym} 900 2830 0 1 {name=l99 sig_type=std_logic lab=tu2}
N 900 2910 900 2930 {lab=vss}
C {devices/lab_pin.sym} 900 2930 0 1 {name=l100 sig_type=std_logic lab=vss}
N 860 2880 820 2880 {lab=ibias}
C {devices/lab_pin.sym} 820 2880 0 0 {name=l101 sig_type=std_logic lab=ibias}
N 900 2880 980 2880 {lab=vss}
C {devices/lab_pin.sym} 980 2880 0 1 {name=l102 sig_type=std_logic lab=vss}
T {Third stack device, as Mtu1} 820 2950 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 2880 0 0 {name=Mu
l=14u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1340 2850 1340 2830 {lab=du}
C {devices/lab_pin.sym} 1340 2830 0 1 {name=l103 sig_type=std_logic lab=du}
N 1340 2910 1340 2930 {lab=tu}
C {devices/lab_pin.sym} 1340 2930 0 1 {name=l104 sig_type=std_logic lab=tu}
N 1300 2880 1260 2880 {lab=z}
C {devices/lab_pin.sym} 1260 2880 0 0 {name=l105 sig_type=std_logic lab=z}
N 1340 2880 1420 2880 {lab=vss}
C {devices/lab_pin.sym} 1420 2880 0 1 {name=l106 sig_type=std_logic lab=vss}
T {Fast up pair, z side, 0.5/14 um.} 1260 2950 0 0 0.25 0.25 {layer=4}
T {700 times weaker than Mur, off below 0.2 V} 1260 2975 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3120 0 0 {name=Mur
l=1u
w=25u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 3090 20 3070 {lab=vdd}
C {devices/lab_pin.sym} 20 3070 0 1 {name=l107 sig_type=std_logic lab=vdd}
N 20 3150 20 3170 {lab=tu}
C {devices/lab_pin.sym} 20 3170 0 1 {name=l108 sig_type=std_logic lab=tu}
N -20 3120 -60 3120 {lab=ref}
C {devices/lab_pin.sym} -60 3120 0 0 {name=l109 sig_type=std_logic lab=ref}
N 20 3120 100 3120 {lab=vss}
C {devices/lab_pin.sym} 100 3120 0 1 {name=l110 sig_type=std_logic lab=vss}
T {Fast up pair, ref side, 25/1 um in 5 fingers} -60 3190 0 0 0.25 0.25 {layer=4}
T {FAST DOWN} -60 3480 0 0 0.4 0.4 {}
T {The PMOS image, 10 nA from pb, bulk on vdd as for the fine pair} 1760 3520 0 0 0.3 0.3 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3600 0 0 {name=Mtd
l=6u
w=3u
ng=3
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 3570 20 3550 {lab=vdd}
C {devices/lab_pin.sym} 20 3550 0 1 {name=l111 sig_type=std_logic lab=vdd}
N 20 3630 20 3650 {lab=td}
C {devices/lab_pin.sym} 20 3650 0 1 {name=l112 sig_type=std_logic lab=td}
N -20 3600 -60 3600 {lab=pb}
C {devices/lab_pin.sym} -60 3600 0 0 {name=l113 sig_type=std_logic lab=pb}
N 20 3600 100 3600 {lab=vdd}
C {devices/lab_pin.sym} 100 3600 0 1 {name=l114 sig_type=std_logic lab=vdd}
T {Fast down tail, copy of Mbp, 10 nA} -60 3670 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 3600 0 0 {name=Md
l=14u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 460 3570 460 3550 {lab=td}
C {devices/lab_pin.sym} 460 3550 0 1 {name=l115 sig_type=std_logic lab=td}
N 460 3630 460 3650 {lab=dn}
C {devices/lab_pin.sym} 460 3650 0 1 {name=l116 sig_type=std_logic lab=dn}
N 420 3600 380 3600 {lab=z}
C {devices/lab_pin.sym} 380 3600 0 0 {name=l117 sig_type=std_logic lab=z}
N 460 3600 540 3600 {lab=vdd}
C {devices/lab_pin.sym} 540 3600 0 1 {name=l118 sig_type=std_logic lab=vdd}
T {Fast down pair, z side, mirror of Mu} 380 3670 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 3600 0 0 {name=Mdr
l=1u
w=25u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 900 3570 900 3550 {lab=td}
C {devices/lab_pin.sym} 900 3550 0 1 {name=l119 sig_type=std_logic lab=td}
N 900 3630 900 3650 {lab=vss}
C {devices/lab_pin.sym} 900 3650 0 1 {name=l120 sig_type=std_logic lab=vss}
N 860 3600 820 3600 {lab=ref}
C {devices/lab_pin.sym} 820 3600 0 0 {name=l121 sig_type=std_logic lab=ref}
N 900 3600 980 3600 {lab=vdd}
C {devices/lab_pin.sym} 980 3600 0 1 {name=l122 sig_type=std_logic lab=vdd}
T {Fast down pair, ref side, mirror of Mur} 820 3670 0 0 0.25 0.25 {layer=4}
T {MIRRORS INTO s} -60 3960 0 0 0.4 0.4 {}
T {1/8 um: long for matching of the up against the down current} 1760 4000 0 0 0.3 0.3 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4080 0 0 {name=Mpu1
l=8u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 4050 20 4030 {lab=vdd}
C {devices/lab_pin.sym} 20 4030 0 1 {name=l123 sig_type=std_logic lab=vdd}
N 20 4110 20 4130 {lab=du}
C {devices/lab_pin.sym} 20 4130 0 1 {name=l124 sig_type=std_logic lab=du}
N -20 4080 -60 4080 {lab=du}
C {devices/lab_pin.sym} -60 4080 0 0 {name=l125 sig_type=std_logic lab=du}
N 20 4080 100 4080 {lab=vdd}
C {devices/lab_pin.sym} 100 4080 0 1 {name=l126 sig_type=std_logic lab=vdd}
T {Up mirror diode, 1/8 um,} -60 4150 0 0 0.25 0.25 {layer=4}
T {long to match up against down current} -60 4175 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 4080 0 0 {name=Mpu2
l=8u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 460 4050 460 4030 {lab=vdd}
C {devices/lab_pin.sym} 460 4030 0 1 {name=l127 sig_type=std_logic lab=vdd}
N 460 4110 460 4130 {lab=s}
C {devices/lab_pin.sym} 460 4130 0 1 {name=l128 sig_type=std_logic lab=s}
N 420 4080 380 4080 {lab=du}
C {devices/lab_pin.sym} 380 4080 0 0 {name=l129 sig_type=std_logic lab=du}
N 460 4080 540 4080 {lab=vdd}
C {devices/lab_pin.sym} 540 4080 0 1 {name=l130 sig_type=std_logic lab=vdd}
T {Up mirror output into s, as Mpu1} 380 4150 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 4080 0 0 {name=Mnd1
l=8u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 900 4050 900 4030 {lab=dn}
C {devices/lab_pin.sym} 900 4030 0 1 {name=l131 sig_type=std_logic lab=dn}
N 900 4110 900 4130 {lab=vss}
C {devices/lab_pin.sym} 900 4130 0 1 {name=l132 sig_type=std_logic lab=vss}
N 860 4080 820 4080 {lab=dn}
C {devices/lab_pin.sym} 820 4080 0 0 {name=l133 sig_type=std_logic lab=dn}
N 900 4080 980 4080 {lab=vss}
C {devices/lab_pin.sym} 980 4080 0 1 {name=l134 sig_type=std_logic lab=vss}
T {Down mirror diode, 1/8 um, as Mpu1} 820 4150 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 4080 0 0 {name=Mnd2
l=8u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1340 4050 1340 4030 {lab=s}
C {devices/lab_pin.sym} 1340 4030 0 1 {name=l135 sig_type=std_logic lab=s}
N 1340 4110 1340 4130 {lab=vss}
C {devices/lab_pin.sym} 1340 4130 0 1 {name=l136 sig_type=std_logic lab=vss}
N 1300 4080 1260 4080 {lab=dn}
C {devices/lab_pin.sym} 1260 4080 0 0 {name=l137 sig_type=std_logic lab=dn}
N 1340 4080 1420 4080 {lab=vss}
C {devices/lab_pin.sym} 1420 4080 0 1 {name=l138 sig_type=std_logic lab=vss}
T {Down mirror output into s, as Mnd1} 1260 4150 0 0 0.25 0.25 {layer=4}
T {CLAMPS} -60 4440 0 0 0.4 0.4 {}
T {Diode-connected PMOS each way hold s within about 0.5 V of ref} 1760 4480 0 0 0.3 0.3 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4560 0 0 {name=Mcu
l=13u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 4530 20 4510 {lab=s}
C {devices/lab_pin.sym} 20 4510 0 1 {name=l139 sig_type=std_logic lab=s}
N 20 4590 20 4610 {lab=ref}
C {devices/lab_pin.sym} 20 4610 0 1 {name=l140 sig_type=std_logic lab=ref}
N -20 4560 -60 4560 {lab=ref}
C {devices/lab_pin.sym} -60 4560 0 0 {name=l141 sig_type=std_logic lab=ref}
N 20 4560 100 4560 {lab=s}
C {devices/lab_pin.sym} 100 4560 0 1 {name=l142 sig_type=std_logic lab=s}
T {Clamp diode, 0.5/13 um, holds s} -60 4630 0 0 0.25 0.25 {layer=4}
T {within about 0.5 V above ref} -60 4655 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 4560 0 0 {name=Mcd
l=13u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 460 4530 460 4510 {lab=ref}
C {devices/lab_pin.sym} 460 4510 0 1 {name=l143 sig_type=std_logic lab=ref}
N 460 4590 460 4610 {lab=s}
C {devices/lab_pin.sym} 460 4610 0 1 {name=l144 sig_type=std_logic lab=s}
N 420 4560 380 4560 {lab=s}
C {devices/lab_pin.sym} 380 4560 0 0 {name=l145 sig_type=std_logic lab=s}
N 460 4560 540 4560 {lab=ref}
C {devices/lab_pin.sym} 540 4560 0 1 {name=l146 sig_type=std_logic lab=ref}
T {Clamp diode, as Mcu,} 380 4630 0 0 0.25 0.25 {layer=4}
T {within about 0.5 V below ref} 380 4655 0 0 0.25 0.25 {layer=4}
T {INTEGRATOR} -60 4920 0 0 0.4 0.4 {}
T {55 x 55 um cap_cmim, about 4.5 pF: with the pairs' transconductance it sets} 1760 4960 0 0 0.3 0.3 {layer=8}
T {the servo crossover near 1 to 2 kHz in both ranges} 1760 4985 0 0 0.3 0.3 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 5040 0 0 {name=Cs
model=cap_cmim
w=55u
l=55u
m=1
spiceprefix=X
}
N 0 5010 0 4990 {lab=s}
C {devices/lab_pin.sym} 0 4990 0 1 {name=l147 sig_type=std_logic lab=s}
N 0 5070 0 5090 {lab=ref}
C {devices/lab_pin.sym} 0 5090 0 1 {name=l148 sig_type=std_logic lab=ref}
T {Integrator, 55 x 55 um, about 4.5 pF.} -60 5110 0 0 0.25 0.25 {layer=4}
T {Sets the servo crossover near 1 to 2 kHz} -60 5135 0 0 0.25 0.25 {layer=4}
T {CHARGE DUMMY} -60 5400 0 0 0.4 0.4 {}
T {The auxiliary pair's s-side device changes its current 3 times at a range} 1760 5440 0 0 0.3 0.3 {layer=8}
T {change, and its gate charge with it. This copy, gate on s, steps its current} 1760 5465 0 0 0.3 0.3 {layer=8}
T {the other way (high in the high range), so the two charges cancel.} 1760 5490 0 0 0.3 0.3 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 5520 0 0 {name=Mk
l=3u
w=36u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 5490 20 5470 {lab=tk}
C {devices/lab_pin.sym} 20 5470 0 1 {name=l149 sig_type=std_logic lab=tk}
N 20 5550 20 5570 {lab=vss}
C {devices/lab_pin.sym} 20 5570 0 1 {name=l150 sig_type=std_logic lab=vss}
N -20 5520 -60 5520 {lab=s}
C {devices/lab_pin.sym} -60 5520 0 0 {name=l151 sig_type=std_logic lab=s}
N 20 5520 100 5520 {lab=tk}
C {devices/lab_pin.sym} 100 5520 0 1 {name=l152 sig_type=std_logic lab=tk}
T {Charge dummy, a copy of the gm cell's Mx,} -60 5590 0 0 0.25 0.25 {layer=4}
T {gate on s} -60 5615 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 5520 0 0 {name=Mk1
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 460 5490 460 5470 {lab=vdd}
C {devices/lab_pin.sym} 460 5470 0 1 {name=l153 sig_type=std_logic lab=vdd}
N 460 5550 460 5570 {lab=tk}
C {devices/lab_pin.sym} 460 5570 0 1 {name=l154 sig_type=std_logic lab=tk}
N 420 5520 380 5520 {lab=bp}
C {devices/lab_pin.sym} 380 5520 0 0 {name=l155 sig_type=std_logic lab=bp}
N 460 5520 540 5520 {lab=vdd}
C {devices/lab_pin.sym} 540 5520 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {Half of Mta1, 2 uA in both ranges} 380 5590 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 5520 0 0 {name=Mk2
l=4u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 900 5490 900 5470 {lab=vdd}
C {devices/lab_pin.sym} 900 5470 0 1 {name=l157 sig_type=std_logic lab=vdd}
N 900 5550 900 5570 {lab=sk2}
C {devices/lab_pin.sym} 900 5570 0 1 {name=l158 sig_type=std_logic lab=sk2}
N 860 5520 820 5520 {lab=bp}
C {devices/lab_pin.sym} 820 5520 0 0 {name=l159 sig_type=std_logic lab=bp}
N 900 5520 980 5520 {lab=vdd}
C {devices/lab_pin.sym} 980 5520 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {Half of Mta2, 4 uA more in the high range,} 820 5590 0 0 0.25 0.25 {layer=4}
T {so the dummy steps against the auxiliary pair} 820 5615 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 5520 0 0 {name=Mksw
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1340 5490 1340 5470 {lab=sk2}
C {devices/lab_pin.sym} 1340 5470 0 1 {name=l161 sig_type=std_logic lab=sk2}
N 1340 5550 1340 5570 {lab=tk}
C {devices/lab_pin.sym} 1340 5570 0 1 {name=l162 sig_type=std_logic lab=tk}
N 1300 5520 1260 5520 {lab=hi_b}
C {devices/lab_pin.sym} 1260 5520 0 0 {name=l163 sig_type=std_logic lab=hi_b}
N 1340 5520 1420 5520 {lab=vdd}
C {devices/lab_pin.sym} 1420 5520 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {Range switch for Mk2, on in the high range} 1260 5590 0 0 0.25 0.25 {layer=4}
T {LEAKAGE DUMMY} -60 5880 0 0 0.4 0.4 {}
T {Held off, gate on ref above its drain and source on dn. At 125 C the NMOS} 1760 5920 0 0 0.3 0.3 {layer=8}
T {pairs' standing currents outgrow the PMOS pairs', which pulls z below ref.} 1760 5945 0 0 0.3 0.3 {layer=8}
T {This device's gate-induced drain leakage into dn grows with temperature too} 1760 5970 0 0 0.3 0.3 {layer=8}
T {and balances them. It is the PDK model's figure, so the offset at 125 C} 1760 5995 0 0 0.3 0.3 {layer=8}
T {follows that model.} 1760 6020 0 0 0.3 0.3 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 6000 0 0 {name=Mgd
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 5970 20 5950 {lab=dn}
C {devices/lab_pin.sym} 20 5950 0 1 {name=l165 sig_type=std_logic lab=dn}
N 20 6030 20 6050 {lab=dn}
C {devices/lab_pin.sym} 20 6050 0 1 {name=l166 sig_type=std_logic lab=dn}
N -20 6000 -60 6000 {lab=ref}
C {devices/lab_pin.sym} -60 6000 0 0 {name=l167 sig_type=std_logic lab=ref}
N 20 6000 100 6000 {lab=ref}
C {devices/lab_pin.sym} 100 6000 0 1 {name=l168 sig_type=std_logic lab=ref}
T {Leakage dummy, held off. Its GIDL into dn} -60 6070 0 0 0.25 0.25 {layer=4}
T {balances the NMOS pairs at 125 C} -60 6095 0 0 0.25 0.25 {layer=4}
