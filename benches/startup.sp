* startup: the reference loaded by every block, supply ramps of 10 ns and 10 us from 0 V
.include common/pierelay_fixture.inc
vpa pa 0 dc 0 ac 0
rpa pa ant_a 50
vpb pb 0 dc 0 ac 0
rpb pb ant_b 50

.include common/search_ref.inc

.control
* KLU: the transient three times faster on the extracted amplifier; the searches above keep the default solver,
* whose operating points need a tenth of KLU's iterations
option klu
set worst = 0
set settled = 1
foreach ramp 10e-9 10e-6
  alter @vsup[pwl] = [ 0 0 $ramp $vddv ]
  save @q.xdut.xgf.xqbias.qnpn13g2[ic]
  tran 5n 20u 0 5n
  let iref_t = @q.xdut.xgf.xqbias.qnpn13g2[ic]
  let final = iref_t[length(iref_t) - 1]
  if final < 0.5 * $iref_target
    set settled = 0
    echo "ramp $ramp s: the reference did not start, $&final A at the end"
  else
    let off = abs(iref_t / final - 1) gt 0.02
    let settle = vecmax(off * time) - 0.95 * $ramp
    if settle < 0
      let settle = 0
    end
    echo "ramp $ramp s: within 2 percent $&settle s after the supply reaches 95 percent"
    if settle > $worst
      set worst = "$&settle"
    end
  end
end
if $ref_ok & $settled
  let settle_us = $worst * 1e6
  print settle_us
end
.endc
.end
