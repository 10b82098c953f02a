leira-pump amplifier offset: successive-approximation trim with the calibration logic in the loop, out starting low
* The tap stops 0.3 V below ground, which keeps the tap switch's drain junction from conducting.
.param tap_start=-0.3
.include $ROOT/benches/offset.inc
.end
