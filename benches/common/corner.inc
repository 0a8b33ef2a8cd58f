* the corner's temperature and supply, read before a search moves them to 27 C and 1.5 V
* needs vsup and the temperature node tk
.control
set num_threads=1
op
let t_now = v(tk)
let vdd_now = @vsup[dc]
set tcorner = "$&t_now"
set vddv = "$&vdd_now"
.endc
