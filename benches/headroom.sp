* headroom: the forward 1-dB drive found on the transistors, every HBT's voltages over the cycle there
.include common/pierelay_fixture.inc
vpa pa 0 dc 0 ac 0 sin(0 1m 29.5G)
rpa pa ant_a 50
vpb pb 0 dc 0 ac 0
rpb pb ant_b 50

.include common/search_ref.inc
.include common/search_echo.inc

.control
alter vpa ac = 1
ac lin 1 29.5G 29.5G
let g_small = db(mag(v(ant_b)))
set g_small = "$&g_small"
alter vpa ac = 0

* bisection on the available input power, -45 to -15 dBm to 0.5 dB; 59 whole periods in the 2 ns window
set lo = -45
set hi = -15
set found = 0
foreach step 1 2 3 4 5 6
  let mid = ($lo + $hi) / 2
  let amp = sqrt(8 * 50 * 1e-3 * 10 ^ (mid / 10))
  set pin = "$&mid"
  set amp = "$&amp"
  alter @vpa[sin] = [ 0 $amp 29.5G ]
  save v(ant_b)
  tran 0.5p 3n 1n 0.5p
  linearize v(ant_b)
  let w = 2 * pi * 29.5e9
  let re = 2 * mean(v(ant_b) * cos(w * time))
  let im = 2 * mean(v(ant_b) * sin(w * time))
  let comp = $g_small - db(sqrt(re ^ 2 + im ^ 2) / $amp)
  echo "input $pin dBm: compression $&comp dB"
  if comp > 1
    set hi = $pin
    set found = 1
  else
    set lo = $pin
  end
  destroy all
end

* the 1-dB drive, with every node and the cascodes' collector currents saved
let mid = ($lo + $hi) / 2
let amp = sqrt(8 * 50 * 1e-3 * 10 ^ (mid / 10))
set pin = "$&mid"
set amp = "$&amp"
alter @vpa[sin] = [ 0 $amp 29.5G ]
save all @q.xdut.xqa.xcore.xqlt_1.qnpn13g2[ic] @q.xdut.xqa.xcore.xqlb_1.qnpn13g2[ic] @q.xdut.xqb.xcore.xqlt_1.qnpn13g2[ic] @q.xdut.xqb.xcore.xqlb_1.qnpn13g2[ic]
tran 0.5p 3n 1n 0.5p
linearize
let w = 2 * pi * 29.5e9
let re = 2 * mean(v(ant_b) * cos(w * time))
let im = 2 * mean(v(ant_b) * sin(w * time))
let pout = 10 * log10((re ^ 2 + im ^ 2) / (2 * 50) / 1e-3)
echo "1-dB drive $pin dBm available, output $&pout dBm"
if $trim_ok & $found
  let op1db_dbm = pout
  print op1db_dbm
  set filetype = binary
  write headroom.raw
else
  echo "headroom: no figures"
end
.endc
.end
