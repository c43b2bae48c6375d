tiaro lo_leak reader check, ideal LO into a capacitor between anti-phase LO, known rf sine and baseband levels

.param f_lo = 2440meg
.param period = {1/f_lo}
.param step = {period/60}
.param cycles = 20
.param window = 10
.param edge = {3*step}
.param width = {period/2 - edge}
.param r_source = 50
* -40 dBm into 50 ohm
.param rf_peak = 3.16227766m

.csparam f_lo = {f_lo}
.csparam lo_high = {vdd}
.csparam r_source = {r_source}
.csparam lo_cycles = {cycles}
.csparam window_cycles = {window}

vlo_ip lo_ip 0 pulse(0 {vdd} 0 {edge} {edge} {width} {period})
vlo_qp lo_qp 0 pulse(0 {vdd} {period/4} {edge} {edge} {width} {period})
vlo_in lo_in 0 pulse(0 {vdd} {period/2} {edge} {edge} {width} {period})
vlo_qn lo_qn 0 pulse(0 {vdd} {3*period/4} {edge} {edge} {width} {period})
cload lo_ip lo_in 1p

vrf rf 0 sin(0 {rf_peak} {f_lo})
rrf rf 0 {r_source}

vbb_ip bb_ip 0 0.6015
vbb_in bb_in 0 0.6
vbb_qp bb_qp 0 0.5992
vbb_qn bb_qn 0 0.6

.options klu
.tran {step} {cycles*period} {(cycles - window)*period} {step}

.control
set num_threads=1
run
linearize
set wr_singlescale
set wr_vecnames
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
