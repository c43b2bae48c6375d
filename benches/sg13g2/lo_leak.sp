tiaro mixer core, LO leakage into the rf source and baseband offset with ideal four-phase LO

.param f_lo = 2440meg
.param period = {1/f_lo}
.param step = {period/60}
.param cycles = 300
.param window = 40
* an edge of three steps keeps every pulse corner on the step grid
.param edge = {3*step}
.param width = {period/2 - edge}
.param r_source = 50

.csparam f_lo = {f_lo}
.csparam lo_high = {vdd}
.csparam r_source = {r_source}
.csparam lo_cycles = {cycles}
.csparam window_cycles = {window}

xdut rf lo_ip lo_in lo_qp lo_qn bb_ip bb_in bb_qp bb_qn 0 tiaro_mixer_core

* four phases
vlo_ip lo_ip 0 pulse(0 {vdd} 0 {edge} {edge} {width} {period})
vlo_qp lo_qp 0 pulse(0 {vdd} {period/4} {edge} {edge} {width} {period})
vlo_in lo_in 0 pulse(0 {vdd} {period/2} {edge} {edge} {width} {period})
vlo_qn lo_qn 0 pulse(0 {vdd} {3*period/4} {edge} {edge} {width} {period})

* rf source, no tone
rrf rf 0 {r_source}

.options klu
.tran {step} {cycles*period} {(cycles - window)*period} {step}

.control
set num_threads=1
run
linearize
set wr_singlescale
set wr_vecnames
* wrdata prints numdgt digits, and signoff's .spiceinit sets 10, too few for a uniform time column
set numdgt=15
wrdata lo_leak.dat v(rf) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(lo_ip) v(lo_qp) v(lo_in) v(lo_qn) i(vlo_ip) i(vlo_qp) i(vlo_in) i(vlo_qn)
echo f_lo = $&f_lo
echo lo_high = $&lo_high
echo r_source = $&r_source
echo lo_cycles = $&lo_cycles
echo window_cycles = $&window_cycles
quit
.endc
.end
