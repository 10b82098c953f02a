leira-pump line step: VCI up by 100 mV with a 1 us edge at full load
.param t_en=2u t_step=44u v_step=0.1 i_ddvdh=100u i_vcl=50u
.include $ROOT/benches/converter.inc
.save v(ddvdh) v(vcl) v(en) v(vci) v(vci_src)
.options num_threads=1

.control
tran 2n 54u 0 20n uic
write linestep.raw
.endc
.end
