* power: supply power at idle, both directions biased, from a transient
.include common/pierelay_fixture.inc
vpa pa 0 dc 0 ac 0
rpa pa ant_a 50
vpb pb 0 dc 0 ac 0
rpb pb ant_b 50

.include common/search_ref.inc
.include common/search_trims.inc

.control
* KLU: the transient three times faster on the extracted amplifier; the searches above keep the default solver,
* whose operating points need a tenth of KLU's iterations
option klu
save i(vsup)
tran 10p 20n 0 20p
meas tran idd_avg avg i(vsup) from=10n to=20n
let idd = -idd_avg
let pdd = idd * $vddv
echo "supply current $&idd A"
if $trim_ok
  let supply_mw = pdd * 1e3
  print supply_mw
end
.endc
.end
