leira-pump line step from its stored operating point: VCI up by 100 mV with a 1 us edge at full load
* Run by python3 -m leirapump.resume linestep, which places op.ic and resume.vvp beside this deck.
.param resume=1 t_en=1u t_step=4u v_step=0.1 i_ddvdh=100u i_vcl={ivcl}
.include $ROOT/benches/converter.inc
.include op.ic
.model cal_logic_rtl d_cosim simulation="ivlng" sim_args=["./resume.vvp"]
.save v(ddvdh) v(vcl) v(en) v(vci) v(vci_src)
.options num_threads=1 klu

.control
tran 2n 14u 0 20n uic
write linestep.raw
.endc
.end
