tiaro rough divider, LO driver and mixer core prototype, transient cost per simulated ns

.param f_lo = 2440meg
.param f_clk = {2*f_lo}
.param f_rf = 2441meg
.param period = {1/f_lo}
.param cycles = 100
.csparam lo_cycles = {cycles}
.csparam threshold = {vdd/2}
.param clk_peak = 0.4
* open-circuit peak of -60 dBm available from 50 ohm (632.5 uV)
.param rf_peak = {2*sqrt(2*50*1e-9)}

.subckt inverter in out vdd vss wn=0.5u wp=1u
xn out in vss vss sg13_lv_nmos w={wn} l=0.13u
xp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends

.subckt gate a b en en_b vdd vss wn=0.5u wp=1u
xn a en b vss sg13_lv_nmos w={wn} l=0.13u
xp a en_b b vdd sg13_lv_pmos w={wp} l=0.13u
.ends

* static latch, transparent while en is high
.subckt latch d q q_b en en_b vdd vss
xpass d x en en_b vdd vss gate wn=1u wp=2u
xforward x q_b vdd vss inverter wn=2u wp=4u
xback q_b q vdd vss inverter wn=1u wp=2u
xhold q x en_b en vdd vss gate wn=0.3u wp=0.6u
.ends

vsupply vdd 0 {vdd}

* 2xLO input and its inverter stage
vclk_p clk_p 0 sin({vdd/2} {clk_peak} {f_clk})
vclk_n clk_n 0 sin({vdd/2} {-clk_peak} {f_clk})
xinput_p clk_p ck_b vdd 0 inverter wn=2u wp=4u
xinput_n clk_n ck vdd 0 inverter wn=2u wp=4u

* divide by two
xmaster s_b m m_b ck_b ck vdd 0 latch
xslave m s s_b ck ck_b vdd 0 latch

* LO drivers
xdrive_ip1 m ip1 vdd 0 inverter wn=0.3u wp=0.6u
xdrive_ip2 ip1 lo_ip vdd 0 inverter wn=3u wp=6u
xdrive_in1 m_b in1 vdd 0 inverter wn=0.3u wp=0.6u
xdrive_in2 in1 lo_in vdd 0 inverter wn=3u wp=6u
xdrive_qp1 s qp1 vdd 0 inverter wn=0.3u wp=0.6u
xdrive_qp2 qp1 lo_qp vdd 0 inverter wn=3u wp=6u
xdrive_qn1 s_b qn1 vdd 0 inverter wn=0.3u wp=0.6u
xdrive_qn2 qn1 lo_qn vdd 0 inverter wn=3u wp=6u

xdut rf lo_ip lo_in lo_qp lo_qn bb_ip bb_in bb_qp bb_qn 0 tiaro_mixer_core

* rf source
vrf source 0 dc 0 sin(0 {rf_peak} {f_rf})
rrf source rf 50

.ic v(xmaster.x)=0 v(m)=0 v(m_b)={vdd} v(xslave.x)=0 v(s)=0 v(s_b)={vdd}

.tran {period/100} {cycles*period} 0 {period/100}

.control
set num_threads=1
run
rusage trantime tranpoints
let sim_ns = tran1.time[length(tran1.time) - 1]*1e9

* lo_ip rising edges over the last half of the run
* edges are counted, not measured, because a failed meas would void the run where the divider stalls
let last = length(time) - 1
let late = time ge time[last]/2
let high = v(lo_ip) gt threshold
let rising = (high[1, last] - high[0, last - 1]) gt 0
let lo_edges = mean(rising*late[1, last])*last

echo lo_cycles = $&lo_cycles
echo sim_ns = $&sim_ns
echo lo_edges = $&lo_edges
.endc
.end
