.subckt cal_logic clk rst_n en cmp trim4 trim3 trim2 trim1 trim0 cal arst strobe pump_en vcl_en skip_en ready vcore vss

* INPUT BRIDGE
aadc [clk rst_n en cmp] [clk_d rst_n_d en_d cmp_d] cal_logic_adc
.model cal_logic_adc adc_bridge in_low={vcore/2} in_high={vcore/2}

* RTL
* The model card is in each bench deck, where the project's root can be filled in.
artl [clk_d rst_n_d en_d cmp_d] [trim4_d trim3_d trim2_d trim1_d trim0_d cal_d arst_d strobe_d pump_en_d vcl_en_d skip_en_d ready_d] cal_logic_rtl

* OUTPUT BRIDGE
adac [trim4_d trim3_d trim2_d trim1_d trim0_d cal_d arst_d strobe_d pump_en_d vcl_en_d skip_en_d ready_d]
+ [trim4_a trim3_a trim2_a trim1_a trim0_a cal_a arst_a strobe_a pump_en_a vcl_en_a skip_en_a ready_a] cal_logic_dac
.model cal_logic_dac dac_bridge out_low=0 out_high={vcore} out_undef={vcore/2}

* OUTPUT BUFFERS
xb4 trim4_a trim4 vcore vss cal_logic_buffer
xb3 trim3_a trim3 vcore vss cal_logic_buffer
xb2 trim2_a trim2 vcore vss cal_logic_buffer
xb1 trim1_a trim1 vcore vss cal_logic_buffer
xb0 trim0_a trim0 vcore vss cal_logic_buffer
xbcal cal_a cal vcore vss cal_logic_buffer
xbarst arst_a arst vcore vss cal_logic_buffer
xbstrobe strobe_a strobe vcore vss cal_logic_buffer
xbpump pump_en_a pump_en vcore vss cal_logic_buffer
xbvcl vcl_en_a vcl_en vcore vss cal_logic_buffer
xbskip skip_en_a skip_en vcore vss cal_logic_buffer
xbready ready_a ready vcore vss cal_logic_buffer

.ends

.subckt cal_logic_buffer a y vcore vss
xn1 mid a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the output stage only
xp1 mid a vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pfet about 3x weaker than the nfet
xn2 y mid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 ns fall into 100 fF at ss_cold
xp2 y mid vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2 ns rise into 100 fF at ss_cold
.ends
