gamp proving deck: bias, S-parameters 1 to 60 GHz between 50 ohm ports, stability
* corner: change the four .lib sections, vsup and tdeg together
* tt   mos_tt res_typ cap_typ hbt_typ 1.5   27
* slow mos_ss res_wcs cap_wcs hbt_wcs 1.425 85
* fast mos_ff res_bcs cap_bcs hbt_bcs 1.575 -20
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.param vsup=1.5 tdeg=27
.temp {tdeg}

* the cell as netlisted by make, with its top subcircuit restored
.include ../../spice/coil.spice
.include ../../build/xschem/gamp.sub.spice

xamp p1 pout vcc 0 ib gamp
vcc vcc 0 {vsup}
iref vcc ib {50u*(tdeg+273.15)/300.15}

* ports
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
cout pout p2 10p
vp2 p2 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
op
let isup = -i(vcc)
print isup @q.xamp.xqbias.qnpn13g2[ic] @q.xamp.xq1.qnpn13g2[ic] @q.xamp.xq2.qnpn13g2[ic] @q.xamp.xq3.qnpn13g2[ic]

sp lin 119 1G 60G
let s21 = db(s_2_1)
let s11 = db(s_1_1)
let s22 = db(s_2_2)
meas sp s21_28 find s21 at=28G
meas sp s21_29p5 find s21 at=29.5G
meas sp s21_31 find s21 at=31G
meas sp s11_worst max s11 from=28G to=31G
meas sp s22_worst max s22 from=28G to=31G

* edwards-sinsky mu, conj(s11) written out in real and imaginary parts
let d = s_1_1*s_2_2 - s_1_2*s_2_1
let a = real(s_1_1)
let b = imag(s_1_1)
let xr = real(s_2_2) - a*real(d) - b*imag(d)
let xi = imag(s_2_2) - a*imag(d) + b*real(d)
let mu = (1 - mag(s_1_1)^2) / (sqrt(xr^2 + xi^2) + mag(s_1_2*s_2_1))
meas sp mu_min min mu
.endc
.end
