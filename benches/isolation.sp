* isolation: qcirc_a and qcirc_b alone with 50 ohm ports, biased by iref, and their antenna ports' own reflection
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
vca5 ctrim_a5 0 0
vqa0 ptrim_a0 0 0
vqa1 ptrim_a1 0 0
vqa2 ptrim_a2 0 0
vqa3 ptrim_a3 0 0
vqa4 ptrim_a4 0 0
vqa5 ptrim_a5 0 0
vcb0 ctrim_b0 0 0
vcb1 ctrim_b1 0 0
vcb2 ctrim_b2 0 0
vcb3 ctrim_b3 0 0
vcb4 ctrim_b4 0 0
vcb5 ctrim_b5 0 0
vqb0 ptrim_b0 0 0
vqb1 ptrim_b1 0 0
vqb2 ptrim_b2 0 0
vqb3 ptrim_b3 0 0
vqb4 ptrim_b4 0 0
vqb5 ptrim_b5 0 0
btemp tk 0 v=temper

* the gain amplifiers' bias inputs, about 1 V at 50 uA
xref vcc 0 trim0 trim1 trim2 trim3 ib_qa ib_qb ib_gf ib_gr iref
rgf ib_gf 0 20k
rgr ib_gr 0 20k

xqa a1 a2 a3 vcc 0 ib_qa ctrim_a0 ctrim_a1 ctrim_a2 ctrim_a3 ctrim_a4 ctrim_a5 ptrim_a0 ptrim_a1 ptrim_a2 ptrim_a3 ptrim_a4 ptrim_a5 qcirc
xqb b1 b2 b3 vcc 0 ib_qb ctrim_b0 ctrim_b1 ctrim_b2 ctrim_b3 ctrim_b4 ctrim_b5 ptrim_b0 ptrim_b1 ptrim_b2 ptrim_b3 ptrim_b4 ptrim_b5 qcirc
ca3 a3 a3t 2p
cb3 b3 b3t 2p
vpa1 a1 0 dc 0 ac 0 portnum 1 z0 50
vpa2 a2 0 dc 0 ac 0 portnum 2 z0 50
vpa3 a3t 0 dc 0 ac 0 portnum 3 z0 50
vpb1 b1 0 dc 0 ac 0 portnum 4 z0 50
vpb2 b2 0 dc 0 ac 0 portnum 5 z0 50
vpb3 b3t 0 dc 0 ac 0 portnum 6 z0 50

.control
set refprobe = "@q.xqa.xcore.xqbias.qnpn13g2[ic]"
set two_sides = 1
set leak_sp = 1
set leak_a = s_3_1
set leak_b = s_6_4
.endc
.include common/search_ref.inc
.include common/search_trims.inc

.control
sp lin 31 28G 31G 0
let iso_a = -db(s_3_1)
let iso_b = -db(s_6_4)
let g12_a = db(s_2_1)
let g23_a = db(s_3_2)
let s22_a = db(s_2_2)
let g12_mid = g12_a[15]
let g23_mid = g23_a[15]
let s22_mid = s22_a[15]
let iso_a_mid = iso_a[15]
let iso_b_mid = iso_b[15]
echo "qcirc_a at 29.5 GHz: G12 $&g12_mid dB, G23 $&g23_mid dB, antenna port S22 $&s22_mid dB"
echo "isolation at 29.5 GHz: qcirc_a $&iso_a_mid dB, qcirc_b $&iso_b_mid dB"
if $trim_ok
  let iso_mid_db = iso_a_mid
  if iso_b_mid < iso_a_mid
    let iso_mid_db = iso_b_mid
  end
  let iso_min_db = vecmin(iso_a)
  if vecmin(iso_b) < vecmin(iso_a)
    let iso_min_db = vecmin(iso_b)
  end
  let lone_s22_max_db = vecmax(s22_a)
  if vecmax(db(s_5_5)) > vecmax(s22_a)
    let lone_s22_max_db = vecmax(db(s_5_5))
  end
  print iso_mid_db iso_min_db lone_s22_max_db
end
.endc
.end
