leira-pump under load: rails, ripple and efficiency after start-up and calibration
* Default full VCL load for the rows that set no ivcl. The sign-off tool writes its own
* .param ivcl after the deck, which overrides this one; ivcl_ua shows what each run used.
.param ivcl=50u
.param t_en=2u t_step=1 v_step=0 i_ddvdh=100u i_vcl={ivcl}
.include $ROOT/benches/converter.inc
.save v(ddvdh) v(vcl) v(en) v(vci) v(vci_src) i(vvci) i(vmddvdh) i(vmvcl)
.options num_threads=1

.control
tran 2n 48u 0 20n uic
write load.raw
let ivcl_ua = 1e6*i(vmvcl)[length(time)-1]
echo "ivcl_ua = $&ivcl_ua"
.endc
.end
