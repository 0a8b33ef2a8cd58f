* cancellation trims, searched at 27 C and 1.5 V on the corner's process, then held at the corner
* each circulator's leak is searched for the least of its largest value at 28, 29.5 and 31 GHz
* needs search_ref.inc, the pin sources vca0..5 vqa0..5 (and vcb0..5 vqb0..5 when two_sides is 1), and leak_sp:
*   1: one sp run at the three frequencies, the leaks are the vectors named by leak_a and leak_b
*   0: the whole amplifier, each leak is v(p3) / v(p1) inside its circulator while the other antenna is driven
*
* the leak is nearly linear in both codes near its null, so it is modelled from a centre and one step of each trim,
* the model's least point over the whole code grid becomes the next centre, and the last centre is polished by its
* four neighbours until none is better; every operating point costs seconds in the whole amplifier
.control
option temp=27
alter vsup dc = 1.5
foreach bit 0 1 2 3
  alter vtr$bit dc = 1.5 * (floor($trim_code / 2 ^ $bit) % 2)
end
setplot new
set scratch = $curplot
let cgrid = vector(64)

set ca = 32
set qa = 32
set cb = 32
set qb = 32
set hca = 4
set hqa = 4
set hcb = 4
set hqb = 4
set phase = 1
set sub = 0
set rounds = 0
set searches = 0
set done = 0
set side_b = $two_sides
while $done = 0

  * codes of this evaluation
  set eca = $ca
  set eqa = $qa
  set ecb = $cb
  set eqb = $qb
  if $phase = 1
    if $sub = 1
      let next = $ca + $hca
      set eca = "$&next"
      let next = $cb + $hcb
      set ecb = "$&next"
    end
    if $sub = 2
      let next = $qa + $hqa
      set eqa = "$&next"
      let next = $qb + $hqb
      set eqb = "$&next"
    end
  else
    if $sub = 1
      let next = min(63, $ca + 1)
      set eca = "$&next"
      let next = min(63, $cb + 1)
      set ecb = "$&next"
    end
    if $sub = 2
      let next = max(0, $ca - 1)
      set eca = "$&next"
      let next = max(0, $cb - 1)
      set ecb = "$&next"
    end
    if $sub = 3
      let next = min(63, $qa + 1)
      set eqa = "$&next"
      let next = min(63, $qb + 1)
      set eqb = "$&next"
    end
    if $sub = 4
      let next = max(0, $qa - 1)
      set eqa = "$&next"
      let next = max(0, $qb - 1)
      set eqb = "$&next"
    end
  end
  set eca_$sub = $eca
  set eqa_$sub = $eqa
  set ecb_$sub = $ecb
  set eqb_$sub = $eqb
  foreach bit 0 1 2 3 4 5
    alter vca$bit dc = 1.5 * (floor($eca / 2 ^ $bit) % 2)
    alter vqa$bit dc = 1.5 * (floor($eqa / 2 ^ $bit) % 2)
    if $two_sides
      alter vcb$bit dc = 1.5 * (floor($ecb / 2 ^ $bit) % 2)
      alter vqb$bit dc = 1.5 * (floor($eqb / 2 ^ $bit) % 2)
    end
  end

  * leaks at the three frequencies, kept in their analysis plots
  if $leak_sp
    sp lin 3 28G 31G 0
    let la = $leak_a
    set pa_$sub = $curplot
    if $two_sides
      let lb = $leak_b
      set pb_$sub = $curplot
    end
  else
    alter vpa ac = 1
    alter vpb ac = 0
    ac lin 3 28G 31G
    let lb = v(xdut.p3b) / v(xdut.p1b)
    set pb_$sub = $curplot
    let worst = vecmax(mag(lb))
    set wb_$sub = "$&worst"
    set wb_now = "$&worst"
    alter vpa ac = 0
    alter vpb ac = 1
    ac lin 3 28G 31G
    let la = v(xdut.p3a) / v(xdut.p1a)
    set pa_$sub = $curplot
    alter vpb ac = 0
  end
  let worst = vecmax(mag(la))
  set wa_$sub = "$&worst"
  set wa_now = "$&worst"
  if $leak_sp
    set wb_$sub = 0
    set wb_now = 0
    if $two_sides
      let worst = vecmax(mag(lb))
      set wb_$sub = "$&worst"
    set wb_now = "$&worst"
    end
  end
  echo "trim evaluation: a $eca $eqa leak $wa_now, b $ecb $eqb leak $wb_now"
  let next = $searches + 1
  set searches = "$&next"
  let next = $sub + 1
  set sub = "$&next"

  * model step: the least point of the linear model over the code grid
  if $phase = 1 & $sub = 3
    setplot $scratch
    foreach number 1 2
      set side = a
      set go = 1
      if $number = 2
        set side = b
        set go = $two_sides
      end
      if $go
        if $number = 1
          let l0 = {$pa_0}.la
          let jc = ({$pa_1}.la - l0) / $hca
          let jq = ({$pa_2}.la - l0) / $hqa
          set c0 = $ca
          set q0 = $qa
        else
          let l0 = {$pb_0}.lb
          let jc = ({$pb_1}.lb - l0) / $hcb
          let jq = ({$pb_2}.lb - l0) / $hqb
          set c0 = $cb
          set q0 = $qb
        end
        let dc = cgrid - $c0
        let least = 1e30
        set best_c = $c0
        set best_q = $q0
        set q = 0
        while $q < 64
          let dq = $q - $q0
          let f = mag(l0[0] + jc[0] * dc + jq[0] * dq)
          let g = mag(l0[1] + jc[1] * dc + jq[1] * dq)
          let f = 0.5 * (f + g + abs(f - g))
          let g = mag(l0[2] + jc[2] * dc + jq[2] * dq)
          let f = 0.5 * (f + g + abs(f - g))
          let fmin = vecmin(f)
          if fmin < least
            let least = fmin
            let at = vecmax((f le fmin) * cgrid)
            set best_c = "$&at"
            set best_q = $q
          end
          let next = $q + 1
          set q = "$&next"
        end
        let moved = abs($best_c - $c0) + abs($best_q - $q0)
        set moved_$side = "$&moved"
        set c$side = $best_c
        set q$side = $best_q
        set hc$side = 2
        if $best_c > 61
          set hc$side = -2
        end
        set hq$side = 2
        if $best_q > 61
          set hq$side = -2
        end
      end
    end
    if $two_sides = 0
      set moved_b = 0
    end
    let next = $rounds + 1
    set rounds = "$&next"
    set sub = 0
    if $rounds >= 3 | ($moved_a <= 1 & $moved_b <= 1)
      set phase = 2
      set rounds = 0
    end
  end

  * polish step: the best of the centre and its four neighbours becomes the centre
  if $phase = 2 & $sub = 5
    set stay = 1
    set least = $wa_0
    set pick_c = $ca
    set pick_q = $qa
      if $wa_1 < $least
        set least = $wa_1
        set pick_c = $eca_1
        set pick_q = $eqa_1
      end
      if $wa_2 < $least
        set least = $wa_2
        set pick_c = $eca_2
        set pick_q = $eqa_2
      end
      if $wa_3 < $least
        set least = $wa_3
        set pick_c = $eca_3
        set pick_q = $eqa_3
      end
      if $wa_4 < $least
        set least = $wa_4
        set pick_c = $eca_4
        set pick_q = $eqa_4
      end
    if $pick_c <> $ca | $pick_q <> $qa
      set stay = 0
    end
    set ca = $pick_c
    set qa = $pick_q
    if $two_sides
      set least = $wb_0
      set pick_c = $cb
      set pick_q = $qb
        if $wb_1 < $least
          set least = $wb_1
          set pick_c = $ecb_1
          set pick_q = $eqb_1
        end
        if $wb_2 < $least
          set least = $wb_2
          set pick_c = $ecb_2
          set pick_q = $eqb_2
        end
        if $wb_3 < $least
          set least = $wb_3
          set pick_c = $ecb_3
          set pick_q = $eqb_3
        end
        if $wb_4 < $least
          set least = $wb_4
          set pick_c = $ecb_4
          set pick_q = $eqb_4
        end
      if $pick_c <> $cb | $pick_q <> $qb
        set stay = 0
      end
      set cb = $pick_c
      set qb = $pick_q
    end
    let next = $rounds + 1
    set rounds = "$&next"
    set sub = 0
    if $stay | $rounds >= 4
      set done = 1
    end
  end
