v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {2.8 pF, 2 ohm
at 29.5 GHz} 170 -20 0 0 0.2 0.2 {}
T {input shunt, sets S11
and feeds the Q1 base} 170 -280 0 0 0.2 0.2 {}
T {1.5 mA, Nx=4 keeps the
internal emitter R small} 550 -20 0 0 0.2 0.2 {}
T {c1 peaks near 36 GHz
(stagger high)} 550 -280 0 0 0.2 0.2 {}
T {real input part,
sets the stage 1 gain} 550 200 0 0 0.2 0.2 {}
T {0.27 V drop
sets 1.5 mA} 630 420 0 0 0.2 0.2 {}
T {lowers the c1 Q} 1050 -280 0 0 0.2 0.2 {}
T {1.4 pF coupling} 1050 -20 0 0 0.2 0.2 {}
T {2 pF bypass} 1050 420 0 0 0.2 0.2 {}
T {base feed} 1490 -280 0 0 0.2 0.2 {}
T {2 mA, Nx=4} 1870 -20 0 0 0.2 0.2 {}
T {c2 peaks near 25 GHz
(stagger low)} 1870 -280 0 0 0.2 0.2 {}
T {unbypassed,
sets the stage 2 gain} 1950 200 0 0 0.2 0.2 {}
T {drop sets 2 mA} 1950 420 0 0 0.2 0.2 {}
T {flattens the c2 tank} 2370 -280 0 0 0.2 0.2 {}
T {1.1 pF coupling} 2370 -20 0 0 0.2 0.2 {}
T {2 pF bypass} 2370 420 0 0 0.2 0.2 {}
T {base feed, damps g3} 2810 -280 0 0 0.2 0.2 {}
T {3.5 mA covers 2.8 mA peak
into 50 ohm at slow 85 C} 3190 -20 0 0 0.2 0.2 {}
T {feeds out, broad
output tank} 3190 -280 0 0 0.2 0.2 {}
T {unbypassed,
for linearity} 3270 200 0 0 0.2 0.2 {}
T {drop sets 3.5 mA} 3270 420 0 0 0.2 0.2 {}
T {shunt feedback sets S22,
no lossy output shunt} 3690 -280 0 0 0.2 0.2 {}
T {blocks DC} 3690 -20 0 0 0.2 0.2 {}
T {3 pF bypass} 3690 420 0 0 0.2 0.2 {}
T {takes the 50 uA
reference} 110 800 0 0 0.2 0.2 {}
T {2 kohm} 190 980 0 0 0.2 0.2 {}
T {Qm1, Qm2, Rm1, Rm2: unit copies of Qbias
and Rbias, 100 uA into Mp0} 400 1080 0 0 0.2 0.2 {}
T {unit pmos 40u/0.3u, 1:4 gives 400 uA into Qd,
wide for 0.2 V headroom at slow} 400 540 0 0 0.2 0.2 {}
T {replica, 0.4 mA} 2750 800 0 0 0.2 0.2 {}
T {bn rises as beta drops,
holds the gain at hbt_wcs} 2430 800 0 0 0.2 0.2 {}
T {0.25 V, sets the
stage emitter drops} 2830 980 0 0 0.2 0.2 {}
T {2 pF bias
decoupling} 3250 800 0 0 0.2 0.2 {}
T {4 pF supply
decoupling} 3690 800 0 0 0.2 0.2 {}
T {wire loads} 0 1200 0 0 0.2 0.2 {}
C {iopin.sym} -500 -400 0 0 {name=p1 lab=in}
C {iopin.sym} -500 -360 0 0 {name=p2 lab=out}
C {iopin.sym} -500 -320 0 0 {name=p3 lab=vcc}
C {iopin.sym} -500 -280 0 0 {name=p4 lab=gnd}
C {iopin.sym} -500 -240 0 0 {name=p5 lab=ib}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cin model=cap_cmim w=43.2u l=43.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=in}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=g1}
C {sg13g2_pr/rppd.sym} 0 -260 0 0 {name=Rb1 w=4.7u l=0.51u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -290 0 0 {name=l3 lab=bn}
C {lab_pin.sym} 0 -230 0 0 {name=l4 lab=g1}
C {sg13g2_pr/npn13G2.sym} 440 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 460 -30 0 1 {name=l5 lab=c1}
C {lab_pin.sym} 420 0 0 0 {name=l6 lab=g1}
C {lab_pin.sym} 460 30 0 1 {name=l7 lab=e1}
C {lab_pin.sym} 460 0 0 1 {name=l8 lab=gnd}
C {coil.sym} 460 -260 0 0 {name=L1 l=410p spiceprefix=X}
C {lab_pin.sym} 460 -290 0 0 {name=l9 lab=vcc}
C {lab_pin.sym} 460 -230 0 0 {name=l10 lab=c1}
C {coil.sym} 460 220 0 0 {name=Le1 l=340p spiceprefix=X}
C {lab_pin.sym} 460 190 0 0 {name=l11 lab=e1}
C {lab_pin.sym} 460 250 0 0 {name=l12 lab=x1}
C {sg13g2_pr/rppd.sym} 460 440 0 0 {name=Re1 w=4u l=2.45u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 410 0 0 {name=l13 lab=x1}
C {lab_pin.sym} 460 470 0 0 {name=l14 lab=gnd}
C {sg13g2_pr/rppd.sym} 880 -260 0 0 {name=Rp1 w=2u l=3.66u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 -290 0 0 {name=l15 lab=vcc}
C {lab_pin.sym} 880 -230 0 0 {name=l16 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 880 0 0 0 {name=Cc1 model=cap_cmim w=30.6u l=30.6u m=1 spiceprefix=X}
C {lab_pin.sym} 880 -30 0 0 {name=l17 lab=c1}
C {lab_pin.sym} 880 30 0 0 {name=l18 lab=g2}
C {sg13g2_pr/cap_cmim.sym} 880 440 0 0 {name=Ce1 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 880 410 0 0 {name=l19 lab=x1}
C {lab_pin.sym} 880 470 0 0 {name=l20 lab=gnd}
C {sg13g2_pr/rppd.sym} 1320 -260 0 0 {name=Rb2 w=1u l=1.51u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 -290 0 0 {name=l21 lab=bn}
C {lab_pin.sym} 1320 -230 0 0 {name=l22 lab=g2}
C {sg13g2_pr/npn13G2.sym} 1760 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1780 -30 0 1 {name=l23 lab=c2}
C {lab_pin.sym} 1740 0 0 0 {name=l24 lab=g2}
C {lab_pin.sym} 1780 30 0 1 {name=l25 lab=e2}
C {lab_pin.sym} 1780 0 0 1 {name=l26 lab=gnd}
C {coil.sym} 1780 -260 0 0 {name=L2 l=330p spiceprefix=X}
C {lab_pin.sym} 1780 -290 0 0 {name=l27 lab=vcc}
C {lab_pin.sym} 1780 -230 0 0 {name=l28 lab=c2}
C {sg13g2_pr/rppd.sym} 1780 220 0 0 {name=Ru2 w=10u l=0.65u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1780 190 0 0 {name=l29 lab=e2}
C {lab_pin.sym} 1780 250 0 0 {name=l30 lab=x2}
C {sg13g2_pr/rppd.sym} 1780 440 0 0 {name=Re2 w=6u l=2.17u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1780 410 0 0 {name=l31 lab=x2}
C {lab_pin.sym} 1780 470 0 0 {name=l32 lab=gnd}
C {sg13g2_pr/rppd.sym} 2200 -260 0 0 {name=Rp2 w=2u l=1.35u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -290 0 0 {name=l33 lab=vcc}
C {lab_pin.sym} 2200 -230 0 0 {name=l34 lab=c2}
C {sg13g2_pr/cap_cmim.sym} 2200 0 0 0 {name=Cc2 model=cap_cmim w=27.1u l=27.1u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 -30 0 0 {name=l35 lab=c2}
C {lab_pin.sym} 2200 30 0 0 {name=l36 lab=g3}
C {sg13g2_pr/cap_cmim.sym} 2200 440 0 0 {name=Ce2 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 410 0 0 {name=l37 lab=x2}
C {lab_pin.sym} 2200 470 0 0 {name=l38 lab=gnd}
C {sg13g2_pr/rppd.sym} 2640 -260 0 0 {name=Rb3 w=1u l=0.74u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2640 -290 0 0 {name=l39 lab=bn}
C {lab_pin.sym} 2640 -230 0 0 {name=l40 lab=g3}
C {sg13g2_pr/npn13G2.sym} 3080 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 3100 -30 0 1 {name=l41 lab=out}
C {lab_pin.sym} 3060 0 0 0 {name=l42 lab=g3}
C {lab_pin.sym} 3100 30 0 1 {name=l43 lab=e3}
C {lab_pin.sym} 3100 0 0 1 {name=l44 lab=gnd}
C {coil.sym} 3100 -260 0 0 {name=L3 l=375p spiceprefix=X}
C {lab_pin.sym} 3100 -290 0 0 {name=l45 lab=vcc}
C {lab_pin.sym} 3100 -230 0 0 {name=l46 lab=out}
C {sg13g2_pr/rppd.sym} 3100 220 0 0 {name=Ru3 w=40u l=0.58u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3100 190 0 0 {name=l47 lab=e3}
C {lab_pin.sym} 3100 250 0 0 {name=l48 lab=x3}
C {sg13g2_pr/rppd.sym} 3100 440 0 0 {name=Re3 w=10u l=2.42u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3100 410 0 0 {name=l49 lab=x3}
C {lab_pin.sym} 3100 470 0 0 {name=l50 lab=gnd}
C {sg13g2_pr/rppd.sym} 3520 -260 0 0 {name=Rf3 w=2u l=1.97u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3520 -290 0 0 {name=l51 lab=out}
C {lab_pin.sym} 3520 -230 0 0 {name=l52 lab=h3}
C {sg13g2_pr/cap_cmim.sym} 3520 0 0 0 {name=Cf3 model=cap_cmim w=10.8u l=10.8u m=1 spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 0 {name=l53 lab=h3}
C {lab_pin.sym} 3520 30 0 0 {name=l54 lab=g3}
C {sg13g2_pr/cap_cmim.sym} 3520 440 0 0 {name=Ce3 model=cap_cmim w=44.7u l=44.7u m=1 spiceprefix=X}
C {lab_pin.sym} 3520 410 0 0 {name=l55 lab=x3}
C {lab_pin.sym} 3520 470 0 0 {name=l56 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 820 0 0 {name=Qbias model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 790 0 1 {name=l57 lab=ib}
C {lab_pin.sym} -20 820 0 0 {name=l58 lab=ib}
C {lab_pin.sym} 20 850 0 1 {name=l59 lab=eb}
C {lab_pin.sym} 20 820 0 1 {name=l60 lab=gnd}
C {sg13g2_pr/rppd.sym} 20 1000 0 0 {name=Rbias w=1u l=7.47u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 970 0 0 {name=l61 lab=eb}
C {lab_pin.sym} 20 1030 0 0 {name=l62 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 440 820 0 0 {name=Qm1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 460 790 0 1 {name=l63 lab=pg}
C {lab_pin.sym} 420 820 0 0 {name=l64 lab=ib}
C {lab_pin.sym} 460 850 0 1 {name=l65 lab=em1}
C {lab_pin.sym} 460 820 0 1 {name=l66 lab=gnd}
C {sg13g2_pr/rppd.sym} 460 1000 0 0 {name=Rm1 w=1u l=7.47u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 970 0 0 {name=l67 lab=em1}
C {lab_pin.sym} 460 1030 0 0 {name=l68 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 880 820 0 0 {name=Qm2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 900 790 0 1 {name=l69 lab=pg}
C {lab_pin.sym} 860 820 0 0 {name=l70 lab=ib}
C {lab_pin.sym} 900 850 0 1 {name=l71 lab=em2}
C {lab_pin.sym} 900 820 0 1 {name=l72 lab=gnd}
C {sg13g2_pr/rppd.sym} 900 1000 0 0 {name=Rm2 w=1u l=7.47u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 970 0 0 {name=l73 lab=em2}
C {lab_pin.sym} 900 1030 0 0 {name=l74 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 660 0 0 {name=Mp0 model=sg13_lv_pmos spiceprefix=X w=40u l=0.3u ng=4 m=1 as=8.1p ad=8.1p ps=21.62u pd=21.62u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 460 690 0 1 {name=l75 lab=pg}
C {lab_pin.sym} 420 660 0 0 {name=l76 lab=pg}
C {lab_pin.sym} 460 630 0 1 {name=l77 lab=vcc}
C {lab_pin.sym} 460 660 0 1 {name=l78 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 660 0 0 {name=Mp1 model=sg13_lv_pmos spiceprefix=X w=40u l=0.3u ng=4 m=1 as=8.1p ad=8.1p ps=21.62u pd=21.62u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 760 690 0 1 {name=l79 lab=bn}
C {lab_pin.sym} 720 660 0 0 {name=l80 lab=pg}
C {lab_pin.sym} 760 630 0 1 {name=l81 lab=vcc}
C {lab_pin.sym} 760 660 0 1 {name=l82 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 660 0 0 {name=Mp2 model=sg13_lv_pmos spiceprefix=X w=40u l=0.3u ng=4 m=1 as=8.1p ad=8.1p ps=21.62u pd=21.62u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 690 0 1 {name=l83 lab=bn}
C {lab_pin.sym} 1020 660 0 0 {name=l84 lab=pg}
C {lab_pin.sym} 1060 630 0 1 {name=l85 lab=vcc}
C {lab_pin.sym} 1060 660 0 1 {name=l86 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 660 0 0 {name=Mp3 model=sg13_lv_pmos spiceprefix=X w=40u l=0.3u ng=4 m=1 as=8.1p ad=8.1p ps=21.62u pd=21.62u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1360 690 0 1 {name=l87 lab=bn}
C {lab_pin.sym} 1320 660 0 0 {name=l88 lab=pg}
C {lab_pin.sym} 1360 630 0 1 {name=l89 lab=vcc}
C {lab_pin.sym} 1360 660 0 1 {name=l90 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 660 0 0 {name=Mp4 model=sg13_lv_pmos spiceprefix=X w=40u l=0.3u ng=4 m=1 as=8.1p ad=8.1p ps=21.62u pd=21.62u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1660 690 0 1 {name=l91 lab=bn}
C {lab_pin.sym} 1620 660 0 0 {name=l92 lab=pg}
C {lab_pin.sym} 1660 630 0 1 {name=l93 lab=vcc}
C {lab_pin.sym} 1660 660 0 1 {name=l94 lab=vcc}
C {sg13g2_pr/npn13G2.sym} 2640 820 0 0 {name=Qd model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 2660 790 0 1 {name=l95 lab=bn}
C {lab_pin.sym} 2620 820 0 0 {name=l96 lab=bd}
C {lab_pin.sym} 2660 850 0 1 {name=l97 lab=ed}
C {lab_pin.sym} 2660 820 0 1 {name=l98 lab=gnd}
C {sg13g2_pr/rppd.sym} 2260 820 0 0 {name=Rx w=0.5u l=194.3u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2260 790 0 0 {name=l99 lab=bn}
C {lab_pin.sym} 2260 850 0 0 {name=l100 lab=bd}
C {sg13g2_pr/rppd.sym} 2660 1000 0 0 {name=Rd w=2u l=4.74u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2660 970 0 0 {name=l101 lab=ed}
C {lab_pin.sym} 2660 1030 0 0 {name=l102 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 3080 820 0 0 {name=Cbn model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 3080 790 0 0 {name=l103 lab=bn}
C {lab_pin.sym} 3080 850 0 0 {name=l104 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 3520 820 0 0 {name=Cvcc model=cap_cmim w=51.6u l=51.6u m=1 spiceprefix=X}
C {lab_pin.sym} 3520 790 0 0 {name=l105 lab=vcc}
C {lab_pin.sym} 3520 850 0 0 {name=l106 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 0 1300 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l107 lab=in}
C {lab_pin.sym} 0 1330 0 0 {name=l108 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 300 1300 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 1270 0 0 {name=l109 lab=g1}
C {lab_pin.sym} 300 1330 0 0 {name=l110 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 600 1300 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 1270 0 0 {name=l111 lab=c1}
C {lab_pin.sym} 600 1330 0 0 {name=l112 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 900 1300 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 900 1270 0 0 {name=l113 lab=g2}
C {lab_pin.sym} 900 1330 0 0 {name=l114 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1200 1300 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 1270 0 0 {name=l115 lab=c2}
C {lab_pin.sym} 1200 1330 0 0 {name=l116 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1500 1300 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1500 1270 0 0 {name=l117 lab=g3}
C {lab_pin.sym} 1500 1330 0 0 {name=l118 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1800 1300 0 0 {name=CW7 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1800 1270 0 0 {name=l119 lab=out}
C {lab_pin.sym} 1800 1330 0 0 {name=l120 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 2100 1300 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2100 1270 0 0 {name=l121 lab=bn}
C {lab_pin.sym} 2100 1330 0 0 {name=l122 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 2400 1300 0 0 {name=CW9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2400 1270 0 0 {name=l123 lab=vcc}
C {lab_pin.sym} 2400 1330 0 0 {name=l124 lab=gnd}
