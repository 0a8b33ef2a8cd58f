* core_isolation: one circulator alone on 50 ohm ports, biased by a PTAT current in place of iref
.include ../spice/qcirc.spice
vsup vs 0 {vdd}
lsup vs vsl 0.3n
rsup vsl vcc 0.2
btemp tk 0 v=temper
bib vcc ib i = 50u * (v(tk) + 273.15) / 300.15

* unused reference trim pins, kept for the shared trim search
vtr0 trim0 0 0
vtr1 trim1 0 0
vtr2 trim2 0 0
vtr3 trim3 0 0
vca0 ctrim0 0 0
vca1 ctrim1 0 0
vca2 ctrim2 0 0
vca3 ctrim3 0 0
vca4 ctrim4 0 0
vca5 ctrim5 0 0
vqa0 ptrim0 0 0
vqa1 ptrim1 0 0
vqa2 ptrim2 0 0
vqa3 ptrim3 0 0
vqa4 ptrim4 0 0
vqa5 ptrim5 0 0

xq p1 p2 p3 vcc 0 ib ctrim0 ctrim1 ctrim2 ctrim3 ctrim4 ctrim5 ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5 qcirc
cp3 p3 p3t 2p
vp1 p1 0 dc 0 ac 0 portnum 1 z0 50
vp2 p2 0 dc 0 ac 0 portnum 2 z0 50
vp3 p3t 0 dc 0 ac 0 portnum 3 z0 50

.include common/corner.inc
.control
set trim_code = 0
set ref_ok = 1
set two_sides = 0
set leak_sp = 1
set leak_a = s_3_1
set leak_b = s_3_1
.endc
.include common/search_trims.inc

.control
sp lin 31 28G 31G 0
let iso = -db(s_3_1)
let iso_mid = iso[15]
let g12_mid = db(s_2_1)[15]
let g23_mid = db(s_3_2)[15]
echo "qc_core at 29.5 GHz: isolation $&iso_mid dB, G12 $&g12_mid dB, G23 $&g23_mid dB"
if $trim_ok
  let core_iso_min_db = vecmin(iso)
  print core_iso_min_db
end
.endc
.end
