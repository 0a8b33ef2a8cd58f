* function: both directions at once, 29.5 GHz into A and 28.5 GHz into B at -40 dBm
.include common/pierelay_fixture.inc

* -40 dBm available from each 50 ohm source is 6.325 mV peak open-circuit
vpa pa 0 dc 0 ac 0 sin(0 6.325m 29.5G)
rpa pa ant_a 50
vpb pb 0 dc 0 ac 0 sin(0 6.325m 28.5G)
rpb pb ant_b 50

.include common/search_ref.inc
.include common/search_trims.inc

.control
* the analysis runs only when the trims found their null; the bench prints no figure otherwise
if $trim_ok
  * KLU: the transient three times faster on the extracted amplifier; the searches above keep the default solver,
  * whose operating points need a tenth of KLU's iterations
  option klu
  save v(ant_a) v(ant_b)
  tran 1p 3n 1n 1p
  linearize v(ant_a) v(ant_b)

  * two whole periods of the 1 GHz spacing, so each tone falls on its own bin
  let w_fwd = 2 * pi * 29.5e9
  let w_rev = 2 * pi * 28.5e9
  let vb_re = 2 * mean(v(ant_b) * cos(w_fwd * time))
  let vb_im = 2 * mean(v(ant_b) * sin(w_fwd * time))
  let va_re = 2 * mean(v(ant_a) * cos(w_rev * time))
  let va_im = 2 * mean(v(ant_a) * sin(w_rev * time))
  let p_avail = 6.325e-3 ^ 2 / (8 * 50)
  let gain_fwd = 10 * log10((vb_re ^ 2 + vb_im ^ 2) / (2 * 50) / p_avail)
  let gain_rev = 10 * log10((va_re ^ 2 + va_im ^ 2) / (2 * 50) / p_avail)
  echo "forward tone gain $&gain_fwd dB, reverse $&gain_rev dB"
  let gain_db = gain_fwd
  if gain_rev < gain_fwd
    let gain_db = gain_rev
  end
  print gain_db
end
.endc
.end
