* qcirc: qc_core with its coils and the antenna pad estimate
.subckt qcirc p1 p2 p3 vcc gnd ib ctrim0 ctrim1 ctrim2 ctrim3 ctrim4 ptrim0 ptrim1 ptrim2 ptrim3
xcore p1 p2 p3 vcc gnd ib ctrim0 ctrim1 ctrim2 ctrim3 ctrim4 ptrim0 ptrim1 ptrim2 ptrim3 l1p l1n lta lt la ld lbt lbb lct lcb qc_core

* gm1 input pair loads, shunt peaking
xl1p l1p vcc coil l=220p
xl1n l1n vcc coil l=220p

* tails, high impedance at 29.5 GHz
xlta lta gnd coil l=1n
xlt lt gnd coil l=1n

* antenna and dummy node tanks, equal
xla la vcc coil l=450p
xld ld vcc coil l=450p

* gm2 degeneration
xlbt lbt gnd coil l=100p
xlbb lbb gnd coil l=100p
xlct lct gnd coil l=100p
xlcb lcb gnd coil l=100p

* port 3 load
xl3 p3 vcc coil l=350p

* antenna pad, the dummy node carries its replica
xpad p2 gnd cparasitic c=20f
.ends qcirc
