v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -300 0 0 {name=p1 lab=vcc}
C {iopin.sym} -800 -260 0 0 {name=p2 lab=gnd}
C {iopin.sym} -800 -220 0 0 {name=p3 lab=trim0}
C {iopin.sym} -800 -180 0 0 {name=p4 lab=trim1}
C {iopin.sym} -800 -140 0 0 {name=p5 lab=trim2}
C {iopin.sym} -800 -100 0 0 {name=p6 lab=trim3}
C {iopin.sym} -800 -60 0 0 {name=p7 lab=ib_qa}
C {iopin.sym} -800 -20 0 0 {name=p8 lab=ib_qb}
C {iopin.sym} -800 20 0 0 {name=p9 lab=ib_gf}
C {iopin.sym} -800 60 0 0 {name=p10 lab=ib_gr}
T {PTAT core} 0 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1 l=4u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=10.88p ad=6.08p ps=65.36u pd=32.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -230 0 1 {name=l18 lab=vcc}
C {lab_pin.sym} -20 -200 0 0 {name=l19 lab=pg}
C {lab_pin.sym} 20 -170 0 1 {name=l20 lab=vb}
C {lab_pin.sym} 20 -200 0 1 {name=l21 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MP2 l=4u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=10.88p ad=6.08p ps=65.36u pd=32.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -230 0 1 {name=l23 lab=vcc}
C {lab_pin.sym} 180 -200 0 0 {name=l24 lab=pg}
C {lab_pin.sym} 220 -170 0 1 {name=l25 lab=pg}
C {lab_pin.sym} 220 -200 0 1 {name=l26 lab=vcc}
T {mirror unit 32/4 um at 12.5 uA runs near weak inversion,} 0 -340 0 0 0.2 0.2 {}
T {so the outputs stay saturated up to 1.1 V at vcc 1.425 V} 0 -320 0 0 0.2 0.2 {}
T {L = 4 um for output resistance} 0 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 70 0 1 {name=l31 lab=vb}
C {lab_pin.sym} -20 100 0 0 {name=l32 lab=vb}
C {lab_pin.sym} 20 130 0 1 {name=l33 lab=gnd}
C {lab_pin.sym} 20 100 0 1 {name=l34 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 200 100 0 0 {name=Q2A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 70 0 1 {name=l36 lab=pg}
C {lab_pin.sym} 180 100 0 0 {name=l37 lab=vb}
C {lab_pin.sym} 220 130 0 1 {name=l38 lab=ve}
C {lab_pin.sym} 220 100 0 1 {name=l39 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 340 100 0 0 {name=Q2B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 360 70 0 1 {name=l41 lab=pg}
C {lab_pin.sym} 320 100 0 0 {name=l42 lab=vb}
C {lab_pin.sym} 360 130 0 1 {name=l43 lab=ve}
C {lab_pin.sym} 360 100 0 1 {name=l44 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 480 100 0 0 {name=Q2C model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 70 0 1 {name=l46 lab=pg}
C {lab_pin.sym} 460 100 0 0 {name=l47 lab=vb}
C {lab_pin.sym} 500 130 0 1 {name=l48 lab=ve}
C {lab_pin.sym} 500 100 0 1 {name=l49 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 620 100 0 0 {name=Q2D model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 640 70 0 1 {name=l51 lab=pg}
C {lab_pin.sym} 600 100 0 0 {name=l52 lab=vb}
C {lab_pin.sym} 640 130 0 1 {name=l53 lab=ve}
C {lab_pin.sym} 640 100 0 1 {name=l54 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 760 100 0 0 {name=Q2E model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 780 70 0 1 {name=l56 lab=pg}
C {lab_pin.sym} 740 100 0 0 {name=l57 lab=vb}
C {lab_pin.sym} 780 130 0 1 {name=l58 lab=ve}
C {lab_pin.sym} 780 100 0 1 {name=l59 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 900 100 0 0 {name=Q2F model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 70 0 1 {name=l61 lab=pg}
C {lab_pin.sym} 880 100 0 0 {name=l62 lab=vb}
C {lab_pin.sym} 920 130 0 1 {name=l63 lab=ve}
C {lab_pin.sym} 920 100 0 1 {name=l64 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1040 100 0 0 {name=Q2G model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 70 0 1 {name=l66 lab=pg}
C {lab_pin.sym} 1020 100 0 0 {name=l67 lab=vb}
C {lab_pin.sym} 1060 130 0 1 {name=l68 lab=ve}
C {lab_pin.sym} 1060 100 0 1 {name=l69 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1180 100 0 0 {name=Q2H model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1200 70 0 1 {name=l71 lab=pg}
C {lab_pin.sym} 1160 100 0 0 {name=l72 lab=vb}
C {lab_pin.sym} 1200 130 0 1 {name=l73 lab=ve}
C {lab_pin.sym} 1200 100 0 1 {name=l74 lab=gnd}
T {Q1 single unit at 12.5 uA} -160 180 0 0 0.2 0.2 {}
T {1:8 ratio as eight unit instances, one mismatch draw each} 200 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 100 0 0 {name=RPTAT w=2e-6 l=28e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 70 0 1 {name=l78 lab=ve}
C {lab_pin.sym} 1500 130 0 1 {name=l79 lab=rt3}
C {sg13g2_pr/rppd.sym} 1500 260 0 0 {name=RT3 w=4e-6 l=13.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 230 0 1 {name=l81 lab=rt3}
C {lab_pin.sym} 1500 290 0 1 {name=l82 lab=rt2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 260 0 0 {name=MT3 l=0.13u w=120u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X as=25.8p ad=22.8p ps=145.2u pd=124.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1660 230 0 1 {name=l84 lab=rt3}
C {lab_pin.sym} 1620 260 0 0 {name=l85 lab=trim3}
C {lab_pin.sym} 1660 290 0 1 {name=l86 lab=rt2}
C {lab_pin.sym} 1660 260 0 1 {name=l87 lab=gnd}
C {sg13g2_pr/rppd.sym} 1500 420 0 0 {name=RT2 w=4e-6 l=6.57e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 390 0 1 {name=l89 lab=rt2}
C {lab_pin.sym} 1500 450 0 1 {name=l90 lab=rt1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 420 0 0 {name=MT2 l=0.13u w=120u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X as=25.8p ad=22.8p ps=145.2u pd=124.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1660 390 0 1 {name=l92 lab=rt2}
C {lab_pin.sym} 1620 420 0 0 {name=l93 lab=trim2}
C {lab_pin.sym} 1660 450 0 1 {name=l94 lab=rt1}
C {lab_pin.sym} 1660 420 0 1 {name=l95 lab=gnd}
C {sg13g2_pr/rppd.sym} 1500 580 0 0 {name=RT1 w=4e-6 l=3.15e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 550 0 1 {name=l97 lab=rt1}
C {lab_pin.sym} 1500 610 0 1 {name=l98 lab=rt0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 580 0 0 {name=MT1 l=0.13u w=120u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X as=25.8p ad=22.8p ps=145.2u pd=124.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1660 550 0 1 {name=l100 lab=rt1}
C {lab_pin.sym} 1620 580 0 0 {name=l101 lab=trim1}
C {lab_pin.sym} 1660 610 0 1 {name=l102 lab=rt0}
C {lab_pin.sym} 1660 580 0 1 {name=l103 lab=gnd}
C {sg13g2_pr/rppd.sym} 1500 740 0 0 {name=RT0 w=4e-6 l=1.44e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 710 0 1 {name=l105 lab=rt0}
C {lab_pin.sym} 1500 770 0 1 {name=l106 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 740 0 0 {name=MT0 l=0.13u w=120u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X as=25.8p ad=22.8p ps=145.2u pd=124.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1660 710 0 1 {name=l108 lab=rt0}
C {lab_pin.sym} 1620 740 0 0 {name=l109 lab=trim0}
C {lab_pin.sym} 1660 770 0 1 {name=l110 lab=gnd}
C {lab_pin.sym} 1660 740 0 1 {name=l111 lab=gnd}
T {RPTAT plus the three lower segments give 12.5 uA} 1800 80 0 0 0.2 0.2 {}
T {at code 8 from dVbe of about 55 mV} 1800 100 0 0 0.2 0.2 {}
T {binary segments, lsb 2.5 percent of the code 8 total} 1800 260 0 0 0.2 0.2 {}
T {a high trim bit shorts its segment and raises the current} 1800 280 0 0 0.2 0.2 {}
T {switch W = 120 um keeps Ron under 5 ohm at ss 85 C,} 1800 420 0 0 0.2 0.2 {}
T {below 4 percent of the lsb segment} 1800 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=MQA1 l=4u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=10.88p ad=6.08p ps=65.36u pd=32.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -230 0 1 {name=l119 lab=vcc}
C {lab_pin.sym} 480 -200 0 0 {name=l120 lab=pg}
C {lab_pin.sym} 520 -170 0 1 {name=l121 lab=ib_qa}
C {lab_pin.sym} 520 -200 0 1 {name=l122 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -200 0 0 {name=MQA2 l=4u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=10.88p ad=6.08p ps=65.36u pd=32.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 -230 0 1 {name=l124 lab=vcc}
C {lab_pin.sym} 620 -200 0 0 {name=l125 lab=pg}
C {lab_pin.sym} 660 -170 0 1 {name=l126 lab=ib_qa}
C {lab_pin.sym} 660 -200 0 1 {name=l127 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -200 0 0 {name=MQA3 l=4u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=10.88p ad=6.08p ps=65.36u pd=32.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 800 -230 0 1 {name=l129 lab=vcc}
C {lab_pin.sym} 760 -200 0 0 {name=l130 lab=pg}
C {lab_pin.sym} 800 -170 0 1 {name=l131 lab=ib_qa}
C {lab_pin.sym} 800 -200 0 1 {name=l132 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -200 0 0 {name=MQA4 l=4u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=10.88p ad=6.08p ps=65.36u pd=32.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 940 -230 0 1 {name=l134 lab=vcc}
C {lab_pin.sym} 900 -200 0 0 {name=l135 lab=pg}
C {lab_pin.sym} 940 -170 0 1 {name=l136 lab=ib_qa}
C {lab_pin.sym} 940 -200 0 1 {name=l137 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -200 0 0 {name=MQB1 l=4u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=10.88p ad=6.08p ps=65.36u pd=32.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1080 -230 0 1 {name=l139 lab=vcc}
C {lab_pin.sym} 1040 -200 0 0 {name=l140 lab=pg}
C {lab_pin.sym} 1080 -170 0 1 {name=l141 lab=ib_qb}
C {lab_pin.sym} 1080 -200 0 1 {name=l142 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MQB2 l=4u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=10.88p ad=6.08p ps=65.36u pd=32.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -230 0 1 {name=l144 lab=vcc}
C {lab_pin.sym} 1180 -200 0 0 {name=l145 lab=pg}
C {lab_pin.sym} 1220 -170 0 1 {name=l146 lab=ib_qb}
C {lab_pin.sym} 1220 -200 0 1 {name=l147 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -200 0 0 {name=MQB3 l=4u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=10.88p ad=6.08p ps=65.36u pd=32.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1360 -230 0 1 {name=l149 lab=vcc}
C {lab_pin.sym} 1320 -200 0 0 {name=l150 lab=pg}
C {lab_pin.sym} 1360 -170 0 1 {name=l151 lab=ib_qb}
C {lab_pin.sym} 1360 -200 0 1 {name=l152 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -200 0 0 {name=MQB4 l=4u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=10.88p ad=6.08p ps=65.36u pd=32.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1500 -230 0 1 {name=l154 lab=vcc}
C {lab_pin.sym} 1460 -200 0 0 {name=l155 lab=pg}
C {lab_pin.sym} 1500 -170 0 1 {name=l156 lab=ib_qb}
C {lab_pin.sym} 1500 -200 0 1 {name=l157 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -200 0 0 {name=MGF1 l=4u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=10.88p ad=6.08p ps=65.36u pd=32.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1640 -230 0 1 {name=l159 lab=vcc}
C {lab_pin.sym} 1600 -200 0 0 {name=l160 lab=pg}
C {lab_pin.sym} 1640 -170 0 1 {name=l161 lab=ib_gf}
C {lab_pin.sym} 1640 -200 0 1 {name=l162 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -200 0 0 {name=MGF2 l=4u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=10.88p ad=6.08p ps=65.36u pd=32.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 -230 0 1 {name=l164 lab=vcc}
C {lab_pin.sym} 1740 -200 0 0 {name=l165 lab=pg}
C {lab_pin.sym} 1780 -170 0 1 {name=l166 lab=ib_gf}
C {lab_pin.sym} 1780 -200 0 1 {name=l167 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -200 0 0 {name=MGF3 l=4u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=10.88p ad=6.08p ps=65.36u pd=32.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1920 -230 0 1 {name=l169 lab=vcc}
C {lab_pin.sym} 1880 -200 0 0 {name=l170 lab=pg}
C {lab_pin.sym} 1920 -170 0 1 {name=l171 lab=ib_gf}
C {lab_pin.sym} 1920 -200 0 1 {name=l172 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 -200 0 0 {name=MGF4 l=4u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=10.88p ad=6.08p ps=65.36u pd=32.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2060 -230 0 1 {name=l174 lab=vcc}
C {lab_pin.sym} 2020 -200 0 0 {name=l175 lab=pg}
C {lab_pin.sym} 2060 -170 0 1 {name=l176 lab=ib_gf}
C {lab_pin.sym} 2060 -200 0 1 {name=l177 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 -200 0 0 {name=MGR1 l=4u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=10.88p ad=6.08p ps=65.36u pd=32.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2200 -230 0 1 {name=l179 lab=vcc}
C {lab_pin.sym} 2160 -200 0 0 {name=l180 lab=pg}
C {lab_pin.sym} 2200 -170 0 1 {name=l181 lab=ib_gr}
C {lab_pin.sym} 2200 -200 0 1 {name=l182 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 -200 0 0 {name=MGR2 l=4u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=10.88p ad=6.08p ps=65.36u pd=32.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2340 -230 0 1 {name=l184 lab=vcc}
C {lab_pin.sym} 2300 -200 0 0 {name=l185 lab=pg}
C {lab_pin.sym} 2340 -170 0 1 {name=l186 lab=ib_gr}
C {lab_pin.sym} 2340 -200 0 1 {name=l187 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 -200 0 0 {name=MGR3 l=4u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=10.88p ad=6.08p ps=65.36u pd=32.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2480 -230 0 1 {name=l189 lab=vcc}
C {lab_pin.sym} 2440 -200 0 0 {name=l190 lab=pg}
C {lab_pin.sym} 2480 -170 0 1 {name=l191 lab=ib_gr}
C {lab_pin.sym} 2480 -200 0 1 {name=l192 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -200 0 0 {name=MGR4 l=4u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=10.88p ad=6.08p ps=65.36u pd=32.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2620 -230 0 1 {name=l194 lab=vcc}
C {lab_pin.sym} 2580 -200 0 0 {name=l195 lab=pg}
C {lab_pin.sym} 2620 -170 0 1 {name=l196 lab=ib_gr}
C {lab_pin.sym} 2620 -200 0 1 {name=l197 lab=vcc}
T {four units per output, 4 x 12.5 uA = 50 uA at 27 C} 500 -380 0 0 0.2 0.2 {}
T {start-up} -600 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 600 0 0 {name=MSX l=4u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=10.88p ad=6.08p ps=65.36u pd=32.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -580 570 0 1 {name=l201 lab=vcc}
C {lab_pin.sym} -620 600 0 0 {name=l202 lab=pg}
C {lab_pin.sym} -580 630 0 1 {name=l203 lab=sx}
C {lab_pin.sym} -580 600 0 1 {name=l204 lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 800 0 0 {name=MPD l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -580 770 0 1 {name=l206 lab=sx}
C {lab_pin.sym} -620 800 0 0 {name=l207 lab=vcc}
C {lab_pin.sym} -580 830 0 1 {name=l208 lab=gnd}
C {lab_pin.sym} -580 800 0 1 {name=l209 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 600 0 0 {name=MSTART l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 570 0 1 {name=l211 lab=vcc}
C {lab_pin.sym} -320 600 0 0 {name=l212 lab=sx}
C {lab_pin.sym} -280 630 0 1 {name=l213 lab=vb}
C {lab_pin.sym} -280 600 0 1 {name=l214 lab=vcc}
T {MSX, a full mirror unit, outruns MPD at least 6x once the core runs and lifts sx to vcc} -600 900 0 0 0.2 0.2 {}
T {long MPD sinks about 1 uA and holds sx low while the core is off} -600 920 0 0 0.2 0.2 {}
T {MSTART feeds Q1 while sx is low} -600 940 0 0 0.2 0.2 {}
T {without it the core stays at zero at tt, slow and fast} -600 960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 400 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l220 lab=pg}
C {lab_pin.sym} 0 430 0 1 {name=l221 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 120 400 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l223 lab=vb}
C {lab_pin.sym} 120 430 0 1 {name=l224 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 240 400 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 240 370 0 1 {name=l226 lab=ve}
C {lab_pin.sym} 240 430 0 1 {name=l227 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 360 400 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 360 370 0 1 {name=l229 lab=sx}
C {lab_pin.sym} 360 430 0 1 {name=l230 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 480 400 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 480 370 0 1 {name=l232 lab=ib_qa}
C {lab_pin.sym} 480 430 0 1 {name=l233 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 600 400 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 370 0 1 {name=l235 lab=ib_qb}
C {lab_pin.sym} 600 430 0 1 {name=l236 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 720 400 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=l238 lab=ib_gf}
C {lab_pin.sym} 720 430 0 1 {name=l239 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 840 400 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 840 370 0 1 {name=l241 lab=ib_gr}
C {lab_pin.sym} 840 430 0 1 {name=l242 lab=gnd}
T {wire loads, pg runs along the output mirrors} 0 480 0 0 0.2 0.2 {}
