leira-pump under load from its stored operating point: rails, ripple and efficiency
* Run by python3 -m leirapump.resume load or sweep_load, which places op.ic and resume.vvp beside
* this deck and sets its length, t_stop.
.param resume=1 t_en=1u t_step=1 v_step=0 i_ddvdh=100u i_vcl={ivcl}
.include $ROOT/benches/converter.inc
.include op.ic
.model cal_logic_rtl d_cosim simulation="ivlng" sim_args=["./resume.vvp"]
.save v(ddvdh) v(vcl) v(en) v(vci) v(vci_src) i(vvci) i(vmddvdh) i(vmvcl)
.save v(vcore) v(vcore_src) i(vvcore) v(xdut.c1p) v(xdut.c1n) v(xdut.c2p) v(xdut.c2n) v(xdut.s5_1) v(xdut.s5_2)
.save v(xdut.p2v_1) v(xdut.p2v_2) v(xdut.xstage.s2_1) v(xdut.xstage.s2_2)
.save @m.xdut.xcc.xsink.msky130_fd_pr__nfet_g5v0d10v5[id]
.save i(v.xdut.vsense_stage) i(v.xdut.vsense_drivers) i(v.xdut.vsense_amp) i(v.xdut.vsense_control)
.save i(v.xdut.vsense_stage_core) i(v.xdut.vsense_drivers_core) i(v.xdut.vsense_amp_core) i(v.xdut.vsense_control_core)
.save i(v.xdut.vsense_clock) i(v.xdut.vsense_logic)
.options num_threads=1 klu
.csparam t_stop={t_stop}

.control
tran 2n $&t_stop 0 20n uic
write load.raw
.endc
.end
