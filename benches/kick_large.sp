* kick_large: a kick that drives the transmit stages into compression, about 0.2 V at antenna B
.include common/pierelay_fixture.inc
vpa pa 0 dc 0 ac 0
rpa pa ant_a 50
vpb pb 0 dc 0 ac 0
rpb pb ant_b 50

ikick 0 ant_a pulse(0 2m 0.2n 5p 5p 10p 10n 1)

.include common/search_ref.inc
.include common/search_trims.inc
.include common/kick_response.inc
.end
