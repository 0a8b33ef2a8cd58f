iref alone: output currents at one trim code, then a supply ramp from 0 V
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../../build/xschem/iref.sub.spice
.temp 27
.param vdd=1.5 ramp=10n code=8

* block bias input
.subckt blockin in
xq in in e 0 npn13G2 Nx=1
xr e 0 0 rppd w=2e-6 l=15.16e-6 b=0 m=1
xw in 0 cparasitic C=5f
.ends blockin

* supply through the package
vsup vs 0 dc {vdd} pwl(0 0 {ramp} {vdd})
lsup vs vsl 0.3n
rsup vsl vcc 0.2

* static trim pins
vtr0 trim0 0 {vdd * (code - 2 * floor(code / 2))}
vtr1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vtr2 trim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vtr3 trim3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}

xiref vcc 0 trim0 trim1 trim2 trim3 ib_qa ib_qb ib_gf ib_gr iref

vmqa ib_qa lqa 0
vmqb ib_qb lqb 0
vmgf ib_gf lgf 0
vmgr ib_gr lgr 0
xlqa lqa blockin
xlqb lqb blockin
xlgf lgf blockin
xlgr lgr blockin

.control
set num_threads=1
op
* the r3_cmc current is reachable only by its vector name
let icore = "n.xiref.xrptat.nr1#flow(b_re1)"
print i(vmqa) i(vmqb) i(vmgf) i(vmgr)
print icore
print -i(vsup)

* the pwl starts at 0 V, so the transient begins with the cell off
option noinit
tran 2n 20u 0 2n
let ramp = @vsup[pwl]
let t95 = 0.95 * ramp[2]
foreach out qa qb gf gr
  let y = i(vm$out)
  let final = y[length(y) - 1]
  let off = abs(y / final - 1) gt 0.02
  let last = vecmax(off * time)
  let settle = abs((last - t95) * (last gt t95))
  echo "ib_$out: $&final A at 20 us, within 2 percent $&settle s after the supply reaches 95 percent"
end
.endc
.end
