leira-pump model fit: error amplifier offset, trim step and integrator gain, VX floor and bias currents
* The amplifier with charge_control as its load, both on sense sources. Until t_park the tap sits
* 0.3 V low, so out rests at its low rail and VX at its floor. From t_park a servo from out to the
* tap brings out to out_level (the stored full-load level) at code 16, and the tap is then held at
* tap_high and at tap_low for level_time each. The trim then moves to code 17 and the sequence
* repeats. The bench sets the levels and times, which it also uses to read the run.
.options num_threads=1

* SUPPLIES
vvci vci_src 0 pwl(0 0 0.5u {vdd})
rvci vci_src vci 1
vvcore vcore_src 0 pwl(0 0 0.5u {vcore})
rvcore vcore_src vcore 1
vvref vref_src 0 pwl(0 0 0.5u 1.2)
rvref vref_src vref 100
vsense_amp vci vci_amp 0
vsense_control vci vci_control 0
vsense_amp_core vcore vcore_amp 0
vsense_control_core vcore vcore_control 0

* TIMING
.param period={servo_time + 2*level_time} t_code={t_park + period} stop={t_park + 2*period}
.param servo_gain=3 servo_up=0.5 servo_down=-0.2
.csparam stop={stop}

* TRIM CODE
vtrim4 trim4 0 pwl(0 0 0.5u {vcore})
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 pwl(0 0 {t_code} 0 {t_code+10n} {vcore})
vcal cal 0 0
varst arst 0 0
vstrobe strobe 0 0

* TAP
* A bench source behind the divider's Thevenin resistance. servo is 1 while the servo acts.
vpark park 0 pwl(0 1 {t_park} 1 {t_park+10n} 0)
vservo servo 0 pulse(1 0 {t_park+servo_time} 10n 10n {2*level_time-10n} {period})
vlevel level 0 pulse({tap_high} {tap_low} {t_park+servo_time+level_time} 10n 10n {level_time-10n} {period})
btap tap_src 0 v = v(park) * (-0.3) + (1 - v(park)) * (v(servo) * max(min(servo_gain * (out_level - v(out)), servo_up), servo_down)
+ + (1 - v(servo)) * v(level))
rtap tap_src tap 800k

* AMPLIFIER WITH ITS LOAD
xamp tap out cmp trim4 trim3 trim2 trim1 trim0 cal arst strobe vci_amp vcore_amp vref 0 error_amp
xcc out vb tap skip_req vci_control vcore_control vref 0 charge_control
cvb vb 0 0.5p ; P2v drains of both capacitors and the VB route, estimate
cskip skip_req 0 10f ; clock_gen input and route, estimate

.save v(out) v(tap) v(vb) v(vci) v(vcore) v(servo) v(level) v(park) v(trim0)
.save i(vsense_amp) i(vsense_control) i(vsense_amp_core) i(vsense_control_core)

.control
set noaskquit
tran 10n $&stop 0 50n uic
write amp.raw
.endc
.end
