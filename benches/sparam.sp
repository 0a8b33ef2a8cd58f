* sparam: whole amplifier between 50 ohm antenna ports
.include common/pierelay_fixture.inc
vpa ant_a 0 dc 0 ac 0 portnum 1 z0 50
vpb ant_b 0 dc 0 ac 0 portnum 2 z0 50

.include common/search_ref.inc
.include common/search_trims.inc

.control
sp lin 31 28G 31G 0
let s21 = db(s_2_1)
let s12 = db(s_1_2)
let s11 = db(s_1_1)
let s22 = db(s_2_2)
let s21_lo = s21[0]
let s21_mid = s21[15]
let s21_hi = s21[30]
let s12_lo = s12[0]
let s12_mid = s12[15]
let s12_hi = s12[30]
echo "S21 at 28, 29.5 and 31 GHz: $&s21_lo $&s21_mid $&s21_hi dB"
echo "S12 at 28, 29.5 and 31 GHz: $&s12_lo $&s12_mid $&s12_hi dB"
if $trim_ok
  let s21_fwd_min_db = vecmin(s21)
  let s21_rev_min_db = vecmin(s12)
  let s11_max_db = vecmax(s11)
  let s22_max_db = vecmax(s22)
  let flat_fwd = vecmax(s21) - vecmin(s21)
  let flat_rev = vecmax(s12) - vecmin(s12)
  let flatness_db = flat_fwd
  if flat_rev > flat_fwd
    let flatness_db = flat_rev
  end
  print s21_fwd_min_db s21_rev_min_db s11_max_db s22_max_db flatness_db
end
.endc
.end
