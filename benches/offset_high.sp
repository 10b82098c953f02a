leira-pump amplifier offset: successive-approximation trim with the calibration logic in the loop, out starting high
* The tap is where the divider holds it while VCL is still at 0 V.
.param tap_start=0.8
.include $ROOT/benches/offset.inc
.end
