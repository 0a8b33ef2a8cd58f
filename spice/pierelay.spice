* pierelay: two quasi-circulators, forward and reverse gain amplifiers, one reference
.include qcirc.spice
.subckt pierelay ant_a ant_b vcc gnd trim0 trim1 trim2 trim3
+ ctrim_a0 ctrim_a1 ctrim_a2 ctrim_a3 ctrim_a4 ctrim_a5 ctrim_b0 ctrim_b1 ctrim_b2 ctrim_b3 ctrim_b4 ctrim_b5
+ ptrim_a0 ptrim_a1 ptrim_a2 ptrim_a3 ptrim_a4 ptrim_a5 ptrim_b0 ptrim_b1 ptrim_b2 ptrim_b3 ptrim_b4 ptrim_b5
xref vcc gnd trim0 trim1 trim2 trim3 ib_qa ib_qb ib_gf ib_gr iref
xqa p1a ant_a p3a vcc gnd ib_qa ctrim_a0 ctrim_a1 ctrim_a2 ctrim_a3 ctrim_a4 ctrim_a5
+ ptrim_a0 ptrim_a1 ptrim_a2 ptrim_a3 ptrim_a4 ptrim_a5 qcirc
xqb p1b ant_b p3b vcc gnd ib_qb ctrim_b0 ctrim_b1 ctrim_b2 ctrim_b3 ctrim_b4 ctrim_b5
+ ptrim_b0 ptrim_b1 ptrim_b2 ptrim_b3 ptrim_b4 ptrim_b5 qcirc
xgf p3a p1b vcc gnd ib_gf gamp
xgr p3b p1a vcc gnd ib_gr gamp

* routing between blocks
xw1 p3a gnd cparasitic c=8f
xw2 p1b gnd cparasitic c=8f
xw3 p3b gnd cparasitic c=8f
xw4 p1a gnd cparasitic c=8f
xw5 ib_qa gnd cparasitic c=15f
xw6 ib_qb gnd cparasitic c=15f
xw7 ib_gf gnd cparasitic c=15f
xw8 ib_gr gnd cparasitic c=15f

* supply decoupling, 5.4 pF
xcd1 vcc gnd cap_cmim w=30e-6 l=30e-6
xcd2 vcc gnd cap_cmim w=30e-6 l=30e-6
xcd3 vcc gnd cap_cmim w=30e-6 l=30e-6
xcd4 vcc gnd cap_cmim w=30e-6 l=30e-6
.ends pierelay
