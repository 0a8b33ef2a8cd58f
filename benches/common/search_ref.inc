* reference trim: the code whose current is nearest the PTAT target
* searched once at 27 C and 1.5 V, as a tested part is calibrated, then held at the corner
* a high bit raises the current (the iref schematic), so successive approximation from the top bit finds the
* highest code below the target in four operating points, and that code and the next one are compared
* needs vsup, vtr0 to vtr3, the temperature node tk and the variable refprobe
.include corner.inc
.control
option temp=27
alter vsup dc = 1.5
set low = 0
foreach step 8 4 2 1
  let next = $low + $step
  set code = "$&next"
  foreach bit 0 1 2 3
    alter vtr$bit dc = 1.5 * (floor($code / 2 ^ $bit) % 2)
  end
  op
  let below = $refprobe lt 50e-6
  if below
    set low = $code
  end
  destroy all
end

set ref_err = 1e9
set trim_code = -1
let last = min(15, $low + 1)
set last = "$&last"
foreach code $low $last
  foreach bit 0 1 2 3
    alter vtr$bit dc = 1.5 * (floor($code / 2 ^ $bit) % 2)
  end
  op
  let err = abs($refprobe / 50e-6 - 1)
  if err < $ref_err
    set ref_err = "$&err"
    set trim_code = $code
  end
  destroy all
end

option temp=$tcorner
alter vsup dc = $vddv
foreach bit 0 1 2 3
  alter vtr$bit dc = $vddv * (floor($trim_code / 2 ^ $bit) % 2)
end
op
let iref_ua = $refprobe * 1e6
let target_ua = 50 * ($tcorner + 273.15) / 300.15
let off = abs(iref_ua / target_ua - 1)
echo "trim_code = $trim_code"
echo "iref_ua = $&iref_ua"
echo "iref_target_ua = $&target_ua"
let target_a = target_ua * 1e-6
set iref_target = "$&target_a"

* a dead or saturated reference must not pass a row
set ref_ok = 1
if off > 0.05
  set ref_ok = 0
  echo "reference current more than 5 percent from its target: no figures"
end
if $trim_code = 0 | $trim_code = 15
  if $ref_err > 0.0125
    set ref_ok = 0
    echo "reference trim at the end of its range short of its target: no figures"
  end
end
.endc
