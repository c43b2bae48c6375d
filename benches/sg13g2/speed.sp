tiaro mixer core, transient cost per simulated ns with ideal four-phase LO

.param f_lo = 2440meg
.param f_rf = 2441meg
.param period = {1/f_lo}
.param cycles = 100
.csparam lo_cycles = {cycles}
.param edge = 20p
.param width = {period/2 - edge}
* open-circuit peak of -60 dBm available from 50 ohm (632.5 uV)
.param rf_peak = {2*sqrt(2*50*1e-9)}

xdut rf lo_ip lo_in lo_qp lo_qn bb_ip bb_in bb_qp bb_qn 0 tiaro_mixer_core

* four phases
vlo_ip lo_ip 0 pulse(0 {vdd} 0 {edge} {edge} {width} {period})
vlo_qp lo_qp 0 pulse(0 {vdd} {period/4} {edge} {edge} {width} {period})
vlo_in lo_in 0 pulse(0 {vdd} {period/2} {edge} {edge} {width} {period})
vlo_qn lo_qn 0 pulse(0 {vdd} {3*period/4} {edge} {edge} {width} {period})

* rf source
vrf source 0 dc 0 sin(0 {rf_peak} {f_rf})
rrf source rf 50

.tran {period/100} {cycles*period} 0 {period/100}

.control
set num_threads=1
run
rusage trantime tranpoints
let sim_ns = tran1.time[length(tran1.time) - 1]*1e9
echo lo_cycles = $&lo_cycles
echo sim_ns = $&sim_ns
.endc
.end
