* headroom: the forward 1-dB drive found on the transistors, every HBT's voltages and currents over the cycle there
* a save command anywhere in the deck limits what the reference search's first operating point keeps, so every
* vector is saved from the start
.option savecurrents
.control
save all
.endc
.include common/pierelay_fixture.inc
vpa pa 0 dc 0 ac 0 sin(0 1m 29.5G)
rpa pa ant_a 50
vpb pb 0 dc 0 ac 0
rpb pb ant_b 50

.include common/search_ref.inc
.include common/search_trims.inc

.control
* the search runs only when the trims found their null; the bench prints no figure otherwise
if $trim_ok
  alter vpa ac = 1
  ac lin 1 29.5G 29.5G
  let g_small = db(mag(v(ant_b)))
  set g_small = "$&g_small"
  destroy all
  alter vpa ac = 0
  * KLU: the transient three times faster on the extracted amplifier; the searches above keep the default solver,
  * whose operating points need a tenth of KLU's iterations
  option klu

  * the 1-dB drive by secant steps on log(compression) against input power, from -20 dBm, until the
  * compression is within 0.05 dB of 1 dB; 30 whole periods after 1 ns
  set pin = -20
  set pin_prev = 0
  set comp_prev = 0
  set found = 0
  foreach step 1 2 3 4 5 6
    if $found = 0
      let amp = sqrt(8 * 50 * 1e-3 * 10 ^ ($pin / 10))
      set amp = "$&amp"
      alter @vpa[sin] = [ 0 $amp 29.5G ]
      tran 1p 2.016949n 1n 1p
      linearize
      let w = 2 * pi * 29.5e9
      let re = 2 * mean(v(ant_b) * cos(w * time))
      let im = 2 * mean(v(ant_b) * sin(w * time))
      let comp = $g_small - db(sqrt(re ^ 2 + im ^ 2) / $amp)
      echo "input $pin dBm: compression $&comp dB"
      if abs(comp - 1) < 0.05
        set found = 1
      else
        if comp < 0.05
          let next = $pin + 6
        else
          if $comp_prev < 0.05
            let next = $pin - 10 * log10(comp)
          else
            let next = $pin - log10(comp) * ($pin - $pin_prev) / (log10(comp) - log10($comp_prev))
          end
        end
        if next > $pin + 6
          let next = $pin + 6
        end
        if next < $pin - 6
          let next = $pin - 6
        end
        set pin_prev = $pin
        set comp_prev = "$&comp"
        set pin = "$&next"
        destroy all
      end
    end
  end

  * at the 1-dB drive, every node and device current written for the post-processing
  let pout = 10 * log10((re ^ 2 + im ^ 2) / (2 * 50) / 1e-3)
  set pout = "$&pout"
  let w2 = 2 * w
  let re = 2 * mean(v(xdut.p3a) * cos(w2 * time))
  let im = 2 * mean(v(xdut.p3a) * sin(w2 * time))
  let h2_a = sqrt(re ^ 2 + im ^ 2) * 1e3
  let re = 2 * mean(v(xdut.p3b) * cos(w2 * time))
  let im = 2 * mean(v(xdut.p3b) * sin(w2 * time))
  let h2_b = sqrt(re ^ 2 + im ^ 2) * 1e3
  let supply = -mean(i(vsup)) * $vddv * 1e3
  set supply = "$&supply"
  echo "1-dB drive $pin dBm available, output $pout dBm, supply $supply mW"
  echo "59 GHz at port 3: qcirc_a $&h2_a mV, qcirc_b $&h2_b mV"
  if $found
    set filetype = binary
    write headroom.raw
  end
  let h2_max = h2_a
  if h2_b > h2_a
    let h2_max = h2_b
  end
  set h2_max = "$&h2_max"
  destroy all

  * 3 dB past the 1-dB drive the output must still rise
  let amp = $amp * sqrt(2)
  set amp = "$&amp"
  alter @vpa[sin] = [ 0 $amp 29.5G ]
  tran 1p 2.016949n 1n 1p
  linearize v(ant_b)
  let w = 2 * pi * 29.5e9
  let re = 2 * mean(v(ant_b) * cos(w * time))
  let im = 2 * mean(v(ant_b) * sin(w * time))
  let pout_past = 10 * log10((re ^ 2 + im ^ 2) / (2 * 50) / 1e-3)
  echo "3 dB past the 1-dB drive: output $&pout_past dBm"

  if $found
    let op1db_dbm = $pout
    let p3_59ghz_mv = $h2_max
    let rise_db = pout_past - $pout
    let supply_1db_mw = $supply
    print op1db_dbm p3_59ghz_mv rise_db supply_1db_mw
  else
    echo "headroom: no figures"
  end
else
  echo "headroom: no figures"
end
.endc
.end
