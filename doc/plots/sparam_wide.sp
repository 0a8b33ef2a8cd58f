* sparam_wide: whole amplifier at typical, 10 to 50 GHz, after the same trim searches as the sign-off benches
.include tt.inc
.include ../../spice/coil.spice
.include ../../build/xschem/iref.sub.spice
.include ../../build/xschem/qc_core.sub.spice
.include ../../build/xschem/gamp.sub.spice
.include ../../benches/common/pierelay_fixture.inc
vpa ant_a 0 dc 0 ac 0 portnum 1 z0 50
vpb ant_b 0 dc 0 ac 0 portnum 2 z0 50
.include ../../benches/common/search_ref.inc
.include ../../benches/common/search_trims.inc
.control
sp lin 161 10G 50G 0
let s21 = db(s_2_1)
let s12 = db(s_1_2)
let s11 = db(s_1_1)
let s22 = db(s_2_2)
wrdata sparam_wide.txt s21 s12 s11 s22
.endc
.end
