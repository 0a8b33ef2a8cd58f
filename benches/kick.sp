* kick: a current kick at antenna A reaches the forward gain amplifier through qcirc_a; the ring must let it die away
.include common/pierelay_fixture.inc
vpa pa 0 dc 0 ac 0
rpa pa ant_a 50
vpb pb 0 dc 0 ac 0
rpb pb ant_b 50

* 0.2 mA for 10 ps with 5 ps edges, in parallel with the 50 ohm termination
* small enough to stay linear: about 15 mV at antenna B
ikick 0 ant_a pulse(0 0.2m 0.2n 5p 5p 10p 10n 1)

.include common/search_ref.inc
.include common/search_trims.inc
.include common/kick_response.inc
.end
