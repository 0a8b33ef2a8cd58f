* extracted netlist with three fingers of one device, one finger of another and a capacitor
.subckt pair d1 g1 s1 d2 vcc gnd
X0 d1 g1 s1 gnd sg13_lv_nmos ad=0.3p pd=1.9u as=0.5p ps=3.8u w=1.5u l=0.13u pre_layout=0
X1 s1 g1 d1 gnd sg13_lv_nmos ad=0.5p pd=3.8u as=0.3p ps=1.9u w=1.5u l=0.13u pre_layout=0
X2 d1 g1 s1 gnd sg13_lv_nmos ad=0.3p pd=1.9u as=0.5p ps=3.8u w=1.5u l=0.13u pre_layout=0
X3 d2 g1 s1 vcc sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X4 d1 s1 gnd npn13g2 nx=1
Cw0 d1 gnd 1.5e-15
.ends pair
