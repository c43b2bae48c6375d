tiaro LO chain start-up, reference held off and latch outputs held equal through the supply ramp, then released

.param f_lo = 2440meg
.param period = {1/f_lo}
.param step = {period/60}
.param ramp = {4*period}
.param release = {100*period}
.param cycles = 400
.param window = 20
.param r_source = 50

.csparam f_lo = {f_lo}
.csparam lo_high = {vdd}
.csparam release = {release}
.csparam lo_cycles = {cycles}
.csparam window_cycles = {window}

vsupply vdd 0 pwl(0 0 {ramp} {vdd})

* 2xLO source
vlo2x_p lo2x_p 0 sin({vdd/2} 0.4 {2*f_lo})
vlo2x_n lo2x_n 0 sin({vdd/2} -0.4 {2*f_lo})

xinput lo2x_p lo2x_n ckp ckn tiaro_lo_input
xdivider ckp ckn d_ip d_in d_qp d_qn vdd 0 tiaro_lo_divider
xdrivers d_ip d_in d_qp d_qn lo_ip lo_in lo_qp lo_qn vdd 0 tiaro_lo_drivers
xcore rf lo_ip lo_in lo_qp lo_qn bb_ip bb_in bb_qp bb_qn 0 tiaro_mixer_core
rrf rf 0 {r_source}

* each latch's outputs shorted and the reference's gates held at zero current until release
vhold hold 0 pwl(0 1 {release} 1 {release + 3*step} 0)
smaster xdivider.m xdivider.mb hold 0 short
sslave xdivider.s xdivider.sb hold 0 short
snref xdivider.nref 0 hold 0 short
spref xdivider.pref vdd hold 0 short
.model short sw vt=0.5 vh=0 ron=10 roff=1e12

.options klu
.tran {step} {cycles*period} 0 {step}

.control
set num_threads=1
run
linearize
set wr_singlescale
set wr_vecnames
* wrdata prints numdgt digits, and signoff's .spiceinit sets 10, too few for a uniform time column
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
