* qcirc: qc_core with its coils and the antenna pad estimate
* the coils resonate the extracted core's node capacitance (design notes, "Drawn core")
.subckt qcirc p1 p2 p3 vcc gnd ib ctrim0 ctrim1 ctrim2 ctrim3 ctrim4 ctrim5
+ ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5
xcore p1 p2 p3 vcc gnd ib ctrim0 ctrim1 ctrim2 ctrim3 ctrim4 ctrim5 ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5 la ld
+ e1 x1 e2 x2 c1 c2 c3 c4 et tx lbt lbb lot lob lct lcb lmt lmb ltr qc_core

* common-base emitter chokes
xle1 e1 x1 coil l=576p
xle2 e2 x2 coil l=576p

* gm1 interstages, c1 tuned below the band and c3 above it
xlc1 c1 vcc coil l=265p
xlc2 c2 vcc coil l=265p
xlc3 c3 vcc coil l=144p
xlc4 c4 vcc coil l=144p

* output tail
xlt et tx coil l=85p

* antenna and dummy node tanks, equal
xla la vcc coil l=112p
xld ld vcc coil l=112p

* gm2 buffers
xlbt lbt gnd coil l=225p
xlbb lbb gnd coil l=225p
xlot vcc lot coil l=97p
xlob vcc lob coil l=97p

* gm2 cascodes
xlct lct gnd coil l=59p
xlcb lcb gnd coil l=59p
xlmt lmt gnd coil l=81p
xlmb lmb gnd coil l=81p

* port 3 tank and its 59 GHz trap
xl3 p3 vcc coil l=63p
xltr p3 ltr coil l=60p

* antenna pad, the dummy node carries its replica
xpad p2 gnd cparasitic c=20f
.ends qcirc
