.subckt vcl_divider vref tap vcl vss
* one 300 kohm unit (325 ohm/sq, 0.35 um wide) repeated: four from VREF to the tap, eight from the tap to VCL
xr1a vref r1a vss sky130_fd_pr__res_high_po w=0.35 l=322
xr1b r1a r1b vss sky130_fd_pr__res_high_po w=0.35 l=322
xr1c r1b r1c vss sky130_fd_pr__res_high_po w=0.35 l=322
xr1d r1c tap vss sky130_fd_pr__res_high_po w=0.35 l=322
xr2a tap r2a vss sky130_fd_pr__res_high_po w=0.35 l=322
xr2b r2a r2b vss sky130_fd_pr__res_high_po w=0.35 l=322
xr2c r2b r2c vss sky130_fd_pr__res_high_po w=0.35 l=322
xr2d r2c r2d vss sky130_fd_pr__res_high_po w=0.35 l=322
xr2e r2d r2e vss sky130_fd_pr__res_high_po w=0.35 l=322
xr2f r2e r2f vss sky130_fd_pr__res_high_po w=0.35 l=322
xr2g r2f r2g vss sky130_fd_pr__res_high_po w=0.35 l=322
xr2h r2g vcl vss sky130_fd_pr__res_high_po w=0.35 l=322
.ends vcl_divider
