* stability: gamp between 50 ohm ports, and qcirc from port 2 to port 3 with port 1 at 50 ohm
.include ../spice/qcirc.spice
vsup vs 0 {vdd}
lsup vs vsl 0.3n
rsup vsl vcc 0.2
vtr0 trim0 0 0
vtr1 trim1 0 0
vtr2 trim2 0 0
vtr3 trim3 0 0
vca0 ctrim_a0 0 0
vca1 ctrim_a1 0 0
vca2 ctrim_a2 0 0
vca3 ctrim_a3 0 0
vca4 ctrim_a4 0 0
vqa0 ptrim_a0 0 0
vqa1 ptrim_a1 0 0
vqa2 ptrim_a2 0 0
vqa3 ptrim_a3 0 0
btemp tk 0 v=temper

* the bias inputs of the absent blocks, about 1 V at 50 uA
xref vcc 0 trim0 trim1 trim2 trim3 ib_qa ib_qb ib_gf ib_gr iref
rqb ib_qb 0 20k
rgr ib_gr 0 20k

xg gin gout vcc 0 ib_gf gamp
cgout gout gout_t 2p
vg1 gin 0 dc 0 ac 0 portnum 1 z0 50
vg2 gout_t 0 dc 0 ac 0 portnum 2 z0 50

xq q1 q2 q3 vcc 0 ib_qa ctrim_a0 ctrim_a1 ctrim_a2 ctrim_a3 ctrim_a4 ptrim_a0 ptrim_a1 ptrim_a2 ptrim_a3 qcirc
cq3 q3 q3_t 2p
vq2 q2 0 dc 0 ac 0 portnum 3 z0 50
vq3 q3_t 0 dc 0 ac 0 portnum 4 z0 50
vq1 q1 0 dc 0 ac 0 portnum 5 z0 50

.control
set refprobe = "@q.xg.xqbias.qnpn13g2[ic]"
.endc
.include common/search_ref.inc

* the circulator's trims searched on its own S31 at 29.5 GHz, at 27 C and 1.5 V, then held
* amplitude trim at the middle phase code, then phase trim, then amplitude trim again
.control
option temp=27
alter vsup dc = 1.5
foreach bit 0 1 2 3
  alter vtr$bit dc = 1.5 * (floor($trim_code / 2 ^ $bit) % 2)
  alter vqa$bit dc = 1.5 * (floor(8 / 2 ^ $bit) % 2)
end
set code_qa = 8
foreach step 1 2 3
  if $step = 2
    set trim = q
    set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
    set bits = ( 0 1 2 3 )
  else
    set trim = c
    set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 )
    set bits = ( 0 1 2 3 4 )
  end
  set least = 1e9
  foreach code $codes
    foreach bit $bits
      alter v$trim{a}$bit dc = 1.5 * (floor($code / 2 ^ $bit) % 2)
    end
    sp lin 1 29.5G 29.5G 0
    let leak = mag(s_4_5)
    if leak < $least
      set least = "$&leak"
      set found = $code
    end
    destroy all
  end
  foreach bit $bits
    alter v$trim{a}$bit dc = 1.5 * (floor($found / 2 ^ $bit) % 2)
  end
  set code_$trim{a} = $found
end

option temp=$tcorner
alter vsup dc = $vddv
foreach bit 0 1 2 3
  alter vtr$bit dc = $vddv * (floor($trim_code / 2 ^ $bit) % 2)
  alter vqa$bit dc = $vddv * (floor($code_qa / 2 ^ $bit) % 2)
end
foreach bit 0 1 2 3 4
  alter vca$bit dc = $vddv * (floor($code_ca / 2 ^ $bit) % 2)
end
echo "ctrim_a_code = $code_ca"
echo "ptrim_a_code = $code_qa"
set trim_ok = $ref_ok
if $code_ca = 0 | $code_ca = 31 | $code_qa = 0 | $code_qa = 15
  set trim_ok = 0
  echo "cancellation trim at the end of its range: no figures"
end

* Edwards-Sinsky mu of each two-port, 1 to 60 GHz
sp lin 119 1G 60G 0
let d_g = s_1_1 * s_2_2 - s_1_2 * s_2_1
let mu_g = (1 - mag(s_1_1) ^ 2) / (mag(s_2_2 - (real(s_1_1) - j(imag(s_1_1))) * d_g) + mag(s_1_2 * s_2_1))
let d_q = s_3_3 * s_4_4 - s_3_4 * s_4_3
let mu_q = (1 - mag(s_3_3) ^ 2) / (mag(s_4_4 - (real(s_3_3) - j(imag(s_3_3))) * d_q) + mag(s_3_4 * s_4_3))
let mu_gamp = vecmin(mu_g)
let mu_qcirc = vecmin(mu_q)
echo "least mu: gamp $&mu_gamp, qcirc port 2 to 3 $&mu_qcirc"
if $trim_ok
  let mu_min = mu_gamp
  if mu_qcirc < mu_gamp
    let mu_min = mu_qcirc
  end
  print mu_min
end
.endc
.end
