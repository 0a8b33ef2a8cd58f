v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {reference diode and its copy} 0 -70 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Qbias model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=eref}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=gnd}
C {sg13g2_pr/rppd.sym} 340 0 0 0 {name=rref w=1u l=7.47u m=1 b=0 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=eref}
C {lab_pin.sym} 340 30 0 1 {name=l6 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 140 0 0 {name=qcopy model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 110 0 1 {name=l7 lab=pgate}
C {lab_pin.sym} -20 140 0 0 {name=l8 lab=ib}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=ecopy}
C {lab_pin.sym} 20 140 0 1 {name=l10 lab=gnd}
C {sg13g2_pr/rppd.sym} 340 140 0 0 {name=rcopy w=1u l=7.47u m=1 b=0 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 340 110 0 1 {name=l11 lab=ecopy}
C {lab_pin.sym} 340 170 0 1 {name=l12 lab=gnd}
T {pmos mirror} 0 210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 280 0 0 {name=mdiode w=20u l=0.5u ng=1 m=1 as=5.80p ad=5.80p ps=41.16u pd=41.16u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 310 0 1 {name=l13 lab=pgate}
C {lab_pin.sym} -20 280 0 0 {name=l14 lab=pgate}
C {lab_pin.sym} 20 250 0 1 {name=l15 lab=vcc}
C {lab_pin.sym} 20 280 0 1 {name=l16 lab=vcc}
T {25 units, about 1.3 mA at tt, because this stage compresses first} 0 350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 420 0 0 {name=mstage1 w=500u l=0.5u ng=25 m=1 as=145.0p ad=145.0p ps=1029u pd=1029u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 450 0 1 {name=l17 lab=v1}
C {lab_pin.sym} -20 420 0 0 {name=l18 lab=pgate}
C {lab_pin.sym} 20 390 0 1 {name=l19 lab=vcc}
C {lab_pin.sym} 20 420 0 1 {name=l20 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 420 0 0 {name=mreplica w=60u l=0.5u ng=3 m=1 as=17.40p ad=17.40p ps=123.48u pd=123.48u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 360 450 0 1 {name=l21 lab=bias}
C {lab_pin.sym} 320 420 0 0 {name=l22 lab=pgate}
C {lab_pin.sym} 360 390 0 1 {name=l23 lab=vcc}
C {lab_pin.sym} 360 420 0 1 {name=l24 lab=vcc}
T {stage replica} 0 490 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 560 0 0 {name=qreplica model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 530 0 1 {name=l25 lab=bias}
C {lab_pin.sym} -20 560 0 0 {name=l26 lab=rbase}
C {lab_pin.sym} 20 590 0 1 {name=l27 lab=ereplica}
C {lab_pin.sym} 20 560 0 1 {name=l28 lab=gnd}
T {stage base resistors scaled by current, so the stages hold when beta falls} 0 630 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 700 0 0 {name=rbase w=0.5u l=409.64u m=1 b=0 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 0 670 0 1 {name=l29 lab=bias}
C {lab_pin.sym} 0 730 0 1 {name=l30 lab=rbase}
C {sg13g2_pr/rppd.sym} 340 700 0 0 {name=rreplica w=1u l=4.89u m=1 b=0 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 340 670 0 1 {name=l31 lab=ereplica}
C {lab_pin.sym} 340 730 0 1 {name=l32 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 0 840 0 0 {name=cbias model=cap_cmim w=36.46u l=36.46u spiceprefix=X}
C {lab_pin.sym} 0 810 0 1 {name=l33 lab=bias}
C {lab_pin.sym} 0 870 0 1 {name=l34 lab=gnd}
T {stage 1, shunt feedback} 0 910 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 980 0 0 {name=cin model=cap_cmim w=25.77u l=25.77u spiceprefix=X}
C {lab_pin.sym} 0 950 0 1 {name=l35 lab=in}
C {lab_pin.sym} 0 1010 0 1 {name=l36 lab=b1}
T {6 units, enough loop gain for a 55 ohm input} 0 1050 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 1120 0 0 {name=q1 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 20 1090 0 1 {name=l37 lab=c1}
C {lab_pin.sym} -20 1120 0 0 {name=l38 lab=b1}
C {lab_pin.sym} 20 1150 0 1 {name=l39 lab=e1}
C {lab_pin.sym} 20 1120 0 1 {name=l40 lab=gnd}
T {input real part from feedback, also the base dc path} 0 1190 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 1260 0 0 {name=rf w=1u l=4.53u m=1 b=0 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 0 1230 0 1 {name=l41 lab=c1}
C {lab_pin.sym} 0 1290 0 1 {name=l42 lab=b1}
C {sg13g2_pr/cap_cmim.sym} 340 1260 0 0 {name=cf model=cap_cmim w=1.52u l=1.52u spiceprefix=X}
C {lab_pin.sym} 340 1230 0 1 {name=l43 lab=c1}
C {lab_pin.sym} 340 1290 0 1 {name=l44 lab=b1}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=rl1 w=1u l=15.00u m=1 b=0 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 0 1370 0 1 {name=l45 lab=c1}
C {lab_pin.sym} 0 1430 0 1 {name=l46 lab=v1}
C {sg13g2_pr/cap_cmim.sym} 340 1400 0 0 {name=cv1 model=cap_cmim w=36.46u l=36.46u spiceprefix=X}
C {lab_pin.sym} 340 1370 0 1 {name=l47 lab=v1}
C {lab_pin.sym} 340 1430 0 1 {name=l48 lab=gnd}
C {coil.sym} 0 1540 0 0 {name=l1 l=950p spiceprefix=X}
C {lab_pin.sym} 0 1510 0 1 {name=l49 lab=c1}
C {lab_pin.sym} 0 1570 0 1 {name=l50 lab=v1}
C {coil.sym} 340 1540 0 0 {name=le1 l=176p spiceprefix=X}
C {lab_pin.sym} 340 1510 0 1 {name=l51 lab=e1}
C {lab_pin.sym} 340 1570 0 1 {name=l52 lab=gnd}
T {stage 2} 0 1610 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 1680 0 0 {name=cc1 model=cap_cmim w=23.04u l=23.04u spiceprefix=X}
C {lab_pin.sym} 0 1650 0 1 {name=l53 lab=c1}
C {lab_pin.sym} 0 1710 0 1 {name=l54 lab=b2}
C {sg13g2_pr/rppd.sym} 340 1680 0 0 {name=rb2 w=1u l=46.16u m=1 b=0 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 340 1650 0 1 {name=l55 lab=bias}
C {lab_pin.sym} 340 1710 0 1 {name=l56 lab=b2}
C {sg13g2_pr/npn13G2.sym} 0 1820 0 0 {name=q2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 1790 0 1 {name=l57 lab=c2}
C {lab_pin.sym} -20 1820 0 0 {name=l58 lab=b2}
C {lab_pin.sym} 20 1850 0 1 {name=l59 lab=e2}
C {lab_pin.sym} 20 1820 0 1 {name=l60 lab=gnd}
C {sg13g2_pr/rppd.sym} 340 1820 0 0 {name=re2 w=4u l=0.60u m=1 b=0 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 340 1790 0 1 {name=l61 lab=e2}
C {lab_pin.sym} 340 1850 0 1 {name=l62 lab=u2}
C {coil.sym} 0 1960 0 0 {name=le2 l=470p spiceprefix=X}
C {lab_pin.sym} 0 1930 0 1 {name=l63 lab=u2}
C {lab_pin.sym} 0 1990 0 1 {name=l64 lab=x2}
C {sg13g2_pr/rppd.sym} 340 1960 0 0 {name=rx2 w=8u l=1.18u m=1 b=0 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 340 1930 0 1 {name=l65 lab=x2}
C {lab_pin.sym} 340 1990 0 1 {name=l66 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 0 2100 0 0 {name=cx2 model=cap_cmim w=36.46u l=36.46u spiceprefix=X}
C {lab_pin.sym} 0 2070 0 1 {name=l67 lab=x2}
C {lab_pin.sym} 0 2130 0 1 {name=l68 lab=gnd}
T {sets the block gain} 0 2170 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 2240 0 0 {name=rl2 w=1u l=4.01u m=1 b=0 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 0 2210 0 1 {name=l69 lab=c2}
C {lab_pin.sym} 0 2270 0 1 {name=l70 lab=v2}
C {coil.sym} 340 2240 0 0 {name=l2 l=850p spiceprefix=X}
C {lab_pin.sym} 340 2210 0 1 {name=l71 lab=c2}
C {lab_pin.sym} 340 2270 0 1 {name=l72 lab=v2}
T {drop keeps vce below 1.6 V at fast} 0 2310 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 2380 0 0 {name=rc2 w=4u l=3.58u m=1 b=0 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 0 2350 0 1 {name=l73 lab=vcc}
C {lab_pin.sym} 0 2410 0 1 {name=l74 lab=v2}
C {sg13g2_pr/cap_cmim.sym} 340 2380 0 0 {name=cv2 model=cap_cmim w=36.46u l=36.46u spiceprefix=X}
C {lab_pin.sym} 340 2350 0 1 {name=l75 lab=v2}
C {lab_pin.sym} 340 2410 0 1 {name=l76 lab=gnd}
T {stage 3} 0 2450 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 2520 0 0 {name=cc2 model=cap_cmim w=11.41u l=11.41u spiceprefix=X}
C {lab_pin.sym} 0 2490 0 1 {name=l77 lab=c2}
C {lab_pin.sym} 0 2550 0 1 {name=l78 lab=b3}
C {sg13g2_pr/rppd.sym} 340 2520 0 0 {name=rb3 w=1u l=29.57u m=1 b=0 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 340 2490 0 1 {name=l79 lab=bias}
C {lab_pin.sym} 340 2550 0 1 {name=l80 lab=b3}
C {sg13g2_pr/npn13G2.sym} 0 2660 0 0 {name=q3 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 2630 0 1 {name=l81 lab=out}
C {lab_pin.sym} -20 2660 0 0 {name=l82 lab=b3}
C {lab_pin.sym} 20 2690 0 1 {name=l83 lab=e3}
C {lab_pin.sym} 20 2660 0 1 {name=l84 lab=gnd}
C {sg13g2_pr/rppd.sym} 340 2660 0 0 {name=re3 w=16u l=0.71u m=1 b=0 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 340 2630 0 1 {name=l85 lab=e3}
C {lab_pin.sym} 340 2690 0 1 {name=l86 lab=u3}
C {coil.sym} 0 2800 0 0 {name=le3 l=686p spiceprefix=X}
C {lab_pin.sym} 0 2770 0 1 {name=l87 lab=u3}
C {lab_pin.sym} 0 2830 0 1 {name=l88 lab=x3}
C {sg13g2_pr/rppd.sym} 340 2800 0 0 {name=rx3 w=8u l=0.85u m=1 b=0 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 340 2770 0 1 {name=l89 lab=x3}
C {lab_pin.sym} 340 2830 0 1 {name=l90 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 0 2940 0 0 {name=cx3 model=cap_cmim w=36.46u l=36.46u spiceprefix=X}
C {lab_pin.sym} 0 2910 0 1 {name=l91 lab=x3}
C {lab_pin.sym} 0 2970 0 1 {name=l92 lab=gnd}
C {coil.sym} 340 2940 0 0 {name=l3 l=1005p spiceprefix=X}
C {lab_pin.sym} 340 2910 0 1 {name=l93 lab=out}
C {lab_pin.sym} 340 2970 0 1 {name=l94 lab=v3}
C {sg13g2_pr/rppd.sym} 0 3080 0 0 {name=rc3 w=8u l=6.20u m=1 b=0 model=rppd body=gnd spiceprefix=X}
C {lab_pin.sym} 0 3050 0 1 {name=l95 lab=vcc}
C {lab_pin.sym} 0 3110 0 1 {name=l96 lab=v3}
C {sg13g2_pr/cap_cmim.sym} 340 3080 0 0 {name=cv3 model=cap_cmim w=36.46u l=36.46u spiceprefix=X}
C {lab_pin.sym} 340 3050 0 1 {name=l97 lab=v3}
C {lab_pin.sym} 340 3110 0 1 {name=l98 lab=gnd}
T {supply decoupling} 0 3150 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 3220 0 0 {name=cvcc model=cap_cmim w=51.59u l=51.59u spiceprefix=X}
C {lab_pin.sym} 0 3190 0 1 {name=l99 lab=vcc}
C {lab_pin.sym} 0 3250 0 1 {name=l100 lab=gnd}
T {wire loads} 0 3290 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 3360 0 0 {name=win model=cparasitic c=5f spiceprefix=X}
C {lab_pin.sym} 0 3330 0 1 {name=l101 lab=in}
C {lab_pin.sym} 0 3390 0 1 {name=l102 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 340 3360 0 0 {name=wb1 model=cparasitic c=3f spiceprefix=X}
C {lab_pin.sym} 340 3330 0 1 {name=l103 lab=b1}
C {lab_pin.sym} 340 3390 0 1 {name=l104 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 0 3500 0 0 {name=wc1 model=cparasitic c=5f spiceprefix=X}
C {lab_pin.sym} 0 3470 0 1 {name=l105 lab=c1}
C {lab_pin.sym} 0 3530 0 1 {name=l106 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 340 3500 0 0 {name=wb2 model=cparasitic c=3f spiceprefix=X}
C {lab_pin.sym} 340 3470 0 1 {name=l107 lab=b2}
C {lab_pin.sym} 340 3530 0 1 {name=l108 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 0 3640 0 0 {name=wc2 model=cparasitic c=5f spiceprefix=X}
C {lab_pin.sym} 0 3610 0 1 {name=l109 lab=c2}
C {lab_pin.sym} 0 3670 0 1 {name=l110 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 340 3640 0 0 {name=wb3 model=cparasitic c=3f spiceprefix=X}
C {lab_pin.sym} 340 3610 0 1 {name=l111 lab=b3}
C {lab_pin.sym} 340 3670 0 1 {name=l112 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 0 3780 0 0 {name=wout model=cparasitic c=8f spiceprefix=X}
C {lab_pin.sym} 0 3750 0 1 {name=l113 lab=out}
C {lab_pin.sym} 0 3810 0 1 {name=l114 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 340 3780 0 0 {name=wbias model=cparasitic c=5f spiceprefix=X}
C {lab_pin.sym} 340 3750 0 1 {name=l115 lab=bias}
C {lab_pin.sym} 340 3810 0 1 {name=l116 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 0 3920 0 0 {name=wvcc model=cparasitic c=10f spiceprefix=X}
C {lab_pin.sym} 0 3890 0 1 {name=l117 lab=vcc}
C {lab_pin.sym} 0 3950 0 1 {name=l118 lab=gnd}
C {iopin.sym} -400 0 0 0 {name=p1 lab=in}
C {iopin.sym} -400 20 0 0 {name=p2 lab=out}
C {iopin.sym} -400 40 0 0 {name=p3 lab=vcc}
C {iopin.sym} -400 60 0 0 {name=p4 lab=gnd}
C {iopin.sym} -400 80 0 0 {name=p5 lab=ib}
