leira-pump amplifier offset at every trim code, swept slowly in normal operation
.options num_threads=1

* SUPPLIES
vvci vci_src 0 pwl(0 0 0.5u {vdd})
rvci vci_src vci 1
vvcore vcore_src 0 pwl(0 0 0.5u {vcore})
rvcore vcore_src vcore 1
vvref vref_src 0 pwl(0 0 0.5u 1.2)
rvref vref_src vref 100

* TIMING
* Each code holds for one period. The servo first brings out back to out_target, and the tap is
* then held at tap_high and at tap_low, each for a settling microsecond and a 4 us window.
.param start=30u servo_time=14u level_time=5u
.param period={servo_time + 2*level_time} stop={start + 32*period}
.param tap_high=4m tap_low=-4m out_target=1.2 servo_gain=1 servo_limit=200m
.csparam stop={stop}

* TRIM CODE
* A binary count at the core level, one code a period from 0 at start to 31. cal, arst and
* strobe stay low, so the amplifier is in normal operation throughout.
vtrim0 trim0 0 pulse(0 {vcore} {start+period} 10n 10n {period-10n} {2*period})
vtrim1 trim1 0 pulse(0 {vcore} {start+2*period} 10n 10n {2*period-10n} {4*period})
vtrim2 trim2 0 pulse(0 {vcore} {start+4*period} 10n 10n {4*period-10n} {8*period})
vtrim3 trim3 0 pulse(0 {vcore} {start+8*period} 10n 10n {8*period-10n} {16*period})
vtrim4 trim4 0 pulse(0 {vcore} {start+16*period} 10n 10n {16*period-10n} {32*period})
vcal cal 0 0
varst arst 0 0
vstrobe strobe 0 0

* TAP
* A bench source behind the divider's Thevenin resistance. The offset moves by up to tens of
* mV over the codes, and the reads alone would walk out off its linear range, so a servo from
* out to the tap sets out back to out_target ahead of every read. servo is 1 while it does.
vservo servo 0 pulse(1 0 {start+servo_time} 10n 10n {2*level_time-10n} {period})
vlevel level 0 pulse({tap_high} {tap_low} {start+servo_time+level_time} 10n 10n {level_time-10n} {period})
btap tap_src 0 v = v(servo) * max(min(servo_gain * (out_target - v(out)), servo_limit), -servo_limit)
+ + (1 - v(servo)) * v(level)
rtap tap_src tap 800k

* AMPLIFIER WITH ITS LOAD
* In the order of offset.inc, so that a mismatch sample draws the same devices in both decks.
xamp tap out cmp trim4 trim3 trim2 trim1 trim0 cal arst strobe vci vcore vref 0 error_amp
xcc out vb tap skip_req vci vcore vref 0 charge_control
cvb vb 0 0.5p ; P2v drains of both capacitors and the VB route, estimate
cskip skip_req 0 10f ; clock_gen input and route, estimate

.save v(out) v(tap_src) v(servo) v(level) v(vcore) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

.control
set noaskquit
tran 10n $&stop 0 50n uic
write trim_sweep.raw v(out) v(tap_src) v(servo) v(level) v(vcore) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