end
echo "trim search: $searches evaluations"
destroy all

* back to the corner, every pin at its static level
option temp=$tcorner
alter vsup dc = $vddv
foreach bit 0 1 2 3
  alter vtr$bit dc = $vddv * (floor($trim_code / 2 ^ $bit) % 2)
end
foreach bit 0 1 2 3 4 5
  alter vca$bit dc = $vddv * (floor($ca / 2 ^ $bit) % 2)
  alter vqa$bit dc = $vddv * (floor($qa / 2 ^ $bit) % 2)
  if $two_sides
    alter vcb$bit dc = $vddv * (floor($cb / 2 ^ $bit) % 2)
    alter vqb$bit dc = $vddv * (floor($qb / 2 ^ $bit) % 2)
  end
end

echo "ctrim_a_code = $ca"
echo "ptrim_a_code = $qa"
if $two_sides
  echo "ctrim_b_code = $cb"
  echo "ptrim_b_code = $qb"
end
set trim_ok = $ref_ok
if $ca = 0 | $ca = 63 | $qa = 0 | $qa = 63
  set trim_ok = 0
end
if $two_sides
  if $cb = 0 | $cb = 63 | $qb = 0 | $qb = 63
    set trim_ok = 0
  end
end
if $ref_ok & $trim_ok = 0
  echo "cancellation trim at the end of its range: no figures"
end
.endc
