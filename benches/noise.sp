* noise: forward and reverse noise figure at 29.5 GHz, 290 K source
.include common/pierelay_fixture.inc

* noiseless port resistors; the source's own 290 K noise is added below
vpa pa 0 dc 0 ac 0
rpa pa ant_a 50 noisy=0
vpb pb 0 dc 0 ac 0
rpb pb ant_b 50 noisy=0

.include common/search_ref.inc
.include common/search_trims.inc

.control
* the analysis runs only when the trims found their null; the bench prints no figure otherwise
if $trim_ok
  * source noise 4 k T0 R with T0 = 290 K
  * each device's share goes to noise_fwd.raw and noise_rev.raw for measure.noise_groups
  alter vpa ac = 1
  alter vpb ac = 0
  ac lin 1 29.5G 29.5G
  let h_fwd = mag(v(ant_b))
  set h_fwd = "$&h_fwd"
  echo "h_fwd = $h_fwd"
  noise v(ant_b) vpa lin 1 29.5G 29.5G 1
  write noise_fwd.raw
  let f_fwd = 1 + onoise_spectrum ^ 2 / (4 * 1.380649e-23 * 290 * 50 * $h_fwd ^ 2)
  set f_fwd = "$&f_fwd"

  alter vpa ac = 0
  alter vpb ac = 1
  ac lin 1 29.5G 29.5G
  let h_rev = mag(v(ant_a))
  set h_rev = "$&h_rev"
  echo "h_rev = $h_rev"
  noise v(ant_a) vpb lin 1 29.5G 29.5G 1
  write noise_rev.raw
  let f_rev = 1 + onoise_spectrum ^ 2 / (4 * 1.380649e-23 * 290 * 50 * $h_rev ^ 2)
  set f_rev = "$&f_rev"

  let nf_fwd_db = 10 * log10($f_fwd)
  let nf_rev_db = 10 * log10($f_rev)
  print nf_fwd_db nf_rev_db
end
.endc
.end
