.subckt dsdo_wells vci vcore ddvdh vss
* The wells of the power stage against the substrate, sized from the drawn stage. They stay a
* schematic of their own because Magic extracts no well junction. Only the wells on a supply
* are here: the kit's well diodes carry a series resistance of 900e-12 ohm over their area,
* which on an inner node of a stack stalls the ngspice transient (timestep too small).
xdnw_n1_1 vss vci sky130_fd_pr__model__parasitic__diode_ps2dn area=219 perim=59.3 ; deep n-well of N1
xdnw_n1_2 vss vci sky130_fd_pr__model__parasitic__diode_ps2dn area=219 perim=59.3 ; deep n-well of N1
xdnw_n2_1 vss vcore sky130_fd_pr__model__parasitic__diode_ps2dn area=181 perim=55 ; deep n-well of N2
xdnw_n2_2 vss vcore sky130_fd_pr__model__parasitic__diode_ps2dn area=181 perim=55 ; deep n-well of N2
xdnw_s5_1 vss vci sky130_fd_pr__model__parasitic__diode_ps2dn area=114 perim=44.7 ; deep n-well of the inner S5 device
xdnw_s5_2 vss vci sky130_fd_pr__model__parasitic__diode_ps2dn area=114 perim=44.7 ; deep n-well of the inner S5 device
xnw_p2g_1 vss vcore sky130_fd_pr__model__parasitic__diode_pd2nw area=268 perim=67.7 ; n-well of P2g
xnw_p2v_1 vss vcore sky130_fd_pr__model__parasitic__diode_pd2nw area=268 perim=67.7 ; n-well of P2v
xnw_p2g_2 vss vcore sky130_fd_pr__model__parasitic__diode_pd2nw area=268 perim=67.7 ; n-well of P2g
xnw_p2v_2 vss vcore sky130_fd_pr__model__parasitic__diode_pd2nw area=268 perim=67.7 ; n-well of P2v
xnw_s3_1 vss vci sky130_fd_pr__model__parasitic__diode_pd2nw area=91 perim=38.5 ; n-well of the outer S3 device
xnw_s3_2 vss vci sky130_fd_pr__model__parasitic__diode_pd2nw area=91 perim=38.5 ; n-well of the outer S3 device
xnw_s4_1 vss ddvdh sky130_fd_pr__model__parasitic__diode_pd2nw area=109 perim=42.5 ; n-well of the outer S4 device
xnw_s4_2 vss ddvdh sky130_fd_pr__model__parasitic__diode_pd2nw area=109 perim=42.5 ; n-well of the outer S4 device
xnw_pre vss ddvdh sky130_fd_pr__model__parasitic__diode_pd2nw area=49 perim=33 ; n-well of the precharge device
.ends dsdo_wells
