Behavioural loop, phase step

* loop values at the preset band
.param fref = 200e6
.param ndiv = 25
.param f0 = {ndiv*fref}
.param kvco = -250e6
.param vlock = 0.6
.param icp = 200e-6
.param r1 = 9e3
.param c1 = 27e-12
.param c2 = 1.8e-12
.param vdd = 1.2

* start and phase step
.param tref0 = 1e-9
.param tstep0 = 30e-12

* explicit digital delays
.param tbridge = 1e-12
.param tdiv = 20e-12
.param tclkq = 20e-12
.param treset = 180e-12
.param tedge = 10e-12

* The feedback path holds the oscillator edge plus the divider delay, so the
* initial excess phase backs that delay out to put exactly tstep0 between the
* clocks at the detector.
.param theta0 = {-f0*(tref0 + tstep0 - tdiv)}

* reference, 50 ps edges
vref refa 0 pulse(0 {vdd} {tref0 - 25e-12} 50e-12 50e-12 {0.5/fref - 50e-12} {1/fref})
aref [refa] [refd] tobit

* oscillator excess phase, 1 V a cycle
bphase 0 theta i = {1e-9*kvco}*(v(vctrl) - {vlock})
ctheta theta 0 1e-9 ic={theta0 - floor(theta0)}

* oscillator output, free-running phase plus excess
bosc osc 0 v = {vdd/2} + {vdd/2}*sin(2*pi*({f0}*time + v(theta)))
aosc [osc] [oscd] tobit

* divider by 25
* Count 20 puts the sixth oscillator edge, the one at tref0 + tstep0, on fb.
adiv oscd fbd divider
.model divider d_fdiv(div_factor={ndiv} high_cycles=12 i_count=20
+ rise_delay={tdiv} fall_delay={tdiv})

* tri-state detector, fb on the up side
* Kvco is negative, so the reference drives dn and a late fb pulls vctrl down.
aone one high
.model high d_pullup(load=0)
aup one fbd null reset upd upbd flop
adn one refd null reset dnd dnbd flop
.model flop d_dff(clk_delay={tclkq} set_delay={tclkq} reset_delay={tclkq}
+ ic=0 rise_delay={tclkq} fall_delay={tclkq})
aand [upd dnd] reset gate
.model gate d_and(rise_delay={treset} fall_delay={treset})

* charge pump, up sources and dn sinks
aswitch [upd dnd] [up dn] toanalog
bpump 0 vctrl i = {icp/vdd}*(v(up) - v(dn))

* loop filter
c2 vctrl 0 {c2} ic={vlock}
r1 vctrl zero {r1}
c1 zero 0 {c1} ic={vlock}

* probes for the detector inputs
aprobe [refd fbd] [ref fb] toanalog

* bridges
.model tobit adc_bridge(in_low={vdd/2} in_high={vdd/2}
+ rise_delay={tbridge} fall_delay={tbridge})
.model toanalog dac_bridge(out_low=0 out_high={vdd}
+ t_rise={tedge} t_fall={tedge})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* run 40 reference cycles
* The bridges place an edge on the first time point past its crossing, so the
* 0.25 ps step limit bounds that edge jitter.
tran 1e-12 198e-9 0 0.25e-12 uic
wrdata loop.txt v(ref) v(fb) v(osc) v(vctrl)
.endc

.end
