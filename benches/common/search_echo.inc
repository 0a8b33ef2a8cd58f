* cancellation trims of the whole amplifier: least echo at 29.5 GHz, searched at 27 C and 1.5 V, then held
* with antenna A driven, the voltage at qcirc_a's port 1 is the echo set by qcirc_b's leakage; likewise from antenna B
* each circulator: amplitude trim at the middle phase code, then phase trim, then amplitude trim again near its code
* needs vpa and vpb behind 50 ohm at ant_a and ant_b, vca0 to vca4, vcb0 to vcb4, vqa0 to vqa3, vqb0 to vqb3, and search_ref.inc
.control
option temp=27
alter vsup dc = 1.5
foreach bit 0 1 2 3
  alter vtr$bit dc = 1.5 * (floor($trim_code / 2 ^ $bit) % 2)
  alter vqa$bit dc = 1.5 * (floor(8 / 2 ^ $bit) % 2)
  alter vqb$bit dc = 1.5 * (floor(8 / 2 ^ $bit) % 2)
end
set code_qa = 8
set code_qb = 8

foreach step 1 2 3 4 5 6
  if $step < 4
    set side = b
    set probe = xdut.p1a
    alter vpa ac = 1
    alter vpb ac = 0
  else
    set side = a
    set probe = xdut.p1b
    alter vpa ac = 0
    alter vpb ac = 1
  end
  set first = 0
  set last = 31
  set trim = c
  set bits = ( 0 1 2 3 4 )
  if $step = 2 | $step = 5
    set last = 15
    set trim = q
    set bits = ( 0 1 2 3 )
  end
  if $step = 3 | $step = 6
    let edge = max(0, $first_pass - 4)
    set first = "$&edge"
    let edge = min(31, $first_pass + 4)
    set last = "$&edge"
  end
  set least = 1e9
  set found = -1
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    if $code >= $first & $code <= $last
      foreach bit $bits
        alter v$trim$side$bit dc = 1.5 * (floor($code / 2 ^ $bit) % 2)
      end
      ac lin 1 29.5G 29.5G
      let leak = mag(v($probe))
      if leak < $least
        set least = "$&leak"
        set found = $code
      end
      destroy all
    end
  end
  foreach bit $bits
    alter v$trim$side$bit dc = 1.5 * (floor($found / 2 ^ $bit) % 2)
  end
  set code_$trim$side = $found
  if $step = 1 | $step = 4
    set first_pass = $found
  end
end
alter vpa ac = 0
alter vpb ac = 0

* back to the corner, every pin at its static level
option temp=$tcorner
alter vsup dc = $vddv
foreach bit 0 1 2 3
  alter vtr$bit dc = $vddv * (floor($trim_code / 2 ^ $bit) % 2)
  alter vqa$bit dc = $vddv * (floor($code_qa / 2 ^ $bit) % 2)
  alter vqb$bit dc = $vddv * (floor($code_qb / 2 ^ $bit) % 2)
end
foreach bit 0 1 2 3 4
  alter vca$bit dc = $vddv * (floor($code_ca / 2 ^ $bit) % 2)
  alter vcb$bit dc = $vddv * (floor($code_cb / 2 ^ $bit) % 2)
end

echo "ctrim_a_code = $code_ca"
echo "ctrim_b_code = $code_cb"
echo "ptrim_a_code = $code_qa"
echo "ptrim_b_code = $code_qb"
set trim_ok = $ref_ok
if $code_ca = 0 | $code_ca = 31 | $code_cb = 0 | $code_cb = 31 | $code_qa = 0 | $code_qa = 15 | $code_qb = 0 | $code_qb = 15
  set trim_ok = 0
  echo "cancellation trim at the end of its range: no figures"
end
.endc
