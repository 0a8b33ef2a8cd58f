* the kick's response at antenna B, early against late, from a kick starting at 0.2 ns
.control
* the analysis runs only when the trims found their null; the bench prints no figure otherwise
if $trim_ok
  * KLU: the transient three times faster on the extracted amplifier; the searches above keep the default solver,
  * whose operating points need a tenth of KLU's iterations
  option klu
  save v(ant_b)
  tran 1p 4.2n 0 1p
  linearize v(ant_b)
  let response = abs(v(ant_b))

  * samples 1 ps apart from t = 0: the windows 0.2 to 1.2 ns and 3.2 to 4.2 ns
  let early = vecmax(response[200,1200])
  let late = vecmax(response[3200,4200])
  echo "response peak $&early V early, $&late V late"
  let decay_ratio = late / early
  print decay_ratio
end
.endc
