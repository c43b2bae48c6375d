tiaro startup reader check, ideal four-phase LO switched on some cycles after release

.param f_lo = 2440meg
.param period = {1/f_lo}
.param step = {period/64}
.param cycles = 30
.param window = 10
.param release = {40*step}
.param edge = {3*step}
.param width = {period/2 - edge}
* lo_ip crosses vdd/2 half an edge after its delay, 3.25 + 1.5/64 = 3.2734375 cycles after release
.param start = {release + 3.25*period}

.csparam f_lo = {f_lo}
.csparam lo_high = {vdd}
.csparam release = {release}
.csparam lo_cycles = {cycles}
.csparam window_cycles = {window}

vlo_ip lo_ip 0 pulse(0 {vdd} {start} {edge} {edge} {width} {period})
vlo_qp lo_qp 0 pulse(0 {vdd} {start + period/4} {edge} {edge} {width} {period})
vlo_in lo_in 0 pulse(0 {vdd} {start + period/2} {edge} {edge} {width} {period})
vlo_qn lo_qn 0 pulse(0 {vdd} {start + 3*period/4} {edge} {edge} {width} {period})
rlo_ip lo_ip 0 1k
rlo_qp lo_qp 0 1k
rlo_in lo_in 0 1k
rlo_qn lo_qn 0 1k

.tran {step} {cycles*period} 0 {step}

.control
set num_threads=1
run
linearize
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata startup.dat v(lo_ip) v(lo_qp) v(lo_in) v(lo_qn)
echo f_lo = $&f_lo
echo lo_high = $&lo_high
echo release = $&release
echo lo_cycles = $&lo_cycles
echo window_cycles = $&window_cycles
quit
.endc
.end
