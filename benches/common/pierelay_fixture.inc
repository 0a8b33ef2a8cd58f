* whole amplifier, supply through its package estimate, static trim pins
.include ../../spice/pierelay.spice
vsup vs 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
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
vcb0 ctrim_b0 0 0
vcb1 ctrim_b1 0 0
vcb2 ctrim_b2 0 0
vcb3 ctrim_b3 0 0
vcb4 ctrim_b4 0 0
vcb5 ctrim_b5 0 0
vqa0 ptrim_a0 0 0
vqa1 ptrim_a1 0 0
vqa2 ptrim_a2 0 0
vqa3 ptrim_a3 0 0
vqa4 ptrim_a4 0 0
vqa5 ptrim_a5 0 0
vqb0 ptrim_b0 0 0
vqb1 ptrim_b1 0 0
vqb2 ptrim_b2 0 0
vqb3 ptrim_b3 0 0
vqb4 ptrim_b4 0 0
vqb5 ptrim_b5 0 0
btemp tk 0 v=temper
xdut ant_a ant_b vcc 0 trim0 trim1 trim2 trim3
+ ctrim_a0 ctrim_a1 ctrim_a2 ctrim_a3 ctrim_a4 ctrim_a5 ctrim_b0 ctrim_b1 ctrim_b2 ctrim_b3 ctrim_b4 ctrim_b5
+ ptrim_a0 ptrim_a1 ptrim_a2 ptrim_a3 ptrim_a4 ptrim_a5 ptrim_b0 ptrim_b1 ptrim_b2 ptrim_b3 ptrim_b4 ptrim_b5 pierelay
.control
set refprobe = "@q.xdut.xgf.xqbias.qnpn13g2[ic]"
set two_sides = 1
set leak_sp = 0
.endc
