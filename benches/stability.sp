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
vca5 ctrim_a5 0 0
vqa0 ptrim_a0 0 0
vqa1 ptrim_a1 0 0
vqa2 ptrim_a2 0 0
vqa3 ptrim_a3 0 0
vqa4 ptrim_a4 0 0
vqa5 ptrim_a5 0 0
btemp tk 0 v=temper

* the bias inputs of the absent blocks, about 1 V at 50 uA
xref vcc 0 trim0 trim1 trim2 trim3 ib_qa ib_qb ib_gf ib_gr iref
rqb ib_qb 0 20k
rgr ib_gr 0 20k

xg gin gout vcc 0 ib_gf gamp
cgout gout gout_t 2p
vg1 gin 0 dc 0 ac 0 portnum 1 z0 50
vg2 gout_t 0 dc 0 ac 0 portnum 2 z0 50

xq q1 q2 q3 vcc 0 ib_qa ctrim_a0 ctrim_a1 ctrim_a2 ctrim_a3 ctrim_a4 ctrim_a5 ptrim_a0 ptrim_a1 ptrim_a2 ptrim_a3 ptrim_a4 ptrim_a5 qcirc
cq3 q3 q3_t 2p
vq2 q2 0 dc 0 ac 0 portnum 3 z0 50
vq3 q3_t 0 dc 0 ac 0 portnum 4 z0 50
vq1 q1 0 dc 0 ac 0 portnum 5 z0 50

.control
set refprobe = "@q.xg.xqbias.qnpn13g2[ic]"
set two_sides = 0
set leak_sp = 1
set leak_a = s_4_5
.endc
.include common/search_ref.inc
.include common/search_trims.inc

.control
* edwards-sinsky mu of each two-port, 1 to 60 GHz in 0.5 GHz steps
sp lin 119 1G 60G 0
let d_g = s_1_1 * s_2_2 - s_1_2 * s_2_1
let mu_g = (1 - mag(s_1_1) ^ 2) / (mag(s_2_2 - (real(s_1_1) - j(imag(s_1_1))) * d_g) + mag(s_1_2 * s_2_1))
let d_q = s_3_3 * s_4_4 - s_3_4 * s_4_3
let mu_q = (1 - mag(s_3_3) ^ 2) / (mag(s_4_4 - (real(s_3_3) - j(imag(s_3_3))) * d_q) + mag(s_3_4 * s_4_3))
let mu_gamp = vecmin(mu_g)
let mu_qcirc = vecmin(mu_q)
let at_g = real(vecmax((mu_g le mu_gamp) * frequency)) / 1e9
let at_q = real(vecmax((mu_q le mu_qcirc) * frequency)) / 1e9
echo "least mu: gamp $&mu_gamp at $&at_g GHz, qcirc port 2 to 3 $&mu_qcirc at $&at_q GHz"
if $trim_ok
  let mu_min = mu_gamp
  let mu_min_ghz = at_g
  if mu_qcirc < mu_gamp
    let mu_min = mu_qcirc
    let mu_min_ghz = at_q
  end
  print mu_min mu_min_ghz
end
.endc
.end
