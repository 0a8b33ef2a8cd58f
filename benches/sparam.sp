* sparam: whole amplifier between 50 ohm antenna ports, and a lone circulator's antenna port
.include common/pierelay_fixture.inc
vpa ant_a 0 dc 0 ac 0 portnum 1 z0 50
vpb ant_b 0 dc 0 ac 0 portnum 2 z0 50

* lone qcirc with its own reference, port 1 and port 3 at 50 ohm
xlref vcc 0 trim0 trim1 trim2 trim3 lib_q lib_1 lib_2 lib_3 iref
rlib1 lib_1 0 20k
rlib2 lib_2 0 20k
rlib3 lib_3 0 20k
xlone lp1 ant_l lp3 vcc 0 lib_q ctrim_a0 ctrim_a1 ctrim_a2 ctrim_a3 ctrim_a4 ptrim_a0 ptrim_a1 ptrim_a2 ptrim_a3 qcirc
rlp1 lp1 0 50
clp3 lp3 lp3t 2p
rlp3 lp3t 0 50
vpl ant_l 0 dc 0 ac 0 portnum 3 z0 50

.include common/search_ref.inc
.include common/search_echo.inc

.control
sp lin 31 28G 31G 0
let s21 = db(s_2_1)
let s12 = db(s_1_2)
let s11 = db(s_1_1)
let s22 = db(s_2_2)
let lone = db(s_3_3)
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
  let lone_s22_max_db = vecmax(lone)
  print s21_fwd_min_db s21_rev_min_db s11_max_db s22_max_db flatness_db lone_s22_max_db
end
.endc
.end
